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


COSIM_KIT = dict(KIT, **{"sky130_fd_sc_hd__dfrtp_4": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
                         "sky130_fd_sc_hd__clkbuf_8": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
                         "sky130_fd_sc_hd__buf_4": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]})
FLOP = """
module top(C, D, Q, R);
  input C; wire C; input D; wire D; output Q; wire Q; output R; wire R; wire ck;
  sky130_fd_sc_hd__clkbuf_8 cb ( .A(C), .X(ck) );
  sky130_fd_sc_hd__dfrtp_4 ff ( .CLK(ck), .D(D), .RESET_B(D), .Q(Q) );
  sky130_fd_sc_hd__inv_1 u3 ( .A(Q), .Y(R) );
endmodule
"""


def test_cosim_boundary_cells_and_bridges():
    text = v2spice.cosim(FLOP, "top", ["C", "D", "Q", "R"], COSIM_KIT, "build/x.vvp", ["C", "D"])
    lines = text.splitlines()
    assert lines[2] == ".subckt top C D Q R VDD VSS"
    assert 'sim_args=["$ROOT/build/x.vvp"]' in text and 'simulation="ivlng"' in text
    # the clock input is received by the cell that the netlist gives it; D feeds two pins: two buf_1 loads
    assert any(l.startswith("xrx_C_0 C VSS VSS VDD VDD C_rx sky130_fd_sc_hd__clkbuf_8") for l in lines)
    assert sum(l.startswith("xrx_D_") and "sky130_fd_sc_hd__buf_1" in l for l in lines) == 2
    # each output is driven by a buffer of its netlist driver's strength: dfrtp_4 -> buf_4, inv_1 -> buf_1
    assert any(l.startswith("xtx_Q Q_tx VSS VSS VDD VDD Q sky130_fd_sc_hd__buf_4") for l in lines)
    assert any(l.startswith("xtx_R R_tx VSS VSS VDD VDD R sky130_fd_sc_hd__buf_1") for l in lines)
    # inputs first, then outputs, in the port order given
    assert "alogic [C_d D_d] [Q_q R_q] top_logic" in text


def test_cosim_refuses_what_it_cannot_map():
    with pytest.raises(v2spice.NetlistError):   # an output that no cell drives
        v2spice.cosim(FLOP.replace(".Y(R)", ".Y(n9)"), "top", ["C", "D", "Q", "R"], COSIM_KIT, "x.vvp", ["C", "D"])
    with pytest.raises(v2spice.NetlistError):   # an input that is not a port
        v2spice.cosim(FLOP, "top", ["C", "D", "Q", "R"], COSIM_KIT, "x.vvp", ["C", "E"])
    with pytest.raises(v2spice.NetlistError):   # a driver whose buffer the kit lacks
        v2spice.cosim(FLOP, "top", ["C", "D", "Q", "R"], KIT, "x.vvp", ["C", "D"])
