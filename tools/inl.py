#!/usr/bin/env python3
"""Transfer-curve figures of the real-number model: endpoint-fit INL and full-scale gain.

    python3 tools/inl.py --log model_tb.log [--lo 1 --hi 100]

Reads the `frame ...` lines that model/model_tb.sv prints (level_pct, isense_ua, held_v, ideal_v, ...) and prints,
as `name = number`:
  inl_pct_fs        the largest |held - line| over the levels from --lo to --hi % of full scale, where the line
                    joins the held outputs at the lowest and highest of those levels (endpoint fit), in % of full
                    scale (FS = 0.8 V, VREF - VCM); never negative
  inl_signed_pct_fs the same deviation with its sign (held above the line: positive)
  inl_level_pct     the level where it lies
  gain_err_pct      full-scale gain against ideal: (held(100) - held(0)) / (ideal(100) - ideal(0)) - 1, in %, from
                    the last 0 % frame and the 100 % frame (as tools/gain.py takes the transistors')
  levels            how many levels the fit spans
Anything missing or unreadable is an error (exit 1): a line that starts with `frame` but does not parse, fewer than
three levels in the span, no 0 % or no 100 % frame, or a log without the model's last line `model_tb complete`.
"""

import argparse
import re
import sys

FS = 0.8   # V: VREF - VCM, the held output's span from 0 to 100 % of full scale

FRAME = re.compile(r"^frame level_pct (\S+) isense_ua (\S+) held_v (\S+) ideal_v (\S+) window_us (\S+) verr_mv (\S+)$")


class InlError(Exception):
    pass


def read_frames(text):
    """The model's frames as dicts (level, isense, held, ideal, window, verr); the log must be complete."""
    lines = text.splitlines()
    if "model_tb complete" not in (line.strip() for line in lines):
        raise InlError("the model's log lacks its last line 'model_tb complete' (a truncated or failed run)")
    frames = []
    for line in lines:
        if not line.startswith("frame"):
            continue
        m = FRAME.match(line.strip())
        if not m:
            raise InlError(f"unparsed frame line: {line!r}")
        try:
            vals = [float(v) for v in m.groups()]
        except ValueError as exc:
            raise InlError(f"unparsed number in {line!r}") from exc
        frames.append(dict(zip(("level", "isense", "held", "ideal", "window", "verr"), vals)))
    if not frames:
        raise InlError("no frame lines")
    return frames


def deviations(points):
    """points: (x, y) pairs, in any order. Returns (x, y - line(x)) for each, x rising, the line through the points
    at the lowest and highest x (endpoint fit); a deviation is signed (y above the line: positive)."""
    pts = sorted(points)
    if len(pts) < 3:
        raise InlError(f"{len(pts)} levels in the span; the fit needs at least three")
    (x0, y0), (x1, y1) = pts[0], pts[-1]
    if x1 == x0:
        raise InlError("the span's ends are the same level")
    return [(x, y - (y0 + (y1 - y0) * (x - x0) / (x1 - x0))) for x, y in pts]


def endpoint_inl(points):
    """points: (x, y) pairs. Returns (deviation, x) of the largest |y - line| (deviations(): signed, in y's units)."""
    at, worst = max(deviations(points), key=lambda p: abs(p[1]))
    return worst, at


def full_scale_gain(frames):
    """Gain error (%) from the last 0 % frame and the last 100 % frame."""
    zeros = [f for f in frames if f["level"] == 0.0]
    fulls = [f for f in frames if f["level"] == 100.0]
    if not zeros or not fulls:
        raise InlError("the gain needs a 0 % and a 100 % frame")
    z, f = zeros[-1], fulls[-1]
    ideal = f["ideal"] - z["ideal"]
    if ideal <= 0:
        raise InlError(f"the ideal full-scale step is {ideal} V, not positive")
    return 100.0 * ((f["held"] - z["held"]) / ideal - 1.0)


def figures(frames, lo=1.0, hi=100.0):
    span = [f for f in frames if lo <= f["level"] <= hi]
    # INL against the sense current that flowed (the loop's), held output in FS units
    dev, at_i = endpoint_inl([(f["isense"], f["held"] / FS) for f in span])
    level = next(f["level"] for f in span if f["isense"] == at_i)
    return {
        "inl_pct_fs": abs(dev) * 100.0,
        "inl_signed_pct_fs": dev * 100.0,
        "inl_level_pct": level,
        "gain_err_pct": full_scale_gain(frames),
        "levels": len(span),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", required=True)
    parser.add_argument("--lo", type=float, default=1.0)
    parser.add_argument("--hi", type=float, default=100.0)
    args = parser.parse_args(argv)
    try:
        with open(args.log) as fh:
            figs = figures(read_frames(fh.read()), args.lo, args.hi)
    except (OSError, InlError) as exc:
        print(f"inl: {exc}", file=sys.stderr)
        return 1
    for name, val in figs.items():
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
