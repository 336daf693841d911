"""layout/vgcore.py: every schematic device drawn once, every port labelled, a floorplan that misses a device or
draws one twice refused."""
import copy
import os
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import vgcore  # noqa: E402


@pytest.mark.parametrize("cell", ["vgamp", "trimdac"])
def test_cells_draw_with_every_port_labelled(cell):
    drawn, ports = vgcore.build(cell, os.path.join(ROOT, "cells", cell + ".spice"), vgcore.FLOORPLAN[cell])
    labels = {lab.text for lab in drawn.labels if (lab.layer, lab.texttype) == vgcore.LABEL["m4"]}
    assert set(ports) <= labels
    # every cut is a whole cut: licon and mcon 0.17 um squares on the 5 nm grid
    for poly in drawn.polygons:
        if (poly.layer, poly.datatype) in (vgcore.LAYER["licon"], vgcore.LAYER["mcon"]):
            (x0, y0), (x1, y1) = poly.bounding_box()
            assert round(y1 - y0, 4) >= 0.17 and round(x1 - x0, 4) >= 0.17


def test_floorplan_missing_a_device_is_refused():
    plan = copy.deepcopy(vgcore.FLOORPLAN["vgamp"])
    plan[1]["items"] = [i for i in plan[1]["items"] if i != "xmt1"]
    with pytest.raises(SystemExit, match="xmt1"):
        vgcore.build("vgamp", os.path.join(ROOT, "cells", "vgamp.spice"), plan)


def test_floorplan_drawing_a_device_twice_is_refused():
    plan = copy.deepcopy(vgcore.FLOORPLAN["vgamp"])
    plan[1]["items"].append("xmb0")
    with pytest.raises(SystemExit, match="xmb0"):
        vgcore.build("vgamp", os.path.join(ROOT, "cells", "vgamp.spice"), plan)


def test_unknown_model_is_refused(tmp_path):
    sch = tmp_path / "odd.spice"
    sch.write_text(".subckt odd A B\nx1 A B nokit_device w=1 l=1\n.ends odd\n")
    with pytest.raises(SystemExit, match="no drawing"):
        vgcore.build("odd", str(sch), [])


def test_inline_comments_are_not_read_as_nets_or_models(tmp_path):
    sch = tmp_path / "commented.spice"
    sch.write_text(".subckt commented D G S\n"
                   "xm1 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4  ; gm/ID 14, VGS 0.7\n"
                   "xm2 D G S S sky130_fd_pr__nfet_01v8 $ w=9 l=9\n"
                   "+ w=3 l=1 ; a continuation with its own comment 0.5\n"
                   ".ends commented\n")
    ports, devs = vgcore.read_schematic(str(sch))
    assert ports == ["D", "G", "S"]
    assert devs["xm1"]["model"] == "sky130_fd_pr__nfet_01v8" and (devs["xm1"]["w"], devs["xm1"]["l"]) == (2, 4)
    assert devs["xm1"]["nets"] == dict(d="D", g="G", s="S", b="S")
    assert (devs["xm2"]["w"], devs["xm2"]["l"]) == (3, 1)
