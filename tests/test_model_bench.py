"""Tests of benches/model.py's own measurement and parsing: the gain comparison, the block runs' lines it reads, and
the deck it builds. Inputs are written here (short synthetic log lines in vgerr's, keepalive_dc's and model_mirror's
formats) or into pytest's tmp_path."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

VGERR = """sar bit 1 trial 31 pwr 1.2 dec 3.4E-07 ao 0.00098
point pwr 0.9 itarget_ua 0.1 isense_ua 0.11 copy_pct_fs 0.05 err_mv -0.07 ifb_ua 2.1 vg 0.5
point pwr 1.2 itarget_ua 10 isense_ua 10.25 copy_pct_fs 0.16 err_mv -0.050 ifb_ua 12.2 vg 0.7
point pwr 1.2 itarget_ua 0.1 isense_ua 0.12 copy_pct_fs 0.16 err_mv -0.060 ifb_ua 2.1 vg 0.8
point pwr 1.2 itarget_ua 1 isense_ua 1.04 copy_pct_fs 0.16 err_mv -0.058 ifb_ua 3.0 vg 0.8
point pwr 1.5 itarget_ua 1 isense_ua 1.03 copy_pct_fs 0.23 err_mv -0.052 ifb_ua 3.0 vg 1.1
"""


def test_gain_diff_known_answer_and_sign():
    assert model.gain_diff_pct(0.60, 0.62) == pytest.approx(-0.01988, abs=1e-4)   # model lower: negative
    assert model.gain_diff_pct(0.62, 0.60) == pytest.approx(+0.01988, abs=1e-4)
    assert model.gain_diff_pct(1.0, 0.0) == pytest.approx(1.0, abs=1e-9)           # not 2, not 0.5


def test_vgerr_points_at_pwr_1v2_sorted_by_current():
    pts = model.vgerr_points(VGERR)
    assert [round(i * 1e6, 2) for i, _ in pts] == [0.12, 1.04, 10.25]
    assert [round(e * 1e3, 3) for _, e in pts] == [-0.060, -0.058, -0.050]


def test_vgerr_points_missing_one_fails():
    with pytest.raises(model.BenchError):
        model.vgerr_points("\n".join(ln for ln in VGERR.splitlines() if "itarget_ua 10 " not in ln))


def test_keepalive_line_with_and_without_commas():
    plain = "keepalive_dc PWR 1.2 V: ika 2.01694E-06 A ikc 2.0163E-07 A error -0.00642043 % FS dx 5.36 mV"
    commas = "keepalive_dc PWR 1.2 V: ika 2.01694E-06 A, ikc 2.0163E-07 A, error -0.00642043 % FS, dx 5.36 mV"
    for text in (plain, commas):
        ika, cancel = model.keepalive_at(text)
        assert ika == pytest.approx(2.01694e-6) and cancel == pytest.approx(-0.00642043)
    with pytest.raises(model.BenchError):
        model.keepalive_at(plain.replace("PWR 1.2", "PWR 0.9"))


def test_mirror_table_and_its_absence():
    text = ("mirror_point i_ua 12 ra_pct -0.073\nmirror_point i_ua 2 ra_pct -0.021\n"
            "mirror_ref_point i_ua 10.5 ra_pct -0.031 rb_pct -0.029\nmirror_ref_point i_ua 9.5 ra_pct -0.027 rb_pct -0.026\n")
    pts = model.mirror_table(text)
    assert pts == [(pytest.approx(2e-6), -0.021), (pytest.approx(12e-6), -0.073)]
    ref = model.mirror_ref_table(text)
    assert ref[0] == (pytest.approx(9.5e-6), -0.027, -0.026) and ref[-1][0] == pytest.approx(10.5e-6)
    # the reference mirror's lines are not data mirror points, nor the reverse
    with pytest.raises(model.BenchError):
        model.mirror_table("\n".join(ln for ln in text.splitlines() if ln.startswith("mirror_ref")))
    with pytest.raises(model.BenchError):
        model.mirror_ref_table("\n".join(ln for ln in text.splitlines() if ln.startswith("mirror_point")))
    with pytest.raises(model.BenchError):
        model.mirror_table(text.splitlines()[0])


def test_figures_of_rejects_a_garbled_number():
    assert model.figures_of("td_ns = 17.6\nnoise\n", "comp_td") == {"td_ns": 17.6}
    with pytest.raises(model.BenchError):
        model.figures_of("td_ns = 17.6x\n", "comp_td")


def test_deck_body_drops_cells_and_inlines_the_rest(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "blk.spice").write_text(".subckt blk A\n.ends\n")
    (tmp_path / "benches" / "setup.spice").write_text("* setup\nvx x 0 1\n.include ../cells/blk.spice\n")
    deck = tmp_path / "benches" / "d.spice"
    deck.write_text("* title\n.lib /kit/sky130.lib.spice tt\n.include ../cells/blk.spice\n.include setup.spice\n"
                    "a $ROOT/b\n.end\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    body = model.deck_body(deck)
    assert body == ["* title", "* setup", "vx x 0 1", f"a {tmp_path}/b", ".end"]
    deck.write_text("* title\n.include missing.spice\n")
    with pytest.raises(model.BenchError):
        model.deck_body(deck)


def test_model_gain_levels_are_checked():
    good = ("# frame 0: level 0 %, Qin/Qref 0.00067, ideal -0.39955 V, held none V\n"
            "# frame 1: level 0 %, Qin/Qref 0.00067, ideal -0.39955 V, held -0.40159 V\n"
            "# frame 2: level 100 %, Qin/Qref 1.00386, ideal 0.40309 V, held 0.40348 V\n")
    model.check_levels(good)
    for bad in (good.replace("1.00386", "0.50193"), good.replace("# frame 1: level 0 %, Qin/Qref 0.00067",
                                                                 "# frame 1: level 0 %, Qin/Qref 0.05000"),
                good.split("# frame 2")[0]):
        with pytest.raises(model.BenchError):
            model.check_levels(bad)


def _block_env(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_CORNER": "tt"}


def test_block_run_beside_another_returns_its_own_log(tmp_path, monkeypatch):
    cases = tmp_path / "cases"
    cases.mkdir()
    for name, value in (("first", 1), ("second", 2)):
        (cases / f"{name}.spice").write_text(f"* {name}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                                             f"echo x_{name} = {value}\n.endc\n.end\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    env = _block_env(tmp_path)
    started = model.start_block("second", "cases/second.spice", {}, env)
    log1, _ = model.run_block("first", "cases/first.spice", {}, env)
    log2, folder = model.finish_block(started)
    assert model.figures_of(log1, "first") == {"x_first": 1.0}
    assert model.figures_of(log2, "second") == {"x_second": 2.0}
    assert folder == tmp_path / "second" and "x_second = 2" in (folder / "run.log").read_text()


def test_block_run_with_an_error_line_fails(tmp_path, monkeypatch):
    (tmp_path / "bad.spice").write_text("* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                                        "echo Error: a deliberate test error\n.endc\n.end\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.BenchError, match="block run bad failed.*a deliberate test error"):
        model.finish_block(model.start_block("bad", "bad.spice", {}, _block_env(tmp_path)))
