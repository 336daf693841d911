"""Tests of tools/v2spice.py: kit port order, supplies, assigns, and refusal of what it can't read."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import v2spice  # noqa: E402

KIT = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
       "sky130_fd_sc_hd__buf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}
NETLIST = """
module top(A, Y, Z);
  input A; wire A; output Y; wire Y; output Z; wire Z; wire n1;
  sky130_fd_sc_hd__inv_1 u1 ( .Y(n1), .A(A) );
  sky130_fd_sc_hd__inv_1 u2 ( .A(n1), .Y(Y) );
  assign Z = Y;
endmodule
"""


def test_kit_port_order_and_supplies():
    text = v2spice.convert(NETLIST, "top", ["A", "Y", "Z"], KIT)
    assert "xu1 A VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1" in text
    assert "xu2 n1 VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1" in text
    # two ports on one net get a buffer, never a short
    assert "xassignbuf_Z Y VSS VSS VDD VDD Z sky130_fd_sc_hd__buf_1" in text
    assert text.splitlines()[1] == ".subckt top A Y Z VDD VSS"


def test_unknown_cell_and_open_pin_fail():
    with pytest.raises(v2spice.NetlistError):
        v2spice.convert(NETLIST.replace("inv_1 u2", "inv_9 u2"), "top", ["A", "Y", "Z"], KIT)
    with pytest.raises(v2spice.NetlistError):
        v2spice.convert(NETLIST.replace(".A(n1), ", ""), "top", ["A", "Y", "Z"], KIT)
    with pytest.raises(v2spice.NetlistError):
        v2spice.convert(NETLIST, "top", ["A", "Y"], KIT)
    with pytest.raises(v2spice.NetlistError):
        v2spice.convert(NETLIST.replace("endmodule", ""), "top", ["A", "Y", "Z"], KIT)
