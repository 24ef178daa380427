#!/usr/bin/env python3
"""A small picture of the drawn bootstrapped switch: $PYTHON_EXE layout/rv_bsw_png.py GDS PNG (KLayout's LayoutView,
in batch). Shown: NWell, nBuLay, Activ, GatPoly, Metal1 to Metal5, MIM, TopMetal1, with the port labels."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_png import save_png  # noqa: E402

SOURCE = ("make bsw-png: python3 layout/rv_bsw.py build/layout/rv_bsw.gds (gdstk; the kit's PCells from "
          "layout/kitcell.py), then $PYTHON_EXE layout/rv_bsw_png.py build/layout/rv_bsw.gds doc/rv_bsw.png")

LAYERS = [  # layer, datatype, colour, dither pattern
    (31, 0, 0xc8c8ff, 1), (32, 0, 0x8080c0, 2), (1, 0, 0x30b030, 1), (5, 0, 0xe03030, 0),
    (8, 0, 0x2080ff, 5), (10, 0, 0xe0a020, 9), (30, 0, 0x8040c0, 3), (50, 0, 0x20a0a0, 3), (67, 0, 0x909090, 0),
    (36, 0, 0xd04040, 5), (126, 0, 0xa06000, 5),
    (8, 25, 0x000000, 0), (10, 25, 0x000000, 0), (30, 25, 0x000000, 0),
]

TEXT = {"text-font": "0", "text-visible": "true", "default-text-size": "0.6", "apply-text-trans": "false"}

save_png(sys.argv[1], sys.argv[2], LAYERS, 880, 500, text=TEXT,
         source=SOURCE)
