#!/usr/bin/env python3
"""Gain extractor of the chan_conv bench: reads its raw file and prints the conversion figures.

    python3 tools/gain.py --raw chan_conv.raw [--levels 0,3,3,3,1,100,100,100,50,0] [--figures a,b]

The bench runs the whole channel: power-up, EN, calibration, then conversion frames. --levels names the sense
current of each frame after DONE in % of full scale, the first being the invalid frame that has no DRDY. For
each frame (RST rising edge to the next) the extractor takes:
  - the integration window, from RST falling to STOP rising;
  - the charge through the zero-volt sources of the sense drain (i(vsense)) and of IREF (i(viref)) over that
    window, so the ideal output is Vref * (Qin/Qref - 1/2) with Vref = V(VREF) - V(VCM) (design review R7);
  - the held output V(HOLDP) - V(HOLDN) at the middle of its DRDY cycle.
Printed, as `name = number`:
  gain_err_pct    full-scale gain against ideal, from the last 0 % frame and the last settled 100 % frame
  err_pct_fs      largest |held - ideal| over the frames with DRDY, % of full scale (FS = Vref)
  settle_pct_fs   first 100 % frame after the 1 % frame against the frame two cycles later, % FS
  step3_pct_fs    first 3 % frame after a 0 % frame against the frame two cycles later, and that frame against
                  the channel's own line through its 0 % and 100 % frames at its measured charge, the larger,
                  % FS (if present); a 3 % frame that carries under half its level's charge is an error
  droop_pct_fs    largest change of the held output from the end of one HS to the start of the next, % FS
  idd_ua          mean channel supply current over a 50 % frame and a 100 % frame, the larger (R3)
  vsum_min_v      lowest summing-node voltage of the three integrators while HS is high (R8)
  zero_err_pct_fs the last 0 % frame's held output against its ideal, signed, % FS (only with --figures: the
                  offset that `make spread` records)
With --figures only the named figures are computed and printed (a shorter staircase needs fewer frames); a named
figure that the run can't give is an error. Anything missing or unreadable is an error (exit 1); no figure is guessed.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import rawfile  # noqa: E402

FRAME = 10e-6   # 20 cycles of the 2 MHz clock
DEFAULT_LEVELS = "0,3,3,3,1,100,100,100,50,0"


class GainError(Exception):
    pass


def edges(t, v, level, rising=True):
    """Times where v crosses level upward (rising) or downward, linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if above[i + 1] == rising:
            frac = (level - v[i]) / (v[i + 1] - v[i])
            out.append(t[i] + frac * (t[i + 1] - t[i]))
    return np.array(out)


def integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1], with the end points interpolated."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise GainError(f"window {t0:.4g} to {t1:.4g} s lies outside the run")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))


def at(t, y, time):
    return float(np.interp(time, t, y))


def extract(data, levels, figures=None):
    t = data["time"]
    if np.any(np.diff(t) < 0):
        raise GainError("time does not rise")
    vdd = float(np.max(data["v(vdd)"]))
    half = vdd / 2
    done = edges(t, data["v(done)"], half)
    if len(done) == 0:
        raise GainError("DONE never rose: calibration did not finish")
    t_done = done[0]
    rst_rise = edges(t, data["v(rst)"], half)
    rst_fall = edges(t, data["v(rst)"], half, rising=False)
    stop_rise = edges(t, data["v(stop)"], half)
    drdy_rise = edges(t, data["v(drdy)"], half)
    drdy_fall = edges(t, data["v(drdy)"], half, rising=False)
    hs_rise = edges(t, data["v(hs)"], half)
    hs_fall = edges(t, data["v(hs)"], half, rising=False)
    falls = rst_fall[rst_fall > t_done]
    # A frame begins where RST rises; the first frame after DONE starts with RST still high from calibration.
    starts = np.concatenate(([t_done], rst_rise[rst_rise > t_done]))
    period = np.diff(starts[1:])
    if len(period) and np.any(np.abs(period - FRAME) > 0.05 * FRAME):
        raise GainError(f"frames are {1e6 * period.min():.3g} to {1e6 * period.max():.3g} us long, not {1e6 * FRAME:.3g} us: the controller misbehaved")
    if len(falls) < len(levels):
        raise GainError(f"{len(falls)} frames after DONE, {len(levels)} named by --levels")
    diff = data["v(holdp)"] - data["v(holdn)"]
    vref = data["v(vref)"] - data["v(vcm)"]
    frames = []
    for k, level in enumerate(levels):
        begin = falls[k]
        end_frame = starts[k + 1] if k + 1 < len(starts) else t[-1]
        stops = stop_rise[(stop_rise > begin) & (stop_rise < end_frame)]
        if len(stops) == 0:
            raise GainError(f"frame {k} ({level} %): no STOP")
        stop = stops[0]
        if at(t, data["v(stop)"], begin) > half:
            raise GainError(f"frame {k}: STOP is high when integration begins (a swapped polarity?)")
        q_in = integral(t, data["i(vsense)"], begin, stop)
        q_ref = integral(t, data["i(viref)"], begin, stop)
        if q_ref <= 0:
            raise GainError(f"frame {k}: reference charge {q_ref:.3g} C is not positive (sign of i(viref)?)")
        v_ref = at(t, vref, stop)
        ready = drdy_rise[(drdy_rise > begin) & (drdy_rise < end_frame)]
        frame = {"level": level, "start": starts[k], "begin": begin, "stop": stop, "end": end_frame, "ratio": q_in / q_ref,
                 "ideal": v_ref * (q_in / q_ref - 0.5), "vref": v_ref, "held": None}
        if len(ready) > 0:
            # The held output is read 0.2 us into the DRDY cycle (a cycle is 0.5 us).
            fall = drdy_fall[drdy_fall > ready[0]]
            if len(fall) and fall[0] - ready[0] > 1e-6:
                raise GainError(f"frame {k}: DRDY is high for {1e6 * (fall[0] - ready[0]):.3g} us, longer than a cycle (a swapped polarity?)")
            if ready[0] + 0.2e-6 > t[-1]:
                raise GainError(f"frame {k}: the run ends within its DRDY cycle")
            frame["held"] = at(t, diff, ready[0] + 0.2e-6)
        elif k > 0:
            raise GainError(f"frame {k} ({level} %) has no DRDY")
        hs = hs_rise[(hs_rise > begin) & (hs_rise < end_frame)]
        hs_end = hs_fall[(hs_fall > begin) & (hs_fall < end_frame)]
        frame["hs"] = (hs[0], hs_end[0]) if len(hs) and len(hs_end) else None
        frames.append(frame)
    if frames[0]["held"] is not None:
        raise GainError("the first frame after DONE has a DRDY (it must not)")
    valid = frames[1:]
    fs = float(np.mean([f["vref"] for f in valid]))
    zeros = [f for f in valid if f["level"] == 0]
    fulls = [i for i, f in enumerate(valid) if f["level"] == 100]
    if not zeros or not fulls:
        raise GainError("the staircase needs a 0 % and a 100 % frame after the invalid frame")
    zero = zeros[-1]
    # The settled full-scale frame: the last of a run of 100 % frames.
    full = valid[fulls[-1]]

    def gain_err_pct():
        measured = full["held"] - zero["held"]
        ideal = full["ideal"] - zero["ideal"]
        if abs(ideal) < 1e-6:
            raise GainError("no input span between the 0 % and 100 % frames")
        return 100 * (measured / ideal - 1)

    def err_pct_fs():
        return 100 * max(abs(f["held"] - f["ideal"]) for f in valid) / fs

    def settle_pct_fs():
        return step_figure(frames, 1, 100, fs)

    def step3_pct_fs():
        return step_figure(frames, 0, 3, fs, line=(zero, full))

    def droop_pct_fs():
        # From the end of one HS to the start of the next, where both frames had a transfer.
        droops = [abs(at(t, diff, b["hs"][0] - 100e-9) - at(t, diff, a["hs"][1] + 100e-9))
                  for a, b in zip(frames, frames[1:]) if a["hs"] and b["hs"]]
        if not droops:
            raise GainError("no two consecutive hold transfers to measure droop")
        return 100 * max(droops) / fs

    def idd_ua():
        idd = []
        for level in (50, 100):
            chosen = [f for f in valid if f["level"] == level]
            if not chosen:
                raise GainError(f"no {level} % frame for the supply current")
            f = chosen[-1]
            t0, t1 = f["start"], f["end"]
            # ngspice gives a source's current into its + terminal: the supply's own current is its negative.
            idd.append(-integral(t, data["i(vddch)"], t0, t1) / (t1 - t0))
        if max(idd) <= 0:
            raise GainError(f"supply current {max(idd):.3g} A is not positive (sign of i(vddch)?)")
        return 1e6 * max(idd)

    def vsum_min_v():
        lows = []
        for f in frames:
            if f["hs"]:
                window = (t >= f["hs"][0]) & (t <= f["hs"][1])
                for node in ("v(sumd)", "v(sumr)", "v(sumz)"):
                    lows.append(float(np.min(data[node][window])))
        if not lows:
            raise GainError("no hold transfer to watch the summing nodes in")
        return min(lows)

    def zero_err_pct_fs():
        return 100 * (zero["held"] - zero["ideal"]) / fs

    every = {"gain_err_pct": gain_err_pct, "err_pct_fs": err_pct_fs, "settle_pct_fs": settle_pct_fs,
             "step3_pct_fs": step3_pct_fs, "droop_pct_fs": droop_pct_fs, "idd_ua": idd_ua, "vsum_min_v": vsum_min_v,
             "zero_err_pct_fs": zero_err_pct_fs}
    if figures is None:
        figures = [name for name in every if name != "zero_err_pct_fs"
                   and (name != "step3_pct_fs" or any(f["level"] == 3 for f in valid))]
    unknown = [name for name in figures if name not in every]
    if unknown:
        raise GainError(f"no figure named {', '.join(unknown)}")
    out = {name: every[name]() for name in figures}
    return out, frames


def step_figure(frames, before, after, fs, line=None):
    """The first frame at level `after` that follows a frame at `before` (the invalid first frame counts as the
    one before, since its sense current sets the loop's state), against the frame two later; and, where `line`
    (the 0 % and 100 % frames, from the channel's own run) is given, the frame two later against the channel's
    own line at that frame's measured charge, so that a frame that has not settled in all three reads as
    unsettled too. A copy error (the sense current off its target, from the virtual-ground error) is not a
    settling error and moves both alike; but a step whose frames carry under half their level's charge is an
    error, not a figure: with the loop off no current flows through the sense drain, and the charge can't show
    that the loop did not recover."""
    for i in range(1, len(frames) - 2):
        if frames[i - 1]["level"] == before and frames[i]["level"] == after:
            if not (frames[i + 1]["level"] == after and frames[i + 2]["level"] == after):
                raise GainError(f"the step to {after} % is not held for three frames")
            worst = abs(frames[i]["held"] - frames[i + 2]["held"])
            if line is not None:
                zero, full = line
                span = full["ratio"] - zero["ratio"]
                for k in (i, i + 2):
                    carried = (frames[k]["ratio"] - zero["ratio"]) / span
                    if carried < 0.5 * after / 100:
                        raise GainError(f"frame {k} ({after} %) carries {100 * carried:.3g} % of full scale: the "
                                        "loop did not take the step")
                carried = (frames[i + 2]["ratio"] - zero["ratio"]) / span
                expected = zero["held"] + (full["held"] - zero["held"]) * carried
                worst = max(worst, abs(frames[i + 2]["held"] - expected))
            return 100 * worst / fs
    raise GainError(f"no step from {before} % to {after} %")


NEEDED = ["time", "v(vdd)", "v(done)", "v(rst)", "v(stop)", "v(drdy)", "v(hs)", "v(holdp)", "v(holdn)", "v(vref)",
          "v(vcm)", "i(vsense)", "i(viref)", "i(vddch)", "v(sumd)", "v(sumr)", "v(sumz)"]


def load(path):
    plots = [p for p in rawfile.read(path) if "time" in p["data"]]
    if not plots:
        raise GainError(f"{path}: no transient plot")
    plot = plots[-1]
    data = {}
    for name in NEEDED:
        # A vector written from a `let` has the bare name (rst for v(rst)).
        bare = name[2:-1] if name.startswith("v(") else name
        data[name] = np.real(rawfile.find(plot, bare if bare in plot["data"] and name not in plot["data"] else name))
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw", required=True)
    parser.add_argument("--levels", default=DEFAULT_LEVELS)
    parser.add_argument("--frames", action="store_true", help="also print each frame")
    parser.add_argument("--figures", help="print only these figures (comma-separated); each must be computable")
    args = parser.parse_args(argv)
    try:
        levels = [float(x) for x in args.levels.split(",")]
        figures = args.figures.split(",") if args.figures else None
        out, frames = extract(load(args.raw), levels, figures)
    except (GainError, rawfile.RawError, ValueError) as error:
        print(f"gain.py: error: {error}", file=sys.stderr)
        return 1
    if args.frames:
        for k, f in enumerate(frames):
            held = "none" if f["held"] is None else f"{f['held']:.5f}"
            print(f"# frame {k}: level {f['level']:g} %, Qin/Qref {f['ratio']:.5f}, ideal {f['ideal']:.5f} V, held {held} V")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
