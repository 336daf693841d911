#!/usr/bin/env python3
"""Writes the synthetic model logs (model/model_tb.sv's format) that tests/test_inl.py reads with tools/inl.py.

Generated test inputs (this script is their generator; tests/conftest.py runs it once a session, so the logs are not
committed). Each case's known answer is stated beside it and checked by the tests. FS = 0.8 V; ideal = 0.8 (I / 10
uA - 1/2).
"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
LEVELS = [0.0] + [0.5 * k for k in range(2, 21)] + list(range(11, 21)) + list(range(22, 101, 3)) + [0.0]


def frame(level, held, isense=None):
    i = level / 10.0 if isense is None else isense        # uA
    ideal = 0.8 * (i / 10.0 - 0.5)
    return (f"frame level_pct {level:.2f} isense_ua {i:.6f} held_v {held:.9f} ideal_v {ideal:.9f} "
            f"window_us 5.000000 verr_mv 0.000000")


def write(name, held_of, tail="model_tb complete", extra=()):
    lines = ["code = 31", "cal_cycles = 52"]
    lines += [frame(lv, held_of(lv)) for lv in LEVELS]
    lines += list(extra) + ["late = 0"] + ([tail] if tail else [])
    (HERE / name).write_text("\n".join(lines) + "\n")


def ideal(lv):
    return 0.8 * (lv / 100.0 - 0.5)


def bow(lv, peak):
    """A half sine over 1 % to 100 %, zero at both ends: the endpoint INL is |peak| (V) at mid-span."""
    x = (lv - 1.0) / 99.0
    return peak * math.sin(math.pi * x) if 1.0 <= lv <= 100.0 else 0.0


def main():
    # model_bow_up: gain +1 % (held - held(0) = 1.01 (ideal - ideal(0)), zero level exact) and a bow of +4 mV
    # (0.5 % FS) at 50.5 %: INL 0.5 % FS, signed +0.5, worst at the level nearest 50.5 % (49 or 52: both 0.9998 of
    # the peak); gain_err_pct +1.0.
    write("model_bow_up.log", lambda lv: ideal(0) + 1.01 * (ideal(lv) - ideal(0)) + bow(lv, 4.0e-3))
    # model_bow_down: the same bow negative and twice as large (-8 mV, 1 % FS), gain exact: INL 1.0, signed -1.0.
    write("model_bow_down.log", lambda lv: ideal(lv) + bow(lv, -8.0e-3))
    # model_two_peaks_a / _b: a +2 mV step at 5 % and a -3 mV step at 70 % (else on the line): the larger, 3 mV
    # (0.375 % FS, signed -0.375) at 70 %, in either order of the two sizes (b swaps them: +3 mV at 5 %, -2 mV at 70 %,
    # so 0.375 signed +0.375 at 5 %).
    write("model_two_peaks_a.log", lambda lv: ideal(lv) + (2e-3 if lv == 5.0 else -3e-3 if lv == 70.0 else 0.0))
    write("model_two_peaks_b.log", lambda lv: ideal(lv) + (3e-3 if lv == 5.0 else -2e-3 if lv == 70.0 else 0.0))
    # model_truncated: a complete curve without the last line: must fail.
    write("model_truncated.log", ideal, tail=None)
    # model_garbled: a frame line with a word where a number stands: must fail.
    write("model_garbled.log", ideal, extra=["frame level_pct 33.00 isense_ua 3.3 held_v oops ideal_v 0 window_us 5 verr_mv 0"])
    # model_no_full_scale: the levels stop at 97 %: the gain has no 100 % frame: must fail.
    lines = (HERE / "model_bow_down.log").read_text().splitlines()
    (HERE / "model_no_full_scale.log").write_text("\n".join(ln for ln in lines if "level_pct 100.00" not in ln) + "\n")


if __name__ == "__main__":
    main()
