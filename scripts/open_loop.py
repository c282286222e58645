#!/usr/bin/env python3
# ============================================================================
# open_loop.py : copy of a cell with one device terminal on a new pin
# ============================================================================
"""Write a copy of a netlisted cell whose loop is opened at one device pin.

A loop that closes inside a cell has no node that a bench can break. The
copy is the cell's own netlist, renamed CELL_open, with terminal TERMINAL
(counted from 1) of instance DEVICE moved onto an extra pin, fb, so a Tian
probe can sit between the original net and fb. Where that net is not a
port, it becomes one after fb. The copy is rebuilt from the netlist on
every build, so it never goes stale.

usage: open_loop.py NETLIST CELL DEVICE TERMINAL OUT
"""
import sys


def main(argv):
    if len(argv) != 6:
        raise SystemExit(__doc__)
    netlist, cell, device, terminal, out = argv[1:]
    terminal = int(terminal)
    lines = open(netlist).read().splitlines()
    copy, inside, opened, ports = [], False, None, None
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
            ports = fields[2:]
            copy.append(None)
            continue
        if not inside:
            continue
        if fields[:1] == [".ends"]:
            copy.append(f".ends {cell}_open")
            break
        if fields and fields[0].lower() == device.lower():
            opened = fields[terminal]
            fields[terminal] = "fb"
            line = " ".join(fields)
        copy.append(line)
    else:
        raise SystemExit(f"no complete .subckt {cell} in {netlist}")
    if opened is None:
        raise SystemExit(f"no instance {device} in {cell}")
    extra = ["fb"] if opened in ports else ["fb", opened]
    copy[0] = " ".join([".subckt", cell + "_open"] + ports + extra)
    header = f"* {cell} opened at terminal {terminal} of {device} (net {opened}), written by scripts/open_loop.py"
    open(out, "w").write("\n".join([header] + copy) + "\n")


if __name__ == "__main__":
    main(sys.argv)
