#!/usr/bin/env python3
"""Writes the synthetic ngspice raw files that the tests of tools/gain.py and tools/gmid.py read.

Generated test inputs (this script is their generator): run `python3 tests/cases/make_cases.py` to remake them.
Each case has a known answer, stated beside it, that the tests check.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CLK = 0.5e-6
LEVELS = [0, 3, 3, 3, 1, 100, 100, 100, 50, 0]


def write_raw(path, names, columns, title="synthetic case"):
    """An ASCII ngspice raw file of one real plot."""
    n = len(columns[0])
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    for i, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{i}\t{name}\t{kind}")
    lines.append("Values:")
    for p in range(n):
        lines.append(f" {p}\t{columns[0][p]:.9e}")
        for c in columns[1:]:
            lines.append(f"\t{c[p]:.7e}")
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def channel(gain_err=0.01, frame_err=None, idd50=120e-6, idd100=100e-6, dip=0.30, stop_inverted=False, droop=0.0,
            frame_cycles=20, carried=None):
    """A conversion run as the chan_conv bench would write it.

    Held output of frame k = (1 + gain_err) * ideal + frame_err[k]; supply current idd50 in the 50 % frame,
    idd100 in the 100 % frames, 90 uA elsewhere; summing nodes at 0.4 V dip to `dip` in the first HS; the held
    output takes its new value when HS rises and droops at `droop` volts a second until the next transfer.
    carried[k] is the share of frame k's level that the sense drain really carries (a copy error, or a loop that
    carries nothing); the ideal output follows the carried current.
    """
    vdd, vref, iref, fs = 1.8, 0.8, 10e-6, 0.8
    t_done = 27.25e-6
    step = 100e-9
    t = np.arange(0, t_done + 0.5e-6 + len(LEVELS) * frame_cycles * CLK + 1e-6, step)
    done = np.where(t > t_done, vdd, 0.0)
    rst = np.full_like(t, vdd)
    stop = np.zeros_like(t)
    hs = np.zeros_like(t)
    drdy = np.zeros_like(t)
    isense = np.zeros_like(t)
    iddch = np.full_like(t, -90e-6)
    holdp = np.full_like(t, 0.4)
    holdn = np.full_like(t, 0.4)
    sums = np.full_like(t, 0.4)
    frame_err = frame_err or [0.0] * len(LEVELS)
    carried = carried or [1.0] * len(LEVELS)
    t_f0 = t_done + CLK
    held = 0.0
    for k, level in enumerate(LEVELS):
        t0 = t_f0 + k * frame_cycles * CLK
        inside = (t >= t0) & (t < t0 + 20 * CLK)
        isense[inside] = carried[k] * level / 100 * iref
        if level == 50:
            iddch[inside] = -idd50
        if level == 100:
            iddch[inside] = -idd100
        rst[(t >= t0 + 2 * CLK) & (t < t0 + 20 * CLK)] = 0.0
        t_stop = t0 + 2 * CLK + 5e-6
        stop[(t >= t_stop) & (t < t0 + 20 * CLK)] = vdd
        hs_on = (t >= t0 + 17 * CLK) & (t < t0 + 19 * CLK)
        hs[hs_on] = vdd
        if k == 0:
            sums[hs_on] = dip
        ideal = vref * (carried[k] * level / 100 - 0.5)
        new = (1 + gain_err) * ideal + frame_err[k]
        after = t >= t0 + 17 * CLK
        # the hold follows the new value from the transfer on, then droops until the next transfer
        holdp[after] = 0.9 + new / 2
        holdn[after] = 0.9 - new / 2
        wait = (t >= t0 + 17 * CLK) & (t < t0 + 37 * CLK)
        ramp = (t[wait] - (t0 + 17 * CLK)) * droop
        holdp[wait] -= ramp
        if k > 0:
            drdy[(t >= t0 + 19 * CLK) & (t < t0 + 20 * CLK)] = vdd
        held = new
    if stop_inverted:
        stop = vdd - stop
    cols = {
        "time": t, "v(vdd)": np.full_like(t, vdd), "v(done)": done, "v(drdy)": drdy, "v(holdp)": holdp,
        "v(holdn)": holdn, "v(vref)": np.full_like(t, 1.2), "v(vcm)": np.full_like(t, 0.4), "i(vsense)": isense,
        "i(viref)": np.full_like(t, iref), "i(vddch)": iddch, "rst": rst, "stop": stop, "hs": hs,
        "sumd": sums, "sumr": np.full_like(t, 0.4), "sumz": np.full_like(t, 0.4),
    }
    del held, fs
    return list(cols), list(cols.values())


def mos(kind):
    """Three sweeps of a square-law device: id = k (vgs - vt)^2 (1 + lam vds), above vt; k=1e-4, vt=0.4, lam=0.1.

    Known answer: gm/ID = 2 / (vgs - vt), so 10 /V at vgs = 0.6 V; gm/gds = 2 (1 + lam vds) / (lam (vgs - vt)),
    so 109 at vgs = 0.6 V, vds = 0.9 V. kind 'p' writes the same device with negative voltages and currents.
    """
    sign = -1 if kind == "p" else 1
    vgs = np.arange(0, 1.8001, 0.005)
    out = []
    for vds in (0.85, 0.9, 0.95):
        over = np.clip(vgs - 0.4, 0, None)
        ids = 1e-4 * over ** 2 * (1 + 0.1 * vds) + 1e-13
        cgg = np.full_like(vgs, 5e-15)
        out.append((["v(v-sweep)", "v(g)", "i(@m.xm0.msky130_fd_pr__x[id])", "@m.xm0.msky130_fd_pr__x[cgg]"],
                    [sign * vgs, sign * vgs, sign * ids, cgg]))
    return out


def main():
    names, cols = channel()
    write_raw(HERE / "conv_gain_plus1pct.raw", names, cols, "gain error +1.000 %, idd 120 uA (50 % frame), vsum min 0.30 V")
    errs = [0.0] * len(LEVELS)
    errs[4] = 0.004  # 0.5 % FS error in an early frame (1 %)
    names, cols = channel(gain_err=0.0, frame_err=errs, idd50=100e-6, idd100=130e-6)
    write_raw(HERE / "conv_early_err.raw", names, cols, "err 0.5 % FS in frame 4; idd 130 uA (100 % frame)")
    errs = [0.0] * len(LEVELS)
    errs[8] = -0.004  # 0.5 % FS error in a late frame (50 %)
    names, cols = channel(gain_err=0.0, frame_err=errs, idd50=100e-6, idd100=130e-6)
    write_raw(HERE / "conv_late_err.raw", names, cols, "err 0.5 % FS in frame 8; idd 130 uA (100 % frame)")
    errs = [0.0] * len(LEVELS)
    errs[9] = 0.004  # the last 0 % frame 0.5 % FS high: the offset that zero_err_pct_fs reads
    names, cols = channel(gain_err=0.0, frame_err=errs)
    write_raw(HERE / "conv_zero_err.raw", names, cols, "last 0 % frame +0.5 % FS; gain from it -0.5 %")
    errs = [0.0] * len(LEVELS)
    errs[5], errs[1] = -0.0016, -0.0024  # first 100 % frame 0.2 % FS low, first 3 % frame 0.3 % FS low
    names, cols = channel(gain_err=0.0, frame_err=errs)
    write_raw(HERE / "conv_settle.raw", names, cols, "settle 0.2 % FS after the 1 % to 100 % step, 0.3 % FS after 0 % to 3 %")
    errs = [0.0] * len(LEVELS)
    errs[1] = errs[2] = errs[3] = -0.024  # the three 3 % frames all read 0 %: the loop never recovered
    names, cols = channel(gain_err=0.0, frame_err=errs)
    write_raw(HERE / "conv_no_recovery.raw", names, cols, "three 3 % frames all at the 0 % level: 3.0 % FS off the line")
    errs = [0.0] * len(LEVELS)
    errs[1] = errs[2] = errs[3] = -0.024  # the three 3 % frames carry no current and read 0 %: the loop is off
    names, cols = channel(gain_err=0.0, frame_err=errs, carried=[1, 0, 0, 0, 1, 1, 1, 1, 1, 1])
    write_raw(HERE / "conv_loop_off.raw", names, cols, "three 3 % frames that carry no sense current and read 0 %")
    # the 3 % frames carry 3.3 % (a copy error of 0.3 % FS, the virtual-ground error's) and read it right
    names, cols = channel(gain_err=0.0, carried=[1, 1.1, 1.1, 1.1, 1, 1, 1, 1, 1, 1])
    write_raw(HERE / "conv_copy_error.raw", names, cols, "3 % frames carry 3.3 % and read it: settled, on the line")
    errs = [0.0] * len(LEVELS)
    errs[0] = 0.3  # the invalid frame after DONE holds 300 mV of error (loop just closed from its rail)
    names, cols = channel(frame_err=errs)
    write_raw(HERE / "conv_disturbed_first.raw", names, cols, "invalid first frame off by 300 mV; otherwise as conv_gain_plus1pct")
    names, cols = channel(frame_cycles=22)
    write_raw(HERE / "conv_long_frames.raw", names, cols, "frames of 22 cycles: a controller that miscounts")
    names, cols = channel(stop_inverted=True)
    write_raw(HERE / "conv_stop_inverted.raw", names, cols, "STOP written with the wrong polarity")
    names, cols = channel(gain_err=0.0, droop=100.0)
    write_raw(HERE / "conv_droop.raw", names, cols, "droop 0.1 mV/us on HOLDP: 0.88 mV over the 8.8 us measured, 0.110 % FS")
    text = (HERE / "conv_gain_plus1pct.raw").read_text()
    (HERE / "conv_truncated.raw").write_text(text[: len(text) * 2 // 3])
    (HERE / "conv_garbled.raw").write_text(text.replace("\t1.8000000e+00", "\t1.8OOOOOOe+00", 5))
    for kind in ("n", "p"):
        for k, (names, cols) in enumerate(mos(kind)):
            write_raw(HERE / f"mos_{kind}_sweep{k}.raw", names, cols, f"square-law {kind} device, sweep {k}")


if __name__ == "__main__":
    main()
