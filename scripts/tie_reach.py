#!/usr/bin/env python3
# ============================================================================
# tie_reach.py : reach of the wells' ties over every part of the active area
# ============================================================================
#   $PYTHON_EXE scripts/tie_reach.py build/layout/csa.gds csa
#
# The kit's latch-up limits (LU.a, LU.b) say that no part of a transistor's
# active area may lie further than 20 um from a tie of its own well:
#   LU.a  P+ Activ inside NWell  to an N+ NWell tie
#   LU.b  N+ Activ outside NWell to a P+ substrate tie
# The kit's LU.b rule flags only an N+ shape that no grown tie touches at all,
# so a long device with ties at its two ends passes there while its middle
# lies further out. Here, for both wells, each tie grows by 20 um and every
# part of the active area left outside it is reported with its place and
# area. It exits 1 if any part is out of reach, and 2 for a missing layout,
# cell or layer.
import os
import sys

import klayout.db as db

REACH_UM = 20.0

# kit layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def fail(text):
    print(f"tie_reach: error: {text}", file=sys.stderr)
    sys.exit(2)


def main():
    if len(sys.argv) != 3:
        fail("usage: tie_reach.py LAYOUT.gds TOPCELL")
    gds, top = sys.argv[1:]
    if not os.path.isfile(gds):
        fail(f"no layout at {gds}")

    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    if cell is None:
        fail(f"no cell {top} in {gds}")

    def region(ld):
        index = layout.find_layer(*ld)
        if index is None:
            fail(f"no layer {ld[0]}/{ld[1]} in {gds}")
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    if activ.is_empty() or nwell.is_empty():
        fail("no active area or no NWell drawn")

    pactiv = activ & psd
    nactiv = activ - psd
    checks = [
        ("LU.a", "P+ Activ inside NWell", pactiv & nwell, "NWell tie", nactiv & nwell),
        ("LU.b", "N+ Activ outside NWell", nactiv - nwell, "substrate tie", pactiv - nwell),
    ]

    reach = int(round(REACH_UM / layout.dbu))
    misses = 0
    for rule, what, active, tie_name, tie in checks:
        # mode 2 cuts the grown corners at the reach, close to a circle
        far = (active - tie.sized(reach, reach, 2)).merged()
        key = rule.lower().replace(".", "_")
        print(f"# {rule}: {what}, {active.count()} shapes, {tie.count()} {tie_name}s, "
              f"reach {REACH_UM:.1f} um")
        print(f"{key}_far_parts = {far.count()}")
        print(f"{key}_far_um2 = {far.area() * layout.dbu ** 2:.4f}")
        for poly in far.each():
            box = poly.bbox().to_dtype(layout.dbu)
            print(f"# {rule} miss: {box.left:.2f} {box.bottom:.2f} to {box.right:.2f} {box.top:.2f} um")
        misses += far.count()
    if misses:
        print(f"tie_reach: FAIL, {misses} parts out of a tie's reach")
        sys.exit(1)
    print("tie_reach: PASS")


if __name__ == "__main__":
    main()
