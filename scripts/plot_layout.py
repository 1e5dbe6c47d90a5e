#!/usr/bin/env python3
"""Draw a GDS layout into a PNG with the kit's KLayout layer colours; runs headless."""
import os
import sys

import klayout.lay as lay

HIDDEN = {"areaid", "boundary", "text", "label", "pin", "res", "cut"}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py LAYOUT.gds WIDTH_PX OUT.png")
    gds, width, out = sys.argv[1], int(sys.argv[2]), sys.argv[3]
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
