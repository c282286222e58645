#!/usr/bin/env python3
# ============================================================================
# spread_table.py : per-sample table of the spread bench's mismatch run
# ============================================================================
"""Usage: spread_table.py DIR, where DIR holds one folder per sample
(NAME_sample_N/run.log) as signoff sim leaves them."""
import math
import os
import re
import sys

COLUMNS = ("untrimmed_pedestal", "untrimmed_gain", "baseline_mv", "vrst_mv",
           "held_1fc_mv", "held_5fc_mv", "ramp_mv_per_us")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SAMPLE = re.compile(r"_sample_([0-9]+)$")


def figures(path):
    values = {}
    with open(path) as log:
        for line in log:
            match = FIGURE.match(line.rstrip("\n"))
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def spread(values):
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, float("nan")
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = sys.argv[1]
    samples = []
    for name in os.listdir(folder) if os.path.isdir(folder) else []:
        match = SAMPLE.search(name)
        if match:
            samples.append((int(match.group(1)), os.path.join(folder, name, "run.log")))
    if not samples:
        sys.exit(f"spread_table.py: no sample folders in {folder}")

    # An empty forced conversion prints force_empty = 1 and no pedestal; any
    # other missing figure is a failed run.
    rows = []
    for number, path in sorted(samples):
        if not os.path.isfile(path):
            sys.exit(f"spread_table.py: no log {path}")
        values = figures(path)
        empty = values.get("force_empty")
        if empty is None:
            sys.exit(f"spread_table.py: no force_empty in {path}")
        needed = COLUMNS[1:] if empty > 0.5 else COLUMNS
        missing = [column for column in needed if column not in values]
        if missing:
            sys.exit(f"spread_table.py: {', '.join(missing)} missing in {path}")
        rows.append((number, values))

    print("sample " + " ".join(f"{column:>18s}" for column in COLUMNS))
    for number, values in rows:
        cells = [f"{values[c]:18.3f}" if c in values else f"{'empty':>18s}" for c in COLUMNS]
        print(f"{number:6d} " + " ".join(cells))
    for label, pick in (("mean", 0), ("sigma", 1)):
        cells = []
        for column in COLUMNS:
            present = [values[column] for _, values in rows if column in values]
            cells.append(f"{spread(present)[pick]:18.3f}")
        print(f"{label:>6s} " + " ".join(cells))

    # figures for the record, relative gain sigma in percent
    gain_mean, gain_sigma = spread([values["untrimmed_gain"] for _, values in rows])
    pedestals = [values["untrimmed_pedestal"] for _, values in rows if "untrimmed_pedestal" in values]
    print(f"samples = {len(rows)}")
    print(f"empty_forced = {len(rows) - len(pedestals)}")
    print(f"gain_mean = {gain_mean:.4f}")
    print(f"gain_sigma_pct = {gain_sigma / gain_mean * 100:.4f}")
    if len(pedestals) >= 2:
        pedestal_mean, pedestal_sigma = spread(pedestals)
        print(f"pedestal_mean = {pedestal_mean:.4f}")
        print(f"pedestal_sigma = {pedestal_sigma:.4f}")


if __name__ == "__main__":
    main()
