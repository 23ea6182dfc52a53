#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def plot(gds, cell_name, png):
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell_name):
        sys.exit(f"{gds}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    view.select_cell(cell.cell_index(), index)

    # the kit's colours where its layer properties load, else KLayout's own
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(colours):
        view.load_layer_props(colours)
        view.add_missing_layers()

    # outlines only: the kit's stipples make a PNG several times larger
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("no-stipple", "true"), ("text-color", "#000000"), ("text-lazy-rendering", "false")):
        view.set_config(key, value)
    view.max_hier()

    box = cell.dbbox().enlarged(0.02 * cell.dbbox().width())
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py GDS CELL PNG")
    plot(*sys.argv[1:])
