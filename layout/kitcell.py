#!/usr/bin/env python3
"""The kit's PCells for the gdstk layout scripts, one at a time.

The scripts (run by a Python with gdstk) call kitcell(name, params): it runs this file under $PYTHON_EXE (the Python
with KLayout's module and the kit's PCell library SG13_dev), which makes that one PCell, flattened, and writes it to
build/layout/kitcells/; the GDS is read back as a gdstk cell for the script to place.

    $PYTHON_EXE layout/kitcell.py NAME PARAMS_JSON OUT.gds   (the PCell step alone)
"""
import hashlib
import json
import os
import subprocess
import sys

DIR = os.path.join("build", "layout", "kitcells")
_cells = {}


def kitcell(name, params):
    """One kit PCell (SG13_dev NAME with PARAMS) as a gdstk cell, named NAME_<hash of params>."""
    import gdstk

    key = json.dumps(params, sort_keys=True)
    tag = f"{name}_{hashlib.sha1(key.encode()).hexdigest()[:8]}"
    if tag not in _cells:
        os.makedirs(DIR, exist_ok=True)
        path = os.path.join(DIR, tag + ".gds")
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), os.path.abspath(__file__), name, key, path],
                       check=True, stdout=subprocess.DEVNULL)
        cell = gdstk.read_gds(path).top_level()[0]
        cell.name = tag
        _cells[tag] = cell
    return _cells[tag]


def write_flat(top, path):
    """Flatten the drawn cell, write it alone to PATH and print its size."""
    import gdstk

    top.flatten()
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(top)
    out.write_gds(path)
    (x1, y1), (x2, y2) = top.bounding_box()
    print(f"wrote {path}: {x2 - x1:.2f} x {y2 - y1:.2f} um = {(x2 - x1) * (y2 - y1):.1f} um2")


def _make(name, params, path):
    klp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [klp, os.path.join(klp, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)

    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        sys.exit(f"kitcell: SG13_dev has no PCell {name}")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    top.flatten(True)
    opt = pya.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    ly.write(path, opt)


if __name__ == "__main__":
    _make(sys.argv[1], json.loads(sys.argv[2]), sys.argv[3])
