"""Tests of tools/inl.py, the real-number model's INL and gain figures, on the synthetic logs of tests/cases/.

Each case's known answer is written beside it in tests/cases/make_model_logs.py, its generator.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(name):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "inl.py"), "--log", str(CASES / name)],
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return done.returncode, figures, done.stderr


def test_known_bow_and_gain():
    code, fig, _ = run("model_bow_up.log")
    assert code == 0
    assert fig["inl_pct_fs"] == pytest.approx(0.5, abs=0.002)          # 4 mV of 0.8 V: a factor of 2 fails
    assert fig["inl_signed_pct_fs"] == pytest.approx(0.5, abs=0.002)   # above the line: positive
    assert fig["inl_level_pct"] in (49.0, 52.0)
    assert fig["gain_err_pct"] == pytest.approx(1.0, abs=0.01)         # +1 %, not -1 or 2
    assert fig["levels"] == 56


def test_negative_bow_gives_a_positive_figure():
    code, fig, _ = run("model_bow_down.log")
    assert code == 0
    assert fig["inl_pct_fs"] == pytest.approx(1.0, abs=0.002)
    assert fig["inl_signed_pct_fs"] == pytest.approx(-1.0, abs=0.002)
    assert fig["gain_err_pct"] == pytest.approx(0.0, abs=1e-3)


def test_worst_point_either_order():
    _, a, _ = run("model_two_peaks_a.log")
    _, b, _ = run("model_two_peaks_b.log")
    assert a["inl_pct_fs"] == pytest.approx(0.375, abs=1e-3) and a["inl_level_pct"] == 70.0
    assert a["inl_signed_pct_fs"] == pytest.approx(-0.375, abs=1e-3)
    assert b["inl_pct_fs"] == pytest.approx(0.375, abs=1e-3) and b["inl_level_pct"] == 5.0
    assert b["inl_signed_pct_fs"] == pytest.approx(0.375, abs=1e-3)


@pytest.mark.parametrize("name", ["model_truncated.log", "model_garbled.log", "model_no_full_scale.log",
                                  "no_such_model.log"])
def test_bad_input_fails(name):
    code, fig, err = run(name)
    assert code != 0
    assert fig == {}
    assert err.startswith("inl:")
