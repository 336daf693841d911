"""Tests of tools/gain.py, the chan_conv gain extractor, on the synthetic raw files of tests/cases/.

Each case's known answer is written beside it in tests/cases/make_cases.py, its generator.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(name, *extra):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "gain.py"), "--raw", str(CASES / name), *extra],
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            key, value = line.split(" = ")
            figures[key] = float(value)
    return done.returncode, figures, done.stderr


def test_known_gain_error():
    code, fig, _ = run("conv_gain_plus1pct.raw")
    assert code == 0
    assert fig["gain_err_pct"] == pytest.approx(1.0, abs=0.01)   # +1 %: a factor of 2 or a sign slip fails
    assert fig["err_pct_fs"] == pytest.approx(0.5, abs=0.01)     # largest error, 4 mV at the 100 % frames
    assert fig["vsum_min_v"] == pytest.approx(0.30, abs=1e-6)
    assert fig["droop_pct_fs"] == pytest.approx(0.0, abs=1e-6)


def test_supply_current_takes_the_larger_frame_either_way():
    _, first, _ = run("conv_gain_plus1pct.raw")   # 50 % frame 120 uA, 100 % frames 100 uA
    _, second, _ = run("conv_early_err.raw")       # 50 % frame 100 uA, 100 % frames 130 uA
    assert first["idd_ua"] == pytest.approx(120, rel=0.002)
    assert second["idd_ua"] == pytest.approx(130, rel=0.002)


def test_worst_error_found_early_or_late_and_of_either_sign():
    _, early, _ = run("conv_early_err.raw")   # +4 mV in frame 4
    _, late, _ = run("conv_late_err.raw")     # -4 mV in frame 8
    assert early["err_pct_fs"] == pytest.approx(0.5, abs=0.01)
    assert late["err_pct_fs"] == pytest.approx(0.5, abs=0.01)
    assert early["gain_err_pct"] == pytest.approx(0.0, abs=0.01)


def test_settling_and_zero_step():
    code, fig, _ = run("conv_settle.raw")
    assert code == 0
    assert fig["settle_pct_fs"] == pytest.approx(0.2, abs=0.005)
    assert fig["step3_pct_fs"] == pytest.approx(0.3, abs=0.005)


def test_droop():
    code, fig, _ = run("conv_droop.raw")
    assert code == 0
    assert fig["droop_pct_fs"] == pytest.approx(0.110, abs=0.003)


def test_swapped_stop_polarity_fails():
    code, fig, err = run("conv_stop_inverted.raw")
    assert code != 0 and not fig
    assert "STOP" in err


@pytest.mark.parametrize("name", ["conv_truncated.raw", "conv_garbled.raw", "no_such_file.raw"])
def test_broken_input_fails(name):
    code, fig, err = run(name)
    assert code != 0 and not fig
    assert "error" in err


def test_levels_that_do_not_fit_the_run_fail():
    code, fig, _ = run("conv_gain_plus1pct.raw", "--levels", "0,3,3,3,1,100,100,100,50,0,0,0")
    assert code != 0 and not fig


def test_disturbed_first_frame_is_left_out():
    _, clean, _ = run("conv_gain_plus1pct.raw")
    code, disturbed, _ = run("conv_disturbed_first.raw")
    assert code == 0
    for key in ("gain_err_pct", "err_pct_fs", "settle_pct_fs", "idd_ua"):
        assert disturbed[key] == pytest.approx(clean[key], abs=1e-6)


def test_frames_of_the_wrong_length_fail():
    code, fig, err = run("conv_long_frames.raw")
    assert code != 0 and not fig
    assert "controller" in err


def test_a_step_that_never_recovers_is_not_settled():
    # first and third 3 % frames agree (both read 0 %), but the third lies 3 % FS off the channel's own line
    code, fig, _ = run("conv_no_recovery.raw")
    assert code == 0
    assert fig["step3_pct_fs"] == pytest.approx(3.0, abs=0.01)


def test_chosen_figures_on_a_shorter_staircase():
    # The 1 % frame relabelled 3 %: no 1 % -> 100 % step, so settling can't be had, but the chosen figures can.
    levels = "--levels=0,3,3,3,3,100,100,100,50,0"
    code, fig, _ = run("conv_gain_plus1pct.raw", levels, "--figures=err_pct_fs,gain_err_pct")
    assert code == 0
    assert set(fig) == {"err_pct_fs", "gain_err_pct"}
    assert fig["gain_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert fig["err_pct_fs"] == pytest.approx(0.5, abs=0.01)
    code, fig, err = run("conv_gain_plus1pct.raw", levels, "--figures=settle_pct_fs")
    assert code == 1 and not fig and "no step from 1" in err
    code, fig, err = run("conv_gain_plus1pct.raw", "--figures=gain_err,err_pct_fs")
    assert code == 1 and not fig and "no figure named gain_err" in err


def test_a_loop_that_carries_no_current_fails():
    # the three 3 % frames agree and sit on the line at their (zero) charge: only the charge check can catch it
    code, fig, err = run("conv_loop_off.raw")
    assert code == 1 and not fig and "did not take the step" in err


def test_a_copy_error_is_not_a_settling_error():
    code, fig, _ = run("conv_copy_error.raw")
    assert code == 0
    assert fig["step3_pct_fs"] == pytest.approx(0.0, abs=0.005)


def test_offset_of_the_last_zero_frame_either_sign():
    _, high, _ = run("conv_zero_err.raw", "--figures=zero_err_pct_fs,gain_err_pct")    # last 0 % frame +4 mV
    _, low, _ = run("conv_gain_plus1pct.raw", "--figures=zero_err_pct_fs")             # 1.01 x -0.4 V: -4 mV
    assert high["zero_err_pct_fs"] == pytest.approx(0.5, abs=0.005)
    assert high["gain_err_pct"] == pytest.approx(-0.5, abs=0.01)
    assert low["zero_err_pct_fs"] == pytest.approx(-0.5, abs=0.005)
    code, fig, _ = run("conv_gain_plus1pct.raw")
    assert code == 0 and "zero_err_pct_fs" not in fig   # not a default figure
