#!/usr/bin/env python3
"""rv_bsw's extracted netlist with its isolbox (make build/layout/rv_bsw_ext.spice).

Magic, and so signoff's extraction, has no isolbox: signoff extracts the drawn cell against spice/rv_bsw.sp without
its XISO line, and this script adds that line back. Signoff's pex then checks XISO's terminals, not its l and w, so
this script checks those against the isolated p-well that the kit's KLayout LVS extracts (area l * w, perimeter
2 (l + w), within 0.5 %) and fails on a mismatch.

    python3 layout/bsw_extracted.py noiso SCHEMATIC OUT            the schematic without its XISO line
    python3 layout/bsw_extracted.py merge SCHEMATIC EXTRACTED KIT_CIR OUT
"""
import re
import sys

TOL = 0.005


def xiso_line(lines):
    found = [ln for ln in lines if ln.split()[:1] == ["XISO"]]
    if len(found) != 1:
        sys.exit(f"bsw_extracted: {len(found)} XISO lines in the schematic, expected one")
    return found[0]


def size(text, key):
    """A SPICE size such as 6.9u or 62.79p, in um or um2 units (u -> 1, p -> 1 for an area in um2)."""
    m = re.search(rf"\b{key}=([0-9.eE+-]+)([up]?)", text)
    if not m:
        sys.exit(f"bsw_extracted: no {key}= in: {text.strip()}")
    return float(m.group(1))


def main(argv):
    mode = argv[1]
    lines = open(argv[2]).read().splitlines(keepends=True)
    xiso = xiso_line(lines)
    if mode == "noiso":
        open(argv[3], "w").writelines(ln for ln in lines if ln is not xiso)
        return
    if mode != "merge":
        sys.exit(__doc__)
    extracted, kit_cir, out = argv[3], argv[4], argv[5]
    l, w = size(xiso, "l"), size(xiso, "w")
    kit = [ln for ln in open(kit_cir) if re.search(r"\bisolbox\b", ln) and ln.lstrip().startswith("D")]
    if len(kit) != 1:
        sys.exit(f"bsw_extracted: {len(kit)} isolbox devices in {kit_cir}, expected one")
    area, perim = size(kit[0], "a"), size(kit[0], "p")
    for name, want, got in (("area (um2)", l * w, area), ("perimeter (um)", 2 * (l + w), perim)):
        if abs(got - want) > TOL * want:
            sys.exit(f"bsw_extracted: XISO l={l} w={w} gives {name} {want:.3f}, the drawn isolbox {got:.3f}")
    body = open(extracted).read().splitlines(keepends=True)
    ends = [i for i, ln in enumerate(body) if ln.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        sys.exit(f"bsw_extracted: {len(ends)} .ends in {extracted}, expected one")
    body.insert(ends[0], xiso if xiso.endswith("\n") else xiso + "\n")
    open(out, "w").writelines(body)
    print(f"wrote {out}: XISO l={l} w={w} (area {l * w:.2f} um2, perimeter {2 * (l + w):.2f} um) against the "
          f"drawn isolbox's {area:.2f} um2, {perim:.2f} um")


if __name__ == "__main__":
    main(sys.argv)
