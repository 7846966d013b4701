# ------------------------------------------------------------------------------
# gates.py: the controller's gate-level netlist as a SPICE subcircuit
# ------------------------------------------------------------------------------
# Reads the structural Verilog that yosys writes (rtl/synth.tcl) and writes a
# subcircuit of the kit's standard cells, each instance in the pin order of the
# cell's own .subckt line in the kit's SPICE library: VGND and VNB to VSS, VPWR
# and VPB to VDD. Prints the counts of cells, flops, clock gates and transistors.
#
#   python -m epiq.gates NETLIST.v OUT.spice [--library CELLS.spice]
import argparse
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBRARY = KIT / "spice" / "sky130_fd_sc_hd.spice"
TOP = "epiq_ctrl"
PORTS = ["VDD", "VSS", "CLK", "RDY", "AREG", "EN", "GM1", "GM0", "DHI", "DLO", "DET"] + [f"KT{j}" for j in range(13)]
SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
TIE = "sky130_fd_sc_hd__conb_1"
FLOP = re.compile(r"__(df|edf|sdf)")
CLOCK_GATE = re.compile(r"__(dl|sdl)clkp")

IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)(?:\s*\[\d+\])?"
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|[\w$]+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(" + IDENT + r"|\d+'[bh][01]|)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(" + IDENT + r")\s*=\s*(" + IDENT + r"|\d+'[bh][01])\s*;", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg"}


class NetlistError(RuntimeError):
    """The netlist holds something this reader does not map."""


def cell_pins(library):
    """Pins and transistor count of every subcircuit in the kit's SPICE file."""
    cells, name = {}, None
    lines = Path(library).read_text().splitlines()
    joined = []
    for line in lines:  # continuation lines join their card
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"pins": [w for w in words[2:] if "=" not in w], "devices": 0}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].upper() in "XM":
            cells[name]["devices"] += 1
    return cells


def net_name(name):
    """A SPICE node from a Verilog net: KT[3] -> KT3 for ports, others made plain."""
    name = name.strip().lstrip("\\").replace(" ", "")
    port = re.fullmatch(r"KT\[(\d+)\]", name)
    if port:
        return f"KT{port.group(1)}"
    return re.sub(r"[^\w]", "_", name)


def read_netlist(text):
    """Instances (type, name, {pin: net}) and assigns of the top module."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    body = re.search(r"\bmodule\s+" + TOP + r"\b.*?;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise NetlistError(f"no module {TOP}")
    body = body.group(1)
    assigns = [(net_name(a), b) for a, b in ASSIGN.findall(body)]
    instances = []
    for kind, name, ports in INSTANCE.findall(body):
        if kind in KEYWORDS:
            continue
        connections = CONNECTION.findall(ports)
        if not connections:
            raise NetlistError(f"instance {name} of {kind}: no named connections")
        instances.append((kind, net_name(name), {pin: net for pin, net in connections}))
    return instances, assigns


def to_spice(text, cells, source="netlist"):
    """The subcircuit text and the counts."""
    instances, assigns = read_netlist(text)
    alias = {}

    def node(net):
        if net == "":
            return None
        if re.fullmatch(r"\d+'[bh]([01])", net):
            return "TIE_" + ("HI" if net[-1] == "1" else "LO")
        name = net_name(net)
        while name in alias:
            name = alias[name]
        return name

    for left, right in assigns:  # an assign only renames a net, to the port if one
        right = node(right)
        if right.startswith("TIE_") or right in PORTS:
            raise NetlistError(f"{left} is {right}: an assign between ports or to a constant is not mapped")
        if left in PORTS:
            alias[right] = left
        else:
            alias[left] = right
    lines, counts, ties = [], {"cells": 0, "flops": 0, "clock_gates": 0, "transistors": 0}, False
    for kind, name, ports in instances:
        if kind not in cells:
            raise NetlistError(f"{kind} is not a cell of the kit's library")
        pins = cells[kind]["pins"]
        unknown = set(ports) - set(pins)
        if unknown:
            raise NetlistError(f"{name}: {kind} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in ports and node(ports[pin]):
                nodes.append(node(ports[pin]))
                ties |= nodes[-1].startswith("TIE_")
            else:  # an unused output of the cell
                nodes.append(f"{name}_{pin}_open")
        lines.append(f"X{name} {' '.join(nodes)} {kind}")
        counts["cells"] += 1
        counts["flops"] += bool(FLOP.search(kind))
        counts["clock_gates"] += bool(CLOCK_GATE.search(kind))
        counts["transistors"] += cells[kind]["devices"]
    if ties:
        pins = [SUPPLY.get(p, {"HI": "TIE_HI", "LO": "TIE_LO"}.get(p)) for p in cells[TIE]["pins"]]
        lines.append(f"Xtie {' '.join(pins)} {TIE}")
        counts["cells"] += 1
        counts["transistors"] += cells[TIE]["devices"]
    header = [
        f"* {TOP}: generated by epiq/gates.py from {source} (yosys, rtl/synth.tcl); do not edit",
        f"* cells {counts['cells']}, flops {counts['flops']}, clock gates {counts['clock_gates']}, "
        f"transistors {counts['transistors']}",
        f".subckt {TOP} {' '.join(PORTS)}",
    ]
    return "\n".join(header + lines + [f".ends {TOP}", ""]), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0] if __doc__ else None)
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--library", default=str(LIBRARY))
    args = parser.parse_args(argv)
    try:
        spice, counts = to_spice(Path(args.netlist).read_text(), cell_pins(args.library), Path(args.netlist).name)
    except (NetlistError, OSError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(spice)
    for key, value in counts.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
