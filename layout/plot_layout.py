#!/usr/bin/env python3
# =============================================================================
# plot_layout.py  PNG picture of a drawn cell, from its GDS
# =============================================================================
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

# Layers shown, bottom to top
SHOWN = ["64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "68/20", "69/20", "70/20", "71/20"]


def main(gds, png, width=900):
    layout = kdb.Layout()
    layout.read(gds)
    view = klay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
