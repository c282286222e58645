#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py : extracted fingers as one multi-finger device
# ============================================================================
#   merge_fingers.py MAGIC_NETLIST OUT_NETLIST
#
# Magic merges parallel fingers into one instance with M=n. A multiplier
# shares one mismatch draw between copies of a single finger, so each such
# device is written as the schematic draws it instead: w and the junction
# areas and perimeters times n, with ng=n.
import re
import sys

SCALED = ("w", "ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def fail(text):
    print(f"merge_fingers: error: {text}", file=sys.stderr)
    sys.exit(1)


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        fail(f"cannot read the value {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def merged(line):
    fields = line.split()
    params = [f for f in fields if "=" in f]
    count = [p for p in params if p.lower().startswith("m=")]
    if not count:
        return line
    n = int(value(count[0].split("=")[1]))
    out = []
    for field in fields:
        if "=" not in field:
            out.append(field)
            continue
        key, text = field.split("=", 1)
        if key.lower() == "m":
            continue
        if key in SCALED:
            field = f"{key}={value(text) * n:.6g}"
        out.append(field)
    if "ng=" not in line and re.search(r"\bsg13_(hv|lv)_[np]mos\b", line):
        out.append(f"ng={n}")
    elif not re.search(r"\bsg13_(hv|lv)_[np]mos\b", line):
        fail(f"a multiplier on a device that is no transistor: {line.strip()}")
    return " ".join(out)


def main():
    if len(sys.argv) != 3:
        fail("usage: merge_fingers.py MAGIC_NETLIST OUT_NETLIST")
    try:
        text = open(sys.argv[1]).read()
    except OSError as error:
        fail(str(error))
    if ".subckt" not in text or ".ends" not in text:
        fail(f"{sys.argv[1]} holds no subcircuit")

    # continuation lines first, then one device a line
    text = re.sub(r"\n\+", " ", text)
    lines = [merged(line) if line[:1] in "Xx" else line for line in text.split("\n")]
    header = f"* written by scripts/merge_fingers.py from {sys.argv[1]}\n"
    with open(sys.argv[2], "w") as out:
        out.write(header + "\n".join(lines))


if __name__ == "__main__":
    main()
