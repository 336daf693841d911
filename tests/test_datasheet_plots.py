"""Tests of tools/datasheet_plots.py: a missing input writes no PNG and fails (its INL is tools/inl.py's, tested in
tests/test_inl.py).

The inputs are synthetic, made here; no run data is read.
"""

import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent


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
