#!/usr/bin/env python3
"""A small picture of the drawn unit array: $PYTHON_EXE layout/rv_caparray_png.py GDS PNG (KLayout's LayoutView,
in batch). Shown: Metal2 leads, Metal4 shields, Metal5 plates, MIM, TopMetal1 and TopMetal2, with port labels."""
import sys

import klayout.lay as lay

LAYERS = [  # layer, datatype, colour, dither pattern
    (10, 0, 0x2060ff, 0), (50, 0, 0x909090, 5), (67, 0, 0x40a040, 5), (36, 0, 0xd04040, 9),
    (126, 0, 0xe0a020, 3), (134, 0, 0x8040c0, 0), (10, 25, 0x000000, 0), (134, 25, 0x000000, 0),
    (67, 25, 0x000000, 0),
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
view.set_config("text-font", "1")
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 640, 640)
print(f"wrote {sys.argv[2]}")
