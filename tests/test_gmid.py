"""Tests of tools/gmid.py, the gm/ID table builder, on synthetic square-law sweeps of tests/cases/."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import gmid, rawfile  # noqa: E402

CASES = ROOT / "tests" / "cases"
DEVICE = "@m.xm0.msky130_fd_pr__x"


def sweeps(kind):
    plots = [rawfile.read(CASES / f"mos_{kind}_sweep{k}.raw")[0] for k in range(3)]
    ids = [rawfile.find(p, f"i({DEVICE}[id])") for p in plots]
    return gmid.table(rawfile.find(plots[1], "v(g)"), *ids, rawfile.find(plots[1], f"{DEVICE}[cgg]"))


def value_at(rows, key, vgs):
    return float(np.interp(vgs, rows["vgs"], rows[key]))


def test_known_square_law_answer():
    rows = sweeps("n")
    # gm/ID = 2 / (VGS - VT) = 10 /V at VGS = 0.6 V; a factor of 2 fails
    assert value_at(rows, "gm_id", 0.6) == pytest.approx(10.0, rel=0.01)
    # gm/gds = 2 (1 + lam VDS) / (lam (VGS - VT)) = 109 at VDS = 0.9 V
    assert value_at(rows, "gm_gds", 0.6) == pytest.approx(109.0, rel=0.02)
    # ID/W = k (VGS - VT)^2 (1 + lam VDS) / W
    assert value_at(rows, "id_per_um", 0.6) == pytest.approx(1e-4 * 0.04 * 1.09 / gmid.WIDTH, rel=0.01)
    # fT = gm / (2 pi Cgg), with gm = 2 k (VGS - VT)(1 + lam VDS) and Cgg = 5 fF
    assert value_at(rows, "ft_hz", 0.6) == pytest.approx(2e-4 * 0.2 * 1.09 / (2 * np.pi * 5e-15), rel=0.01)


def test_pmos_polarity_gives_the_same_table():
    n, p = sweeps("n"), sweeps("p")
    for key in ("gm_id", "gm_gds", "id_per_um"):
        assert value_at(p, key, 0.6) == pytest.approx(value_at(n, key, 0.6), rel=1e-6)


def test_swapped_sweep_direction_fails():
    plots = [rawfile.read(CASES / f"mos_n_sweep{k}.raw")[0] for k in range(3)]
    ids = [rawfile.find(p, f"i({DEVICE}[id])")[::-1] for p in plots]
    with pytest.raises(gmid.TableError):
        gmid.table(rawfile.find(plots[1], "v(g)")[::-1], *ids, rawfile.find(plots[1], f"{DEVICE}[cgg]"))


def test_at_gmid_reads_the_strong_inversion_side():
    rows = sweeps("n")
    hit = gmid.at_gmid(rows, 10.0)
    assert hit["vgs"] == pytest.approx(0.6, abs=0.005)
    assert gmid.at_gmid(rows, 1000.0) is None


def test_truncated_raw_fails(tmp_path):
    text = (CASES / "mos_n_sweep0.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawError):
        rawfile.read(cut)


def test_garbled_and_missing_raw_fail(tmp_path):
    text = (CASES / "mos_n_sweep0.raw").read_text()
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("No. Points:", "No Points"))
    with pytest.raises(rawfile.RawError):
        rawfile.read(bad)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "absent.raw")
    with pytest.raises(rawfile.RawError):
        rawfile.find(rawfile.read(CASES / "mos_n_sweep0.raw")[0], "v(nothing)")
