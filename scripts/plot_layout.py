#!/usr/bin/env python3
"""Draws a PNG of a GDS cell with the kit's layer colours, for the README and the datasheet."""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds CELL OUTPUT.png")
    gds, cell, output = argv[1:]
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds} holds no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 900, 700)


if __name__ == "__main__":
    main(sys.argv)
