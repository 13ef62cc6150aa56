#!/usr/bin/env python3
# ============================================================================
# gl_ctrl_spice.py    yosys JSON netlist to a kit-cell SPICE subcircuit
# ============================================================================
"""Write the synthesised controller as a SPICE subcircuit of sky130_fd_sc_hd cells.

Usage: gl_ctrl_spice.py NETLIST.json CELLS.spice OUT.spice

The kit's cells are not included: the simulation set-up supplies them.
"""

import json
import re
import sys
from pathlib import Path

TOP = "gl_ctrl"
PORTS = ["CLK", "RST_N", "EN", "C1", "C2", "C3",
         "ST0", "ST1", "ST2", "ST3", "CMP1", "CMP2", "CMP3", "VPWR", "VGND"]
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
FLOP = re.compile(r"sky130_fd_sc_hd__(df|edf|sdf|dl)")


def read_cells(path):
    """Port order and transistor count of every subcircuit in the kit's file."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "transistors": 0}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "XxMm" and any("fet" in w for w in words):
            cells[name]["transistors"] += 1
    return cells


def net_names(module):
    """One SPICE name for every bit: the port's, else a public name, else a number."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) != 1:
            raise SystemExit(f"port {port} is a bus; the subcircuit needs scalar ports")
        names[bits[0]] = port
    # Of a bit's public names the shortest wins (then the first in order), so
    # that a register keeps its own name where a wider alias shares its bit.
    for name, info in sorted(module["netnames"].items(),
                             key=lambda item: (item[1].get("hide_name", 0), len(item[0]), item[0])):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", name) + suffix
    return names


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    json_path, cells_path, out_path = argv

    design = json.loads(Path(json_path).read_text())
    module = design["modules"][TOP]
    cells = read_cells(cells_path)
    names = net_names(module)

    missing = [p for p in PORTS if p not in SUPPLIES and p not in module["ports"]]
    if missing:
        raise SystemExit(f"netlist lacks ports {missing}")

    lines = []
    flops = 0
    transistors = 0
    spare = 0
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise SystemExit(f"cell {kind} of {instance} is not in {cells_path}")
        nodes = []
        for pin in cells[kind]["ports"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                spare += 1
                nodes.append(f"open_{spare}")
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                raise SystemExit(f"{instance}.{pin} is tied to constant {bit}; map constants to cells")
            nodes.append(names.setdefault(bit, f"net_{bit}"))
        lines.append(f"Xcell{number} {' '.join(nodes)} {kind}")
        flops += bool(FLOP.match(kind))
        transistors += cells[kind]["transistors"]

    text = [
        "* gl_ctrl: written by synth/gl_ctrl_spice.py from the yosys netlist; do not edit",
        f"* {len(lines)} cells, {flops} flip-flops, {transistors} transistors",
    ]
    text.append(f".subckt {TOP} {' '.join(PORTS)}")
    text += lines
    text.append(f".ends {TOP}")
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(text) + "\n")
    print(f"gl_ctrl: {len(lines)} cells, {flops} flip-flops, {transistors} transistors -> {out_path}")


if __name__ == "__main__":
    main(sys.argv[1:])
