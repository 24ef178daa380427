#!/usr/bin/env python3
"""rv_caparray: rv_array's 14 unit capacitors in a common-centroid core with a full ring of dummies.

The netlist it draws is spice/rv_caparray.sp: 14 cap_cmim 10 x 10 um units, top plates (TopMetal1) on B, bottom
plates (Metal5) each on its own port U0..U13; 22 dummies of the same size with both plates on VSS.

Placement: 6 x 6 places at pitch P; the inner 4 x 4 is the core (14 units, dummies at its corners (1, 1) and
(4, 4)), the outer ring is 20 dummies. The units' order in the core (UNITS) keeps every cyclic run of the DWA's
pointer order (rv_dwa selects units i, i+1, ... mod 14) no worse under a linear gradient than one corner unit
alone: the 14 units' centroid is the core's centre, and the largest |sum of offsets| over every run of 1 to 13
consecutive units is 2.12 pitches, the offset of a corner unit by itself (a swap search over the orders; the best
order of centro-symmetric pairs (2k, 2k+1) gives 2.83).

Wiring, drawn so that every unit has the same coupling from its bottom plate to B (Magic's extraction: within
0.011 fF, 0.007 % of Cu; with plain 2 um stubs and unshielded Metal4 leads the units differed by 0.20 fF, 0.13 %):
- B: TopMetal1 straps between the top plates of neighbouring units (2 um wide, at each side's middle). A unit
  facing a dummy gets a wider stub (STUB_W) reaching STUB_X past its own Metal5 edge, which gives its rim the
  coupling to B that a neighbouring unit's strap and top plate would. B leaves on TopMetal2 from the strap
  between units (2, 4) and (3, 4) up to the top edge; that TopMetal2 lies over both units' rims, so their stubs
  towards the ring are narrower (EXIT_STUB_W).
- U0..U13: a via row under each unit's own plate (Via4, Via3, Via2) down to its Metal2 lead, on one of two tracks
  in the lower part of its row, to the left edge (core columns 1, 2) or the right edge (3, 4). A VSS Metal4 shield
  covers each lead from its own plate's rim to the edge (tied to the ring dummy's Metal5 there), so the leads see
  no B where they cross the gaps.
- VSS: the dummies' Metal5 and TopMetal1 joined by straps to their dummy neighbours, with a TopVia1 in each such
  gap (top plate to bottom plate); a substrate tap (ptap1) under the corner dummy (0, 0), stacked up to it.

Usage: python3 layout/rv_caparray.py OUT.gds   (gdstk; the GDS goes under build/layout/, never into git)
The kit's PCells (cmim, ptap1) come one at a time through $PYTHON_EXE's klayout module (layout/kitcell.py); gdstk
places them and draws the rest. Coordinates in um; the origin is the MIM corner of place (0, 0).
"""
import math
import os
import sys

N = 6  # places a side: the 4 x 4 core and its ring
P = 13.0  # pitch: 11.2 um of Metal5 a unit + 1.8 um gap (MIM.c 0.6 around each MIM; TopMetal1 spacing below)
CAP = 10.0  # unit MIM side (spice/rv_caparray.sp)
M5E = 0.6  # the PCell's Metal5 beyond the MIM (MIM.c)
STRAP = 2.0  # TopMetal1 and Metal5 straps (TM1.a 1.64)
STUB_W, STUB_X = 5.0, 0.7  # a unit's B stub towards a dummy; 0.7 leaves 1.66 to the dummy's TopMetal1 (TM1.b 1.64)
EXIT_STUB_W = 3.7  # the top stubs of units (2, 4) and (3, 4), under B's TopMetal2 exit
LEAD = 0.6  # Metal2 lead width
TRACKS = (1.2, 2.4)  # lead centres above the MIM's lower edge: outer columns (1, 4), inner columns (2, 3)
SHIELDS = ((0.6, 1.8), (1.8, 3.0))  # the Metal4 shield over each track (the two abut: both VSS)

# unit i -> core offset (x, y) in pitches from the core's centre (see the docstring)
UNITS = [(0.5, 0.5), (0.5, -0.5), (-0.5, 0.5), (-0.5, -0.5), (1.5, -0.5), (-1.5, 1.5), (0.5, -1.5),
         (0.5, 1.5), (-0.5, -1.5), (-0.5, 1.5), (1.5, -1.5), (-1.5, 0.5), (1.5, 0.5), (-1.5, -0.5)]
CORE_DUMMIES = [(-1.5, -1.5), (1.5, 1.5)]


def place_of(offset):
    """Core offset in pitches -> place (column, row) of the 6 x 6 grid."""
    return int(round(offset[0] + 2.5)), int(round(offset[1] + 2.5))


def placement():
    """{(column, row): unit index, or None for a dummy} over all 36 places."""
    grid = {(c, r): None for c in range(N) for r in range(N)}
    for i, off in enumerate(UNITS):
        assert grid[place_of(off)] is None
        grid[place_of(off)] = i
    return grid


def centroid(places):
    """Mean MIM centre (um) of the given places."""
    xs = [c * P + CAP / 2 for c, _ in places]
    ys = [r * P + CAP / 2 for _, r in places]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def worst_run(units=UNITS):
    """Largest |sum of core offsets| (pitches) over every cyclic run of 1..n-1 consecutive units."""
    n, worst = len(units), 0.0
    for a in range(n):
        sx = sy = 0.0
        for k in range(n - 1):
            sx += units[(a + k) % n][0]
            sy += units[(a + k) % n][1]
            worst = max(worst, math.hypot(sx, sy))
    return worst


def draw(path):
    import gdstk

    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from kitcell import kitcell, write_flat

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("rv_caparray")
    M = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
    V = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}  # the via above Metal n
    TV1, TM1, TV2, TM2 = (125, 0), (126, 0), (133, 0), (134, 0)

    def rect(li, x1, y1, x2, y2):
        top.add(gdstk.rectangle((x1, y1), (x2, y2), layer=li[0], datatype=li[1]))

    def via_row(li, x1, x2, yc):
        x = x1
        while x + 0.19 <= x2:
            rect(li, x, yc - 0.095, x + 0.19, yc + 0.095)
            x += 0.5

    def label(text, layer, x1, y1, x2, y2):
        rect((layer, 2), x1, y1, x2, y2)
        top.add(gdstk.Label(text, ((x1 + x2) / 2, (y1 + y2) / 2), layer=layer, texttype=25))

    def place(name, params, x, y):
        top.add(gdstk.Reference(kitcell(name, params), (x, y)))

    grid = placement()
    for c, r in grid:
        place("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, c * P, r * P)

    lo, hi = -M5E, (N - 1) * P + CAP + M5E  # the cell's edges: the ring's Metal5
    mid = CAP / 2
    for (c, r), who in grid.items():
        x0, y0 = c * P, r * P
        for dc, dr in ((1, 0), (0, 1), (-1, 0), (0, -1)):
            other = grid.get((c + dc, r + dr), "edge")
            same = other != "edge" and (other is None) == (who is None)
            if who is None and not same:
                continue  # a dummy: straps to dummy neighbours only
            # a strap to the neighbour's MIM edge (drawn from both ends), or a unit's stub towards a dummy
            reach, w = (P, STRAP) if same else (CAP + M5E + STUB_X, STUB_W)
            if not same and dr == 1 and (c, r) in ((2, 4), (3, 4)):
                w = EXIT_STUB_W
            if dc:
                rect(TM1, x0 + mid + dc * mid, y0 + mid - w / 2, x0 + mid + dc * (reach - mid), y0 + mid + w / 2)
            else:
                rect(TM1, x0 + mid - w / 2, y0 + mid + dr * mid, x0 + mid + w / 2, y0 + mid + dr * (reach - mid))
            if who is None and (dc, dr) in ((1, 0), (0, 1)):
                # dummy to dummy: Metal5 strap across the gap and a TopVia1 in its middle (top plate to bottom)
                if dc:
                    gx, gy = x0 + (CAP + P) / 2, y0 + mid
                    rect(M[5], x0 + CAP, y0 + mid - STRAP / 2, x0 + P, y0 + mid + STRAP / 2)
                else:
                    gx, gy = x0 + mid, y0 + (CAP + P) / 2
                    rect(M[5], x0 + mid - STRAP / 2, y0 + CAP, x0 + mid + STRAP / 2, y0 + P)
                rect(TV1, gx - 0.21, gy - 0.21, gx + 0.21, gy + 0.21)
        if who is None:
            continue
        # bottom plate: Via4, Via3, Via2 rows under the own MIM down to the Metal2 lead, the lead to the edge
        left = c <= 2
        outer = c in (1, 4)
        yt = y0 + TRACKS[0 if outer else 1]
        rect(M[2], lo if left else x0 + 0.5, yt - LEAD / 2, x0 + CAP - 0.5 if left else hi, yt + LEAD / 2)
        for lv in (3, 4):
            rect(M[lv], x0 + 0.5, yt - LEAD / 2, x0 + CAP - 0.5, yt + LEAD / 2)
        for lv in (2, 3, 4):
            via_row(V[lv], x0 + 0.6, x0 + CAP - 0.6, yt)
        # its VSS shield: Metal4 from under the own rim to the edge, Via4 up to the ring dummy's Metal5 there
        s1, s2 = SHIELDS[0 if outer else 1]
        rect(M[4], lo if left else x0 + CAP - 0.2, y0 + s1, x0 + 0.2 if left else hi, y0 + s2)
        rx = 0.0 if left else (N - 1) * P
        via_row(V[4], rx + 0.6, rx + CAP - 0.6, y0 + (s1 + s2) / 2)
        edge = lo if left else hi - 1.0
        label(f"U{who}", 10, edge, yt - LEAD / 2, edge + 1.0, yt + LEAD / 2)

    # B out: TopVia2 on the strap between units (2, 4) and (3, 4), TopMetal2 up to the top edge
    assert grid[(2, 4)] is not None and grid[(3, 4)] is not None
    bx, by = 2 * P + (CAP + P) / 2, 4 * P + mid
    rect(TV2, bx - 0.45, by - 0.45, bx + 0.45, by + 0.45)
    rect(TM2, bx - 1.0, by - 1.0, bx + 1.0, hi)
    label("B", 134, bx - 1.0, hi - 1.0, bx + 1.0, hi)

    # substrate tap under the corner dummy (0, 0): ptap1, then Via1..Via4 up to the dummy's Metal5
    tx, ty = 4.5, 4.5
    place("ptap1", {"w": "1u", "l": "1u"}, tx, ty)
    for lv in (2, 3, 4):
        rect(M[lv], tx + 0.1, ty + 0.1, tx + 0.9, ty + 0.9)
    for lv in (1, 2, 3, 4):
        for vx in (0.2, 0.61):
            for vy in (0.2, 0.61):
                rect(V[lv], tx + vx, ty + vy, tx + vx + 0.19, ty + vy + 0.19)
    # VSS: on the Metal5 of dummy (2, 0) at the bottom edge
    label("VSS", 67, 2 * P + 4.0, lo, 2 * P + 6.0, lo + 1.0)

    write_flat(top, path)


if __name__ == "__main__":
    draw(sys.argv[1])
