# Draws build/gds/column.gds as a small PNG for the datasheet.
# Run as: klayout -zz -r layout/plot.py -rd input=build/gds/column.gds -rd output=doc/plots/column_layout.png

import os
import sys

import pya

LAYERS = [  # layer, datatype, colour, shown in the picture
    (31, 0, 0xc8c8c8), (1, 0, 0x3cb43c), (5, 0, 0xd23c3c), (8, 0, 0x3c64dc),
    (10, 0, 0xdca03c), (30, 0, 0x8c3cdc), (50, 0, 0x3cb4b4), (36, 0, 0x505050),
]


def main():
    source = globals().get("input", "build/gds/column.gds")
    target = globals().get("output", "doc/plots/column_layout.png")
    if not os.path.exists(source):
        # KLayout ends a script's SystemExit quietly, so the status is set here
        sys.stderr.write("plot: %s does not exist; run make gds first\n" % source)
        os._exit(1)
    view = pya.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        node = pya.LayerPropertiesNode()
        node.source = "%d/%d@1" % (layer, datatype)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, 240, 1600)
    print("plot: %s" % target)


main()
