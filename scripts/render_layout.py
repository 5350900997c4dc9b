#!/usr/bin/env python3
"""Picture of the drawn cells of the preamplifier core, side by side, for the docs."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0
WIDTH_PX = 900


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()

    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"no layer properties at {layer_file}")

    # every GDS goes into one layout, placed left to right along the bottom edge
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    top = layout.create_cell("preamp_core")
    x = 0.0
    for path in args.gds:
        tops_before = {cell.cell_index() for cell in layout.top_cells()}
        layout.read(path, options)
        new_tops = [cell for cell in layout.top_cells() if cell.cell_index() not in tops_before and cell.name != top.name]
        named = [cell for cell in new_tops if cell.name == os.path.splitext(os.path.basename(path))[0]]
        if len(named) != 1:
            sys.exit(f"{path}: no top cell named after the file")
        cell = named[0]
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    # unused generator cells would only clutter the picture
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.delete()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.load_layer_props(layer_file)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(WIDTH_PX * box.height() / box.width()))
    view.save_image(args.png, WIDTH_PX, height)


if __name__ == "__main__":
    main()
