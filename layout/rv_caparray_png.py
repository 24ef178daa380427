#!/usr/bin/env python3
"""A small picture of the drawn unit array: $PYTHON_EXE layout/rv_caparray_png.py GDS PNG (KLayout's LayoutView,
in batch). Shown: Metal2 leads, Metal4 shields, Metal5 plates, MIM, TopMetal1 and TopMetal2, with port labels."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_png import save_png  # noqa: E402

SOURCE = ("make caparray-png: python3 layout/rv_caparray.py build/layout/rv_caparray.gds (gdstk; the kit's PCells from "
          "layout/kitcell.py), then $PYTHON_EXE layout/rv_caparray_png.py build/layout/rv_caparray.gds doc/rv_caparray.png")

LAYERS = [  # layer, datatype, colour, dither pattern
    (10, 0, 0x2060ff, 0), (50, 0, 0x909090, 5), (67, 0, 0x40a040, 5), (36, 0, 0xd04040, 9),
    (126, 0, 0xe0a020, 3), (134, 0, 0x8040c0, 0), (10, 25, 0x000000, 0), (134, 25, 0x000000, 0),
    (67, 25, 0x000000, 0),
]

save_png(sys.argv[1], sys.argv[2], LAYERS, 640, 640, text={"text-font": "1"},
         source=SOURCE)
