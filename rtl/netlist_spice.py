#!/usr/bin/env python3
"""Write a transistor-level SPICE subcircuit of a Yosys-mapped sky130_fd_sc_hd netlist.

    netlist_spice.py JSON KIT_SPICE OUT_SPICE [--top guimon_ctrl]
"""

import argparse
import json
import re
import sys
from pathlib import Path

PORTS = (
    "clk rst_n range_hi cmp_c q1 q2 q3 q4 q5 q6 q7 smp smp_b "
    "sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 "
    "sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 "
    "cclk fclk fwin range_sw code0 code1 code2 code3 code4 code5 valid range_q"
).split()

# outputs to analog switches, each driven by a cell of drive strength 2 or more
ANALOG_DRIVES = ["smp", "smp_b", "cclk", "fclk", "fwin", "range_sw"] + \
    [f"sel_lo{k}" for k in range(8)] + [f"sel_hi{k}" for k in range(1, 9)]

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PREFIX = "sky130_fd_sc_hd__"
FORBIDDEN = re.compile(r"__(fill|tapvpwrvgnd|tap|decap|diode)")
FET = re.compile(r"sky130_fd_pr__\w*[np]fet_")


def fail(msg):
    sys.exit(f"netlist_spice: {msg}")


def read_kit(path):
    """Map cell name -> (port list, transistor count) from the kit's .subckt lines."""
    cells = {}
    name, ports, devices = None, None, 0
    lines = Path(path).read_text().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            # the port list may continue on '+' lines
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            name = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            devices = 0
        elif low.startswith(".ends"):
            if name is not None:
                cells[name] = (ports, devices)
            name = None
        elif name is not None and line[:1].lower() in ("x", "m") and FET.search(line):
            devices += 1
        i += 1
    if not cells:
        fail(f"no .subckt found in {path}")
    return cells


def spice_name(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def drive_strength(cell_type):
    m = re.search(r"_(\d+)$", cell_type)
    return int(m.group(1)) if m else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json")
    ap.add_argument("kit_spice")
    ap.add_argument("out")
    ap.add_argument("--top", default="guimon_ctrl")
    args = ap.parse_args()

    design = json.loads(Path(args.json).read_text())
    mod = design["modules"].get(args.top)
    if mod is None:
        fail(f"module {args.top} not in {args.json}")
    kit = read_kit(args.kit_spice)

    # ports: exactly the fixed list, one bit each
    ports = mod["ports"]
    if sorted(ports) != sorted(PORTS):
        fail(f"ports differ from the fixed list: extra {sorted(set(ports) - set(PORTS))}, "
             f"missing {sorted(set(PORTS) - set(ports))}")
    names = {}
    for p in PORTS:
        bits = ports[p]["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int):
            fail(f"port {p} is not one bit of a net")
        if bits[0] in names:
            fail(f"ports {names[bits[0]]} and {p} are one net: a buffer is missing")
        names[bits[0]] = p

    # other nets: a public name where Yosys has one, else n<bit>
    for net, info in sorted(mod["netnames"].items()):
        for k, b in enumerate(info["bits"]):
            if isinstance(b, int) and b not in names and not info.get("hide_name", 0):
                suffix = f"_{k}" if len(info["bits"]) > 1 else ""
                names[b] = spice_name(net) + suffix
    used = set(names.values())
    if len(used) != len(names):
        fail("two nets map to one SPICE name")

    def net_of(bit):
        if not isinstance(bit, int):
            fail(f"constant '{bit}' on a cell pin: run hilomap")
        if bit not in names:
            n = f"n{bit}"
            while n in used:
                n += "_"
            names[bit] = n
            used.add(n)
        return names[bit]

    lines, drivers, n_dev = [], {}, 0
    counts = {}
    for inst, cell in sorted(mod["cells"].items()):
        ctype = cell["type"].lstrip("\\")
        if not ctype.startswith(PREFIX):
            fail(f"cell {inst} is {ctype}, not a {PREFIX} cell")
        if FORBIDDEN.search(ctype):
            fail(f"cell {inst} is {ctype}: no fill, tap, decap or diode cells")
        if ctype not in kit:
            fail(f"cell {ctype} has no .subckt in {args.kit_spice}")
        kit_ports, devices = kit[ctype]
        conns = cell["connections"]
        dirs = cell.get("port_directions", {})
        pins = []
        for p in kit_ports:
            if p in POWER:
                pins.append(POWER[p])
            elif p in conns:
                bits = conns[p]
                if len(bits) != 1:
                    fail(f"{inst}.{p} is {len(bits)} bits wide")
                pins.append(net_of(bits[0]))
                if dirs.get(p) == "output":
                    drivers[bits[0]] = ctype
            else:
                # an unused output (conb_1's LO, say) gets a net of its own
                if dirs.get(p) == "input":
                    fail(f"input pin {inst}.{p} of {ctype} is unconnected")
                n = f"nc_{spice_name(inst)}_{p}"
                used.add(n)
                pins.append(n)
        extra = set(conns) - set(kit_ports)
        if extra:
            fail(f"{inst} ({ctype}) connects pins that the kit's cell lacks: {sorted(extra)}")
        lines.append(f"X{spice_name(inst)} {' '.join(pins)} {ctype}")
        n_dev += devices
        counts[ctype] = counts.get(ctype, 0) + 1

    for p in ANALOG_DRIVES:
        bit = ports[p]["bits"][0]
        ctype = drivers.get(bit)
        if ctype is None:
            fail(f"output {p} has no driving cell")
        if drive_strength(ctype) < 2:
            fail(f"output {p} is driven by {ctype}: an analog switch needs drive 2 or more")

    n_cells = len(lines)
    head = [
        f"* {args.top}: generated file, do not edit.",
        f"* Written by rtl/netlist_spice.py from Yosys's netlist {Path(args.json).name}",
        f"* (rtl/synth.tcl, from rtl/guimon_ctrl.sv); instantiates sky130_fd_sc_hd cells,",
        f"* whose definitions the simulator takes from the kit.",
        f"* cells: {n_cells}, transistors: {n_dev}",
        "",
        f".subckt {args.top} {' '.join(PORTS)} vdd vss",
    ]
    text = "\n".join(head + lines + [f".ends {args.top}", ""])
    Path(args.out).write_text(text)
    print(f"cells = {n_cells}")
    print(f"transistors = {n_dev}")
    for ctype in sorted(counts):
        print(f"# {counts[ctype]:3d} {ctype}")


if __name__ == "__main__":
    main()
