#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py   Small PNG of a drawn cell, from its GDS
# ----------------------------------------------------------------------------
#
#   $PYTHON_EXE tools/layout_png.py CELL.gds OUT.png [WIDTH]
#
# Draws the cell with the kit's KLayout layer colours and prints its size
# and area. Run by `make layout-png`, which writes doc/img/.

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    bbox = layout.top_cell().dbbox()
    height = max(200, int(width * bbox.height() / bbox.width()))
    view.save_image(png, width, height)
    print("%s: %.1f x %.1f um, %.0f um2" % (layout.top_cell().name, bbox.width(),
                                            bbox.height(), bbox.width() * bbox.height()))


if __name__ == "__main__":
    main()
