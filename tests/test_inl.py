"""Tests of tools/inl.py, the real-number model's INL and gain figures, on the synthetic logs of tests/cases/.

Each case's known answer is written beside it in tests/cases/make_model_logs.py, its generator.
"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import inl  # noqa: E402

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


def test_deviations_of_a_straight_line_and_a_bow_in_either_order():
    xs = [0.1 + 0.2475 * k for k in range(41)]                     # 0.1 to 10 uA
    line = [(x, -0.5 + 0.1 * x) for x in xs]
    assert all(abs(d) < 1e-12 for _, d in inl.deviations(line))
    bow = [(x, y + 0.005 * 4 * ((x - 0.1) / 9.9) * (1 - (x - 0.1) / 9.9)) for x, y in line]
    for pts in (bow, bow[::-1]):
        devs = inl.deviations(pts)
        assert [x for x, _ in devs] == sorted(xs)                    # x rising, whatever the input's order
        assert devs[0][1] == pytest.approx(0.0, abs=1e-12) and devs[-1][1] == pytest.approx(0.0, abs=1e-12)
        assert max(d for _, d in devs) == pytest.approx(0.005, abs=1e-6)   # the bow's peak, not twice it
        assert inl.endpoint_inl(pts) == pytest.approx((0.005, 5.05), abs=1e-6)


def test_deviations_need_three_distinct_ends():
    with pytest.raises(inl.InlError):
        inl.deviations([(1.0, 0.1), (2.0, 0.2)])
    with pytest.raises(inl.InlError):
        inl.deviations([(1.0, 0.1), (1.0, 0.2), (1.0, 0.3)])
