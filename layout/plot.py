#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot.py  PNG of a drawn cell for the datasheet
# ----------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/plot.py GDS PNG [WIDTH]

import os
import sys

import klayout.lay as lay

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# drawn layers shown, from the bottom
SHOWN = {
    (31, 0), (1, 0), (14, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0),
    (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (125, 0), (126, 0), (128, 0),
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    view.max_hier()

    # hide markers, pins and text layers
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height}")


if __name__ == "__main__":
    main()
