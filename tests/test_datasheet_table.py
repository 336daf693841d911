"""Tests of tools/datasheet_table.py on a synthetic run folder written into pytest's tmp_path: the worst value at
each corner (nearest its limit, in either order of the values), its margin, and inputs that must fail."""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = """
[[spec]]
name = "gain"
figure = "chan_conv.gain_err_pct"
min = -2.0
max = 2.0
unit = "%"

[[spec]]
name = "delay"
figure = "comp_td.td_ns"
max = 25
unit = "ns"
corners = ["ss_cold"]
"""


def make_run(tmp, values, report_names=("gain", "delay"), items=None):
    run = tmp / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(values))
    items = items or [{"name": n, "status": "pass", "text": "x"} for n in report_names]
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items, "notes": []}}}))
    cfg = tmp / "cfg.toml"
    cfg.write_text(CONFIG)
    return run, cfg


def run_table(tmp, run, cfg, pending=""):
    (tmp / "signoff").mkdir(exist_ok=True)
    (tmp / "signoff" / "pending").write_text(pending)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet_table.py"), "--run", str(run),
                           "--config", str(cfg), "--run-name", "test"], capture_output=True, text=True, cwd=tmp,
                          timeout=60)
    rows = {ln.split("|")[1].strip().split()[0]: [c.strip() for c in ln.split("|")[1:-1]]
            for ln in done.stdout.splitlines()[2:]}
    return done.returncode, rows, done.stderr


def test_worst_is_nearest_the_limit_in_either_order(tmp_path):
    vals = ["gain,tt,0.5,%,schematic\n", "gain,tt,-1.5,%,schematic\n",      # -1.5 is nearer -2 than 0.5 to 2
            "gain,ff_hot,1.8,%,schematic\n", "gain,ff_hot,-0.1,%,schematic\n",
            "delay,ss_cold,17.6,ns,schematic\n"]
    for order in (vals, vals[::-1]):
        sub = tmp_path / ("a" if order is vals else "b")
        sub.mkdir()
        code, rows, _ = run_table(sub, *make_run(sub, order))
        assert code == 0
        assert rows["gain"][2:5] == ["-1.5", "not measured", "1.8"]
        assert rows["gain"][5].startswith("0.2;")          # ff_hot: 2 - 1.8; not 0.5 (tt) nor 3.5
        assert rows["delay"][2:5] == ["-", "17.6", "-"]
        assert rows["delay"][5].startswith("7.4;")


def test_missing_or_garbled_input_fails(tmp_path):
    code, rows, err = run_table(tmp_path, *make_run(tmp_path, ["gain,tt,zero,%,schematic\n"]))
    assert code != 0 and "unparsed" in err and rows == {}
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    code, _, err = run_table(tmp_path, tmp_path / "run", tmp_path / "cfg.toml")
    assert code != 0 and "missing" in err


def test_a_row_the_report_lacks_fails(tmp_path):
    code, _, err = run_table(tmp_path, *make_run(tmp_path, ["gain,tt,0.5,%,schematic\n"], report_names=("gain",)))
    assert code != 0 and "delay" in err


def test_runs_with_no_value_are_no_figure(tmp_path):
    """signoff's text for a row whose runs gave no value starts with a count of runs: not a figure."""
    items = [{"name": "gain", "status": "error", "text": "3 of 3 runs gave no value: at tt range_ua=100, Error"},
             {"name": "delay", "status": "pass", "text": "17.6 ns (at most 25) at ss_cold"}]
    code, rows, _ = run_table(tmp_path, *make_run(tmp_path, [], items=items))
    assert code == 0
    assert rows["gain"][2:5] == ["no value", "no value", "no value"]
    assert rows["gain"][5] == "-; error"
    assert rows["delay"][2:5] == ["-", "17.6", "-"]            # the report's own figure, where values.csv has none
    # the same row on the pending list
    code, rows, _ = run_table(tmp_path, tmp_path / "run", tmp_path / "cfg.toml",
                              pending="cfg:spec:gain  not built yet: the high range\n")
    assert code == 0 and rows["gain"][5] == "-; no value, pending"
