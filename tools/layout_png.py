#!/usr/bin/env python3
# ============================================================================
# layout_png.py    Layout picture, made into doc/piestack_core.png by make
# ============================================================================

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# IHP SG13G2 GDS layer, datatype and fill colour, drawn bottom to top
LAYERS = [
    ((31, 0),  0xb0b0b0),   # NWell
    ((1, 0),   0x40c040),   # Activ
    ((5, 0),   0xd08000),   # GatPoly
    ((8, 0),   0x3060ff),   # Metal1
    ((10, 0),  0xe03030),   # Metal2
    ((30, 0),  0x20b020),   # Metal3
    ((50, 0),  0xc040c0),   # Metal4
    ((67, 0),  0x20c0c0),   # Metal5
    ((36, 0),  0x806000),   # MIM
    ((126, 0), 0xe0c020),   # TopMetal1
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    arguments = parser.parse_args(argv)

    view = lay.LayoutView()
    try:
        view.load_layout(arguments.gds, True)
    except RuntimeError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    colours = dict(LAYERS)
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in colours
        if key in colours:
            properties.fill_color = colours[key]
            properties.frame_color = colours[key]
            properties.dither_pattern = 5
        view.set_layer_properties(layer, properties)
        layer.next()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
