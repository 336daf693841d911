"""Tests of tools/datasheet_plots.py: a missing input writes no PNG and fails; the INL helper's known answers.

The inputs are synthetic, made here; no run data is read.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import datasheet_plots  # noqa: E402


def test_missing_model_folder_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    missing = tmp_path / "no_such_model"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet_plots.py"),
                           "--ci", str(tmp_path), "--model", str(missing), "--cal", str(tmp_path / "chan_cal.raw"),
                           "--loop", str(tmp_path), "--out", str(out), "--run", "test"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stderr.startswith("datasheet_plots:") and str(missing) in done.stderr
    assert not out.exists() or not any(out.iterdir())


def test_straight_line_has_no_inl():
    isense = np.linspace(0.1, 10, 40)
    assert np.allclose(datasheet_plots.endpoint_inl_pct(isense, -0.4 + 0.08 * isense), 0.0, atol=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_bow_gives_its_peak(sign):
    isense = np.linspace(0.1, 10, 41)[::-1]                        # order must not matter
    x = (isense - 0.1) / 9.9
    held = -0.4 + 0.08 * isense + sign * 0.004 * 4 * x * (1 - x)   # 4 mV bow at mid-span
    dev = datasheet_plots.endpoint_inl_pct(isense, held)
    assert dev[np.argmax(np.abs(dev))] == pytest.approx(sign * 0.5, abs=1e-3)   # 4 mV of 0.8 V; x2 fails
    assert dev[[0, -1]] == pytest.approx([0.0, 0.0], abs=1e-12)


def test_too_few_levels_is_an_error():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.endpoint_inl_pct([1.0, 2.0], [0.1, 0.2])
