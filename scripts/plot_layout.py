#!/usr/bin/env python3
"""Draw one or more GDS layouts, side by side, into a PNG with the kit's KLayout layer colours; runs headless."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

HIDDEN = {"areaid", "boundary", "text", "label", "pin", "res", "cut"}
GAP_UM = 10.0


def side_by_side(paths, out):
    """One GDS whose top cell holds every layout's top cell in a row, bottoms aligned."""
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("leaves")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = merged.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    merged.write(out)


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: plot_layout.py WIDTH_PX OUT.png LAYOUT.gds [LAYOUT.gds ...]")
    width, out, layouts = int(sys.argv[1]), sys.argv[2], sys.argv[3:]
    gds = layouts[0]
    if len(layouts) > 1:
        gds = os.path.join(tempfile.mkdtemp(), "leaves.gds")
        side_by_side(layouts, gds)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # implants and markers hide the wiring at this scale
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        name = node.name.lower()
        if any(word in name for word in HIDDEN) or "implant" in name or "sdm" in name:
            node.visible = False
        layer.next()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(out, width, height)


if __name__ == "__main__":
    main()
