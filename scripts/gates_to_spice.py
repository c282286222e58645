#!/usr/bin/env python3
# ============================================================================
# gates_to_spice.py : Yosys gate netlist to a kit-cell SPICE subcircuit
# ============================================================================
"""Write a Yosys netlist of sg13g2_stdcell cells as one SPICE subcircuit.

Yosys's own write_spice follows Liberty's pin order and adds no supplies,
while the kit's subcircuits put the output first. Pins are therefore
mapped by name into the order of the kit's .subckt lines.

usage: gates_to_spice.py GATES.v KIT_CELLS.spice OUT.spice
"""
import re
import sys


def spice_name(net):
    net = net.strip().lstrip("\\").strip()
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def kit_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    if not orders:
        raise SystemExit(f"no .subckt line in {path}")
    return orders


def read_netlist(path):
    text = open(path).read()
    header = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);", text, re.S)
    if not header:
        raise SystemExit(f"no module header in {path}")
    module = header.group(1)
    ports = [spice_name(p) for p in header.group(2).split(",") if p.strip()]
    if re.search(r"^\s*assign\b", text, re.M):
        raise SystemExit(f"{path} has assign statements, which this converter does not map")
    cells = []
    instance = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
    for match in instance.finditer(text):
        kind, name, body = match.groups()
        pins = dict((pin, spice_name(net)) for pin, net in
                    re.findall(r"\.(\w+)\(\s*(.*?)\s*\)\s*(?:,|$)", body, re.S))
        cells.append((kind, spice_name(name), pins))
    if not cells:
        raise SystemExit(f"no kit cell in {path}")
    return module, ports, cells


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    orders = kit_pin_orders(argv[2])
    module, ports, cells = read_netlist(argv[1])
    lines = [f"* {module} as sg13g2_stdcell cells, written by scripts/gates_to_spice.py",
             f".subckt {module} {' '.join(ports)} VDD VSS"]
    for kind, name, pins in cells:
        if kind not in orders:
            raise SystemExit(f"cell {kind} is not in {argv[2]}")
        nets = []
        for pin in orders[kind]:
            if pin in ("VDD", "VSS"):
                nets.append(pin)
            elif pin in pins:
                nets.append(pins[pin])
            else:
                raise SystemExit(f"{name}: pin {pin} of {kind} is not connected")
        lines.append(f"x{name} {' '.join(nets)} {kind}")
    lines.append(f".ends {module}")
    open(argv[3], "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
