#!/usr/bin/env python3
"""A small picture of the drawn bootstrapped switch: $PYTHON_EXE layout/rv_bsw_png.py GDS PNG (KLayout's LayoutView,
in batch). Shown: NWell, nBuLay, Activ, GatPoly, Metal1 to Metal3, Metal5, MIM, TopMetal1, with the port labels."""
import sys

import klayout.lay as lay

LAYERS = [  # layer, datatype, colour, dither pattern
    (31, 0, 0xc8c8ff, 1), (32, 0, 0x8080c0, 2), (1, 0, 0x30b030, 1), (5, 0, 0xe03030, 0),
    (8, 0, 0x2080ff, 5), (10, 0, 0xe0a020, 9), (30, 0, 0x8040c0, 3), (67, 0, 0x909090, 0),
    (36, 0, 0xd04040, 5), (126, 0, 0xa06000, 5),
    (8, 25, 0x000000, 0), (10, 25, 0x000000, 0), (30, 25, 0x000000, 0),
]

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.clear_layers()
for layer, dt, colour, dither in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{dt}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("text-font", "0")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
view.set_config("apply-text-trans", "false")
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 880, 500)
print(f"wrote {sys.argv[2]}")
