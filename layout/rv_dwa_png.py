#!/usr/bin/env python3
"""A small picture of rv_dwa's routed layout from the OpenROAD flow: $PYTHON_EXE layout/rv_dwa_png.py GDS PNG
(KLayout's LayoutView, in batch). Shown: Activ, GatPoly, Metal1 to Metal5."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_png import save_png  # noqa: E402

SOURCE = ("make flow-png: make flow (flow/run_flow.sh, OpenROAD-flow-scripts on ihp-sg13g2) writes "
          "build/flow/results/ihp-sg13g2/rv_dwa/base/6_final.gds, then $PYTHON_EXE layout/rv_dwa_png.py that GDS "
          "doc/rv_dwa_layout.png")

LAYERS = [  # layer, datatype, colour, dither pattern
    (1, 0, 0x30b030, 1), (5, 0, 0xe03030, 0),
    (8, 0, 0x2080ff, 5), (10, 0, 0xe0a020, 9), (30, 0, 0x8040c0, 3), (50, 0, 0x20a0a0, 3), (67, 0, 0x909090, 2),
]

if len(sys.argv) != 3:
    raise SystemExit("usage: rv_dwa_png.py GDS PNG")
if not os.path.isfile(sys.argv[1]):
    raise SystemExit(f"rv_dwa_png.py: no GDS {sys.argv[1]} (run make flow first)")
save_png(sys.argv[1], sys.argv[2], LAYERS, 600, 600, source=SOURCE)
