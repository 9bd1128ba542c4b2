"""Writes a PNG of a GDS with the metal, MIM and device layers in fixed colours.

Usage: $PYTHON_EXE tools/layout_png.py LAYOUT.gds OUT.png [WIDTH]
"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype: colour (sky130)
COLOURS = {
    (64, 20): 0xb8d8b8,   # n-well
    (65, 20): 0x40a040,   # diffusion
    (66, 20): 0xe04040,   # poly
    (67, 20): 0x9090f0,   # local interconnect
    (68, 20): 0x3050e0,   # metal1
    (69, 20): 0xd040d0,   # metal2
    (70, 20): 0x30b0b0,   # metal3
    (71, 20): 0xf0a020,   # metal4
    (89, 44): 0x805020,   # MIM
}


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH]")
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        colour = COLOURS.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 1
        view.set_layer_properties(layers, properties)
        layers.next()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(sys.argv[2], width, height)


if __name__ == "__main__":
    main()
