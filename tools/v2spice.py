#!/usr/bin/env python3
"""Write a synthesised structural Verilog netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

    python3 tools/v2spice.py NETLIST.v --top meisense_ctrl --ports "CLK EN ..." -o OUT.spice
    python3 tools/v2spice.py NETLIST.v --top meisense_ctrl --ports "CLK EN ..." -o OUT.spice \
        --cosim build/ctrl/meisense_ctrl.vvp

With --cosim it writes instead a subcircuit of the same ports in which the logic runs in ngspice's d_cosim
(Icarus, the compiled netlist VVP) and only the cells at the analog boundary are transistors: each output port is
driven by a kit buffer of the drive of the cell that drives it in the netlist (dfrtp_4 -> buf_4), fed through a
dac_bridge; each input port loads the kit cell that it feeds in the netlist where that is a buffer or inverter
(the clock buffer), else a kit buf_1 for each cell pin it feeds, and the first of those cells' output reaches the
logic through an adc_bridge. The logic inside draws no supply current (only the boundary cells do).

Each cell instance becomes an X line whose nodes follow the port order of the kit cell's .subckt line in
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (A VGND VNB VPB VPWR Y, not Liberty's),
with VGND and VNB on VSS, VPB and VPWR on VDD. An `assign` of one net to another merges them; an assign that
would join two ports inserts a kit buffer. Anything it can't read is an error, never skipped.
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
# Outputs that a synthesised netlist may leave open (the tie cell drives only the level it is used for).
OPTIONAL_OUTPUTS = {"sky130_fd_sc_hd__conb_1": ("HI", "LO")}
SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}


class NetlistError(Exception):
    pass


def kit_ports(path=KIT):
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", Path(path).read_text()):
        ports[match[1]] = match[2].split()
    if not ports:
        raise NetlistError(f"{path}: no .subckt lines")
    return ports


def parse(text, top):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetlistError(f"no module {top}")
    body = module[2]
    ports = [p.strip() for p in module[1].split(",") if p.strip()]
    assigns, instances = [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        if re.match(r"(input|output|inout|wire)\b", statement):
            if "[" in statement:
                raise NetlistError(f"bus declaration left after splitnets: {statement}")
            continue
        if statement.startswith("assign "):
            match = re.fullmatch(r"assign (\S+) = (\S+)", statement)
            if not match:
                raise NetlistError(f"unreadable assign: {statement}")
            assigns.append((match[1], match[2]))
            continue
        match = re.fullmatch(r"(\w+) (\S+) \((.*)\)", statement)
        if not match:
            raise NetlistError(f"unreadable statement: {statement[:80]}")
        pins = dict(re.findall(r"\.(\w+)\(\s*([^()\s]*)\s*\)", match[3]))
        if len(pins) != match[3].count("."):
            raise NetlistError(f"unreadable pin list of {match[2]}")
        instances.append((match[1], match[2].lstrip("\\"), pins))
    return ports, assigns, instances


def convert(text, top, order, kit):
    ports, assigns, instances = parse(text, top)
    if sorted(order) != sorted(ports):
        raise NetlistError(f"--ports {order} do not match the module's ports {ports}")
    alias = {}

    def find(net):
        while net in alias:
            net = alias[net]
        return net

    extra = []
    for left, right in assigns:
        if re.fullmatch(r"1'b[01]", right):
            raise NetlistError(f"constant assign {left} = {right}: run hilomap")
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            extra.append(("sky130_fd_sc_hd__buf_1", f"assignbuf_{left}", {"A": b, "X": a}))
        elif a in ports:
            alias[b] = a
        else:
            alias[a] = b
    lines = [f"* {top}: sky130_fd_sc_hd netlist written by tools/v2spice.py from the Yosys netlist (generated; do not edit)",
             f".subckt {top} {' '.join(order)} VDD VSS"]
    for cell, name, pins in instances + extra:
        if cell not in kit:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        nodes = []
        for port in kit[cell]:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif port in pins:
                net = find(pins[port]) if pins[port] else f"nc_{name}_{port}"
                if re.fullmatch(r"1'b[01]", net):
                    raise NetlistError(f"constant on {name}.{port}: run hilomap")
                nodes.append(re.sub(r"[^\w]", "_", net))
            elif port in OPTIONAL_OUTPUTS.get(cell, ()):
                nodes.append(f"nc_{re.sub(r'[^0-9A-Za-z_]', '_', name)}_{port}")
            else:
                raise NetlistError(f"{name} ({cell}) leaves pin {port} unconnected")
        label = re.sub(r"[^\w]", "_", name)
        lines.append(f"x{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "HI", "LO"}
RECEIVERS = re.compile(r"sky130_fd_sc_hd__(clk)?(buf|inv)_\d+$")
DRIVES = (1, 2, 4, 6, 8, 12, 16)


def cosim(text, top, order, kit, vvp, inputs):
    """The d_cosim form of the netlist: the same ports, logic in Icarus, kit cells as transistors at the boundary."""
    ports, assigns, instances = parse(text, top)
    if sorted(order) != sorted(ports):
        raise NetlistError(f"--ports {order} do not match the module's ports {ports}")
    if not set(inputs) <= set(ports):
        raise NetlistError(f"inputs {inputs} are not all ports of {top}")
    alias = {}
    for left, right in assigns:
        alias[left] = right
    outputs = [port for port in order if port not in inputs]

    def find(net):
        while net in alias:
            net = alias[net]
        return net

    lines = [f"* {top} in d_cosim: written by tools/v2spice.py --cosim from the Yosys netlist (generated; do not edit)",
             f"* The logic runs in Icarus ({Path(vvp).name}); only the boundary cells below are transistors.",
             f".subckt {top} {' '.join(order)} VDD VSS",
             f'.model {top}_logic d_cosim simulation="ivlng" sim_args=["$ROOT/{vvp}"]',
             ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11",
             ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=2e-10 t_fall=2e-10"]
    for port in inputs:
        loads = [(cell, name, pin) for cell, name, pins in instances for pin, net in pins.items()
                 if pin not in OUTPUT_PINS and net and find(net) == find(port)]
        if not loads:
            raise NetlistError(f"input {port} feeds no cell")
        if len(loads) == 1 and RECEIVERS.match(loads[0][0]):
            cells = [loads[0][0]]
        else:
            cells = ["sky130_fd_sc_hd__buf_1"] * len(loads)
        for k, cell in enumerate(cells):
            if cell not in kit:
                raise NetlistError(f"cell {cell} is not in the kit's SPICE")
            out = f"{port}_rx" if k == 0 else f"nc_{port}_rx{k}"
            nodes = [port if p in ("A", "A_N") else SUPPLY.get(p, out) for p in kit[cell]]
            lines.append(f"xrx_{port}_{k} {' '.join(nodes)} {cell}  ; receives {port} as {loads[min(k, len(loads) - 1)][1]}.{loads[min(k, len(loads) - 1)][2]} does")
    for port in outputs:
        drivers = [(cell, name) for cell, name, pins in instances for pin, net in pins.items()
                   if pin in OUTPUT_PINS and net and find(net) == find(port)]
        if len(drivers) != 1:
            raise NetlistError(f"output {port} has {len(drivers)} drivers in the netlist")
        cell, name = drivers[0]
        match = re.search(r"_(\d+)$", cell)
        drive = min((d for d in DRIVES if d >= int(match[1])), default=16) if match else 1
        buf = f"sky130_fd_sc_hd__buf_{drive}"
        if buf not in kit:
            raise NetlistError(f"cell {buf} is not in the kit's SPICE")
        nodes = [f"{port}_tx" if p == "A" else port if p == "X" else SUPPLY[p] for p in kit[buf]]
        lines.append(f"xtx_{port} {' '.join(nodes)} {buf}  ; drives {port} as {name} ({cell}) does")
    lines.append(f"abridge_in [{' '.join(f'{p}_rx' for p in inputs)}] [{' '.join(f'{p}_d' for p in inputs)}] to_logic")
    lines.append(f"alogic [{' '.join(f'{p}_d' for p in inputs)}] [{' '.join(f'{p}_q' for p in outputs)}] {top}_logic")
    lines.append(f"abridge_out [{' '.join(f'{p}_q' for p in outputs)}] [{' '.join(f'{p}_tx' for p in outputs)}] from_logic")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="the subcircuit's port order, VDD VSS added at the end")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--cosim", metavar="VVP", help="write the d_cosim form, running this compiled netlist")
    parser.add_argument("--inputs", default="", help="with --cosim: the input ports, in the order of the VVP's top module")
    args = parser.parse_args(argv)
    try:
        if args.cosim:
            text = cosim(Path(args.netlist).read_text(), args.top, args.ports.split(), kit_ports(), args.cosim,
                         args.inputs.split())
        else:
            text = convert(Path(args.netlist).read_text(), args.top, args.ports.split(), kit_ports())
    except (NetlistError, OSError) as error:
        print(f"v2spice: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
