#!/usr/bin/env python3
"""model: the real-number model's bench (a command bench of signoff/meisense.toml).

At the corner signoff names, it runs the model's block benches through $SIGNOFF_HEADER (models, corner, temperature,
supply) and $SIGNOFF_NETLIST (the cells, vgamp and trimdac extracted), each in its own folder under $SIGNOFF_DIR:

  vgerr          the amplifier: os_mv (untrimmed offset), its search's code, the error against load at PWR 1.2 V
  trimdac_dc     the trim DAC: range_pos_mv / 31 and -range_neg_mv / 32 as the LSB above and below code 32
  keepalive_dc   the keep-alive: its current and cancellation at PWR 1.2 V
  model_mirror   the data mirror's ratio against its input current, 2 to 12 uA, and the reference mirror's
                 OA and OB ratios at 9.5 to 10.5 uA
  model_integ    the integrator: its capacitance and start step on the full-scale ramp, the end residual, leak and
                 hold transfer against voltage at 0, 10, 50 and 100 % of full scale
  comp_td        the comparator: delay and offset on the real ramp
  model_gain     the transistors' full-scale gain (whole channel, a 0 % and a 100 % frame), by tools/gain.py;
                 the bench fails unless those frames carry 0 and 1 of the reference's charge (within 2 and 5 %)

It writes the parameters into params.svh (each line naming its run and figure), compiles model/*.sv with the
controller's RTL in Icarus, runs model/model_tb.sv (1 % to 100 % of full scale, 56 levels) and prints, as
`name = number`: inl_pct_fs (endpoint fit, % FS, tools/inl.py), gain_diff_pct (the model's full-scale gain against
the transistors': (1 + g_model) / (1 + g_transistors) - 1, in %), model_gain_err_pct, tr_gain_err_pct, and the
model's calibration (model_code, vgerr_code, model_cal_cycles). Nothing is shared with another bench or kept from an
earlier run; model_gain runs in a second process beside the other block runs. Exits non-zero, with the reason on
stderr, when a run fails, a figure is missing or the model's log is incomplete.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import inl  # noqa: E402

# name, deck, parameters set ahead of the deck's own (the first .param of a name stands)
BLOCK_RUNS = [
    ("vgerr", "benches/vgerr.spice", {"vd": 1.2}),
    ("trimdac_dc", "benches/trimdac_dc.spice", {}),
    ("keepalive_dc", "benches/keepalive_dc.spice", {}),
    ("model_mirror", "benches/model_mirror.spice", {}),
    ("model_integ", "benches/model_integ.spice", {}),
    ("comp_td", "benches/comp_td.spice", {}),
]
# the longest run, in a second process beside the block runs above (two ngspice threads in all)
GAIN_RUN = ("model_gain", "benches/model_gain.spice", {})
MODEL_FILES = ["model/table_rn.sv", "model/vgamp_rn.sv", "model/mirror_rn.sv", "model/keepalive_rn.sv",
               "model/integrator_rn.sv", "model/comparator_rn.sv", "model/meisense_rn.sv", "rtl/meisense_ctrl.sv",
               "model/model_tb.sv"]
COMP_TD_SLOPE = 0.16   # V/us: comp_td's ramp (0.4 to 1.3 V over 5.625 us)
LEVELS = (0, 10, 50, 100)   # model_integ's levels, % of full scale

FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) = (\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)


class BenchError(Exception):
    pass


def deck_body(path, seen=()):
    """The deck's lines with its .lib lines and the includes of cells/ left out (the cells come from
    $SIGNOFF_NETLIST), other includes inlined (recursively), $ROOT set to the project's root."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    out = []
    for line in path.read_text().splitlines():
        if re.match(r"^\s*\.lib\s", line, re.IGNORECASE):
            continue
        m = INCLUDE.match(line)
        if m:
            inc = (path.parent / m.group(1).strip("'\"")).resolve()
            if inc.parent == ROOT / "cells":
                continue
            if not inc.is_file():
                raise BenchError(f"{path.name} includes {inc}, which is missing")
            out.extend(deck_body(inc, seen + (path,)))
            continue
        out.append(line.replace("$ROOT", str(ROOT)))
    return out


def start_block(name, deck, params, env):
    """Starts one block bench at the corner in $SIGNOFF_DIR/name; returns (name, process, folder)."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    body = deck_body(ROOT / deck)
    lines = [f"* model: block run {name} ({deck}) at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    lines += [f".include {env['SIGNOFF_NETLIST']}"] + body[1:]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    return name, proc, folder


def finish_block(started):
    """Waits for a started block run; returns its log text and folder, or raises when it failed."""
    name, proc, folder = started
    log, _ = proc.communicate()
    (folder / "run.log").write_text(log)
    errors = [ln for ln in log.splitlines() if ln.startswith("Error")]
    if proc.returncode != 0 or errors:
        raise BenchError(f"block run {name} failed (exit {proc.returncode}): {'; '.join(errors[:3])} "
                         f"(see {folder / 'run.log'})")
    return log, folder


def run_block(name, deck, params, env):
    """Runs one block bench at the corner in $SIGNOFF_DIR/name; returns its log text and folder."""
    return finish_block(start_block(name, deck, params, env))


def figures_of(log, name):
    figs = {}
    for line in log.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError(f"{name}: unparsed figure line {line!r}") from None
    return figs


def need(figs, name, *keys):
    missing = [k for k in keys if k not in figs]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}")
    return [figs[k] for k in keys]


def vgerr_points(log):
    """vgerr's `point` lines at PWR 1.2 V: (isense in A, err in V)."""
    pts = []
    for m in re.finditer(r"^point pwr (\S+) itarget_ua \S+ isense_ua (\S+) copy_pct_fs \S+ err_mv (\S+)", log, re.M):
        if abs(float(m.group(1)) - 1.2) < 1e-6:
            pts.append((float(m.group(2)) * 1e-6, float(m.group(3)) * 1e-3))
    if len(pts) != 3:
        raise BenchError(f"vgerr printed {len(pts)} points at PWR 1.2 V, not 3")
    return sorted(pts)


def keepalive_at(log, pwr=1.2):
    m = re.search(rf"^keepalive_dc PWR {pwr} V: ika (\S+) A,? ikc \S+ A,? error (\S+) % FS", log, re.M)
    if not m:
        raise BenchError(f"keepalive_dc printed no line at PWR {pwr} V")
    return float(m.group(1)), float(m.group(2))


def mirror_table(log):
    """The data mirror's points (A, %): (current, OA ratio error)."""
    pts = [(float(a) * 1e-6, float(b)) for a, b in re.findall(r"^mirror_point i_ua (\S+) ra_pct (\S+)\s*$", log, re.M)]
    if len(pts) < 2:
        raise BenchError(f"model_mirror printed {len(pts)} data mirror points")
    return sorted(pts)


def mirror_ref_table(log):
    """The reference mirror's points (A, %, %): (current, OA ratio error, OB ratio error)."""
    pts = [(float(a) * 1e-6, float(b), float(c)) for a, b, c in
           re.findall(r"^mirror_ref_point i_ua (\S+) ra_pct (\S+) rb_pct (\S+)", log, re.M)]
    if len(pts) < 2:
        raise BenchError(f"model_mirror printed {len(pts)} reference mirror points")
    return sorted(pts)


def check_levels(text):
    """model_gain's frames as tools/gain.py --frames prints them: the 0 % frame after the invalid one must carry under
    2 % of the reference's charge and the 100 % frame 95 to 105 %, or the gain is not the full-scale one."""
    ratio = {int(k): float(r) for k, r in re.findall(r"^# frame (\d+): level \S+ %, Qin/Qref (\S+),", text, re.M)}
    if 1 not in ratio or 2 not in ratio:
        raise BenchError("tools/gain.py printed no 0 % or 100 % frame of model_gain")
    if not (abs(ratio[1]) < 0.02 and 0.95 <= ratio[2] <= 1.05):
        raise BenchError(f"model_gain's frames carry Qin/Qref {ratio[1]:.4f} and {ratio[2]:.4f}, not 0 and 1")


def gain_diff_pct(model_pct, transistors_pct):
    """The model's full-scale gain against the transistors', in %: (1 + g_model) / (1 + g_transistors) - 1."""
    return 100.0 * ((1 + model_pct / 100) / (1 + transistors_pct / 100) - 1)


def table(path, xs, ys, note):
    """Statements that fill a table_rn instance."""
    out = [f"// {path}: {note}"]
    for k, (x, y) in enumerate(zip(xs, ys)):
        out.append(f"{path}.xs[{k}] = {x:.9e}; {path}.ys[{k}] = {y:.9e};")
    out.append(f"{path}.n = {len(xs)};")
    return out


def params_svh(p, corner):
    """The model's parameters as SystemVerilog statements (included by model/model_tb.sv)."""
    lines = [f"// params.svh: the real-number model's parameters at {corner}, written by benches/model.py from the",
             "// block runs beside this file (generated; do not edit). Units: V, A, ns.",
             f"dut.vos = {p['vos']:.9e};      // vgerr: os_mv",
             f"dut.lsb_up = {p['lsb_up']:.9e};   // trimdac_dc: range_pos_mv / 31",
             f"dut.lsb_dn = {p['lsb_dn']:.9e};   // trimdac_dc: -range_neg_mv / 32",
             "dut.t_dec = 0.0;   // the decision's time is not modelled: chan_cal's cal_time row holds the transistors'",
             f"dut.xka.ika_set = {p['ika']:.9e};   // keepalive_dc: ika at PWR 1.2 V",
             f"dut.xka.cancel = {p['cancel']:.9e};   // keepalive_dc: error (% FS) at PWR 1.2 V",
             f"dut.xcmp.td = {p['td_net']:.9e};   // comp_td: td_ns less offset_mv / 0.16 V/us (the offset's own share)",
             f"dut.xcmp.offset = {p['offset']:.9e};   // comp_td: offset_mv"]
    lines += table("dv_load", [x for x, _ in p["dv"]], [y for _, y in p["dv"]],
                   "vgerr: err_mv at PWR 1.2 V against isense_ua, less its 10 % point")
    lines += table("dut.xmd.ra", [r[0] for r in p["mirror"]], [r[1] for r in p["mirror"]],
                   "model_mirror: mirror_point ra_pct (output pair 0; every pair alike on the nominal sample)")
    lines += table("dut.xmd.rb", [0.0], [0.0], "the data mirror has no OB: its ib is not used")
    lines += table("dut.xmr.ra", [r[0] for r in p["mirror_ref"]], [r[1] for r in p["mirror_ref"]],
                   "model_mirror: mirror_ref_point ra_pct")
    lines += table("dut.xmr.rb", [r[0] for r in p["mirror_ref"]], [r[2] for r in p["mirror_ref"]],
                   "model_mirror: mirror_ref_point rb_pct")
    for integ in ("dut.xid", "dut.xir", "dut.xiz"):
        lines.append(f"{integ}.c = {p['c']:.9e}; {integ}.ramp = {p['ramp']:.9e}; {integ}.i_ramp = {p['i_ramp']:.9e};"
                     "   // model_integ: c_pf, ramp_mv, ifs_ua")
        lines += table(f"{integ}.endv", p["q_v"], p["end_v"], "model_integ: end_mv_L against q_v_L")
        lines += table(f"{integ}.leak", p["vo_v"], p["leak_a"], "model_integ: leak_pa_L against vo_v_L")
        lines += table(f"{integ}.hold", p["vo_v"], p["hold_v"], "model_integ: hold_mv_L against vo_v_L")
    return "\n".join(lines) + "\n"


def main():
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    except KeyError as exc:
        raise BenchError(f"{exc.args[0]} is not set (the bench runs under signoff)") from None
    range_ua = os.environ.get("SIGNOFF_RANGE_UA", "10")
    if float(range_ua) != 10:
        raise BenchError(f"range_ua = {range_ua} asked for; only the 10 uA range is built")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for f in MODEL_FILES + ["model/tb_channel.svh", "build/ctrl/meisense_ctrl_cosim.spice",
                            "build/ctrl/meisense_ctrl.vvp"]:
        if not (ROOT / f).is_file():
            raise BenchError(f"missing {f} (make build)")
    out = Path(env["SIGNOFF_DIR"]).resolve()
    logs, figs = {}, {}
    started = start_block(*GAIN_RUN, env)
    try:
        for name, deck, params in BLOCK_RUNS:
            logs[name], _ = run_block(name, deck, params, env)
            figs[name] = figures_of(logs[name], name)
    except BaseException:
        started[1].kill()
        started[1].communicate()
        raise
    logs["model_gain"], folder = finish_block(started)
    # the transistors' full-scale gain
    raw = folder / "model_gain.raw"
    proc = subprocess.run([sys.executable, str(ROOT / "tools/gain.py"), "--raw", str(raw), "--levels", "0,0,100",
                           "--figures", "gain_err_pct", "--frames"], capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"tools/gain.py on model_gain failed: {proc.stderr.strip()}")
    check_levels(proc.stdout)
    (tr_gain,) = need(figures_of(proc.stdout, "gain.py"), "gain.py", "gain_err_pct")

    p = {}
    os_mv, vg_code = need(figs["vgerr"], "vgerr", "os_mv", "code")
    p["vos"] = os_mv * 1e-3
    pts = vgerr_points(logs["vgerr"])
    p["dv"] = [(i, e - pts[1][1]) for i, e in pts]
    rpos, rneg = need(figs["trimdac_dc"], "trimdac_dc", "range_pos_mv", "range_neg_mv")
    p["lsb_up"], p["lsb_dn"] = rpos / 31 * 1e-3, -rneg / 32 * 1e-3
    if not (p["lsb_up"] > 0 and p["lsb_dn"] > 0):
        raise BenchError(f"trimdac_dc's ranges {rpos} / {rneg} mV give no positive LSB")
    p["ika"], p["cancel"] = keepalive_at(logs["keepalive_dc"])
    p["mirror"] = mirror_table(logs["model_mirror"])
    p["mirror_ref"] = mirror_ref_table(logs["model_mirror"])
    mi = figs["model_integ"]
    p["c"], p["ramp"], p["i_ramp"] = (v * s for v, s in zip(need(mi, "model_integ", "c_pf", "ramp_mv", "ifs_ua"),
                                                             (1e-12, 1e-3, 1e-6)))
    p["q_v"] = need(mi, "model_integ", *(f"q_v_{lv}" for lv in LEVELS))
    p["end_v"] = [v * 1e-3 for v in need(mi, "model_integ", *(f"end_mv_{lv}" for lv in LEVELS))]
    p["vo_v"] = need(mi, "model_integ", *(f"vo_v_{lv}" for lv in LEVELS))
    p["leak_a"] = [v * 1e-12 for v in need(mi, "model_integ", *(f"leak_pa_{lv}" for lv in LEVELS))]
    p["hold_v"] = [v * 1e-3 for v in need(mi, "model_integ", *(f"hold_mv_{lv}" for lv in LEVELS))]
    td_ns, off_mv = need(figs["comp_td"], "comp_td", "td_ns", "offset_mv")
    p["td_net"], p["offset"] = td_ns - off_mv / COMP_TD_SLOPE, off_mv * 1e-3
    (out / "params.svh").write_text(params_svh(p, env["SIGNOFF_CORNER"]))

    vvp = out / "model.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-I", str(out), "-I", str(ROOT / "model"), "-s", "model_tb", "-o",
                           str(vvp)]
                          + [str(ROOT / f) for f in MODEL_FILES], capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"iverilog failed: {proc.stderr.strip()[:500]}")
    proc = subprocess.run(["vvp", "-n", str(vvp)], cwd=out, capture_output=True, text=True)
    (out / "model_tb.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"vvp failed (exit {proc.returncode}), see {out / 'model_tb.log'}")
    frames = inl.read_frames(proc.stdout)
    mfigs = figures_of(proc.stdout, "model_tb")
    code, cycles, late = need(mfigs, "model_tb", "code", "cal_cycles", "late")
    if late != 0:
        raise BenchError(f"the model's comparator placed {late:g} crossings late")
    res = inl.figures(frames)
    diff = gain_diff_pct(res["gain_err_pct"], tr_gain)
    print(f"inl_pct_fs = {res['inl_pct_fs']:.6g}")
    print(f"inl_signed_pct_fs = {res['inl_signed_pct_fs']:.6g}")
    print(f"inl_level_pct = {res['inl_level_pct']:.6g}")
    print(f"model_gain_err_pct = {res['gain_err_pct']:.6g}")
    print(f"tr_gain_err_pct = {tr_gain:.6g}")
    print(f"gain_diff_pct = {diff:.6g}")
    print(f"model_code = {code:g}")
    print(f"vgerr_code = {vg_code:g}")
    print(f"model_cal_cycles = {cycles:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, inl.InlError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
