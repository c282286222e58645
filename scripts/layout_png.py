#!/usr/bin/env python3
# ============================================================================
# layout_png.py : picture of the drawn CSA core for the datasheet
# ============================================================================
#   $PYTHON_EXE scripts/layout_png.py build/layout/csa.gds doc/csa_layout.png
#
# Draws every level of the hierarchy with the kit's layer colours. Fill and
# text layers stay off, so that the devices and wires can be told apart.
import os
import sys

import klayout.lay as lay

WIDTH = 1600


def fail(text):
    print(f"layout_png: error: {text}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 3:
        fail("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        fail(f"no layout at {gds}")
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(props):
        fail(f"no layer properties at {props}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(100, int(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)
    if not os.path.isfile(png):
        fail(f"KLayout wrote no {png}")
    print(f"{png}: {WIDTH} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
