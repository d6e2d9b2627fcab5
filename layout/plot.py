#!/usr/bin/env python3
"""Core layout plot"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py OUT.png CELL.gds [CELL.gds ...]")
    out, sources = sys.argv[1], sys.argv[2:]
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # place the cells side by side in one view
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0
    for source in sources:
        print("plot: reading %s" % source)
        part = db.Layout()
        part.read(source)
        cell = part.top_cell()
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.bbox()
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(10 / layout.dbu)

    # draw every layer of the kit's table, without labels
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("core")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1200, 800)
    print("plot: wrote %s" % out)


if __name__ == "__main__":
    main()
