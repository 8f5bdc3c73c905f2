"""Render drawn cells from their GDS to one PNG, side by side."""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: render.py OUT.png CELL.gds [CELL.gds ...]")
    output, sources = argv[1], argv[2:]
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # place the cells in a row, the last one on the right
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for source in sources:
        part = db.Layout()
        part.read(source)
        cell = part.top_cell()
        box = cell.dbbox()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 2.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "core.gds")
        layout.write(path)
        view.load_layout(path, True)
        view.load_layer_props(layers)
        view.max_hier()
        view.zoom_fit()
        box = top.dbbox()
        height = max(300, int(round(900 * box.height() / box.width())) + 100)
        view.save_image(output, 1000, height)


if __name__ == "__main__":
    main(sys.argv)
