#!/usr/bin/env python3
# ============================================================================
# gate_split.py : one-device split of the untrimmed gain and pedestal
# ============================================================================
# Takes one deck of the spread bench as signoff wrote it, runs it without
# mismatch (the kit's typical libraries in place of the mismatch ones), then
# once for each listed device with a 1 mV source in series with its gate,
# and prints each device's move of the gain and pedestal, scaled by its
# threshold sigma from the kit's matching (A_VT over the square root of the
# gate area). A device's share of the sigma is that scaled move.
#
#   gate_split.py RUN_FOLDER OUT_FOLDER JOBS CELL:DEVICE[:COUNT] ...
#
# COUNT says how many equal devices in parallel the listed one stands for;
# their shares add in quadrature.
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

A_VT_MV_UM = {"sg13_hv_pmos": 4.5, "sg13_hv_nmos": 7.0}   # kit matching
STEP_MV = 1.0
LIBS = {"mos_tt_mismatch": "mos_tt", "res_typ_mismatch": "res_typ",
        "cap_typ_mismatch": "cap_typ", "hbt_typ_mismatch": "hbt_typ"}
FIGURES = ("untrimmed_gain", "untrimmed_pedestal")


def fail(text):
    print(f"gate_split: error: {text}", file=sys.stderr)
    sys.exit(1)


def nominal_deck(deck):
    text = deck
    for old, new in LIBS.items():
        text = re.sub(rf"\b{old}\b", new, text)
    if re.search(r"^\.lib\s.*_mismatch\b", text, re.M):
        fail("a mismatch library is left in the deck")
    return text


def step_cells(cells, cell, device):
    """Puts a 1 mV source in series with DEVICE's gate inside subckt CELL."""
    out, inside, done, geometry = [], False, False, None
    for line in cells.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = words[1] == cell
        elif words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0].upper() == f"X{device}".upper():
            gate = words[2]
            words[2] = f"{gate}_step"
            out.append(" ".join(words))
            out.append(f"vstep_{device} {gate}_step {gate} {STEP_MV}m")
            model = words[5]
            w = float(re.search(r"\bw=([\d.e-]+)u", line).group(1))
            l = float(re.search(r"\bl=([\d.e-]+)u", line).group(1))
            geometry = (model, w * l)
            done = True
            continue
        out.append(line)
    if not done:
        fail(f"no device {device} in subckt {cell}")
    return "\n".join(out) + "\n", geometry


def run(folder):
    log = folder / "run.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                       stderr=subprocess.STDOUT, check=False,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())))
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        fail(f"{folder}: no {', '.join(missing)} in run.log")
    return figures


def main():
    if len(sys.argv) < 5:
        fail("usage: gate_split.py RUN_FOLDER OUT_FOLDER JOBS CELL:DEVICE[:COUNT] ...")
    source, out, jobs = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), int(sys.argv[3])
    deck = nominal_deck((source / "run.sp").read_text())
    cells = (source / "cells.spice").read_text()
    init = source.parent.parent.parent / "spice" / ".spiceinit"   # signoff's, with the kit's models
    if not init.exists():
        fail(f"no {init}")
    spiceinit = init.read_text()
    if "num_threads=1" not in spiceinit:
        fail(f"{init} does not hold ngspice to one thread")
    cases = {"nominal": (cells, None, 1)}
    for item in sys.argv[4:]:
        parts = item.split(":")
        count = int(parts[2]) if len(parts) > 2 else 1
        stepped, geometry = step_cells(cells, parts[0], parts[1])
        cases[f"{parts[0]}.{parts[1]}"] = (stepped, geometry, count)
    if out.exists():
        shutil.rmtree(out)
    folders = {}
    for name, (text, _, _) in cases.items():
        folder = out / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text(text)
        (folder / ".spiceinit").write_text(spiceinit)
        folders[name] = folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(folders, pool.map(run, folders.values())))
    base = results["nominal"]
    print(f"nominal: gain {base['untrimmed_gain']:.4f} codes/fC, "
          f"pedestal {base['untrimmed_pedestal']:.3f} codes")
    print("| Device | Units | Gate area (um2) | Sigma VT (mV) | Gain per mV (%) "
          "| Pedestal per mV (codes) | Gain sigma (%) | Pedestal sigma (codes) |")
    print("|---|---|---|---|---|---|---|---|")
    for name, (_, geometry, count) in cases.items():
        if geometry is None:
            continue
        model, area = geometry
        sigma = A_VT_MV_UM[model] / area ** 0.5
        gain = (results[name]["untrimmed_gain"] / base["untrimmed_gain"] - 1) * 100 / STEP_MV
        pedestal = (results[name]["untrimmed_pedestal"] - base["untrimmed_pedestal"]) / STEP_MV
        root = count ** 0.5
        print(f"| {name} | {count} | {area:.1f} | {sigma:.3f} | {gain:+.4f} | {pedestal:+.4f} "
              f"| {abs(gain) * sigma * root:.3f} | {abs(pedestal) * sigma * root:.3f} |")


if __name__ == "__main__":
    main()
