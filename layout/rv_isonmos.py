#!/usr/bin/env python3
"""rv_isonmos: one isolated-p-well NMOS alone, drawn before the real rv_bsw layout (design review R6).

The device is rv_bsw's main switch XMS (sg13_hv_nmos w=10u l=0.45u ng=2) with its bulk on its source, in an
isolated p-well: the kit's isolbox PCell (nBuLay under an NWell ring with its n+ tie) around it, a p+ tap inside
the ring for the bulk, and a p+ substrate tap (ptap1) outside. It checks that the extraction keeps the isolated
bulk apart from the substrate before anything larger is drawn. The netlist that it draws (ports D G S NW VSS):

    XM1 D G S S sg13_hv_nmos w=10u l=0.45u ng=2 m=1
    XISO S NW VSS isolbox l=6.9u w=9.1u

Usage: python3 layout/rv_isonmos.py OUT.gds   (gdstk; the GDS goes under build/, never into git)

The kit's PCells come one at a time through $PYTHON_EXE's klayout module (layout/kitcell.py); gdstk places them and
draws the rest. Coordinates are in um; the origin is the inner corner of the isolbox's NWell ring, so the isolated
p-well is [0, LI] x [0, WI].
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitcell import kitcell, write_flat  # noqa: E402

# inner p-well of the isolbox: every Activ in it 1.24 inside nBuLay (nmosi.b; the PCell's nBuLay reaches 0.65 past
# the ring's inner edge), NMOS n+ Activ 0.62 from NWell (NW.d1), ThickGateOx 0.27 from the ring's Activ (TGO.b)
LI, WI = 4.8, 7.0
RING = 1.05  # the isolbox PCell's well width
# NMOS Activ origin: room on the left for the bulk tap (tap to TGO 0.27, TGO over Activ 0.27), below for the gate
OX, OY = 2.0, 1.2

lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell("rv_isonmos")


def layer(n, d):
    return (n, d)


ACTIV, GATPOLY, CONT, METAL1 = layer(1, 0), layer(5, 0), layer(6, 0), layer(8, 0)
PSD, TGO, M1TXT, M1PIN = layer(14, 0), layer(44, 0), layer(8, 25), layer(8, 2)


def rect(li, x1, y1, x2, y2):
    top.add(gdstk.rectangle((x1, y1), (x2, y2), layer=li[0], datatype=li[1]))


def place(name, params, x, y):
    """One kit PCell, placed with its origin at (x, y)."""
    cell = kitcell(name, params)
    top.add(gdstk.Reference(cell, (x, y)))
    return cell


def label(text, x, y):
    top.add(gdstk.Label(text, (x, y), layer=M1TXT[0], texttype=M1TXT[1]))
    rect(M1PIN, x - 0.07, y - 0.07, x + 0.07, y + 0.07)


# the isolated p-well: isolbox, outer size l x w = (LI + 2 RING) x (WI + 2 RING), with its ring of contacts
place("isolbox", {"l": f"{LI + 2 * RING:.2f}u", "w": f"{WI + 2 * RING:.2f}u", "cont_ring": "O"}, 0, 0)
# the switch: rv_bsw's XMS. Its PCell's Activ runs from (0, 0) to (1.96, 5.0): strips S (x 0..0.3), D, S
place("nmosHV", {"w": "10u", "l": "0.45u", "ng": 2}, OX, OY)
# substrate tap (VSS) outside the ring, 1.5 um clear of the NWell
place("ptap1", {"w": "1u", "l": "1u"}, LI + RING + 1.5, 2.0)

# gate: both fingers down to a poly bar with three contacts, ThickGateOx extended over it
for fx in (0.34, 1.17):
    rect(GATPOLY, OX + fx, OY - 0.80, OX + fx + 0.45, OY - 0.18)
rect(GATPOLY, OX + 0.34, OY - 0.80, OX + 1.62, OY - 0.44)
for cx in (0.52, 0.90, 1.28):
    rect(CONT, OX + cx, OY - 0.70, OX + cx + 0.16, OY - 0.54)
rect(METAL1, OX + 0.45, OY - 0.75, OX + 1.51, OY - 0.49)
rect(TGO, OX - 0.27, OY - 1.0, OX + 2.23, OY)

# bulk tap inside the isolated p-well (p+), left of the source strip
TX1, TX2 = 0.7, 1.3
TXC = (TX1 + TX2) / 2
rect(ACTIV, TX1, OY, TX2, OY + 5.0)
rect(PSD, TX1 - 0.03, OY - 0.03, TX2 + 0.03, OY + 5.03)
y = OY + 0.2
while y + 0.16 <= OY + 4.8:
    rect(CONT, TXC - 0.08, y, TXC + 0.08, y + 0.16)
    y += 0.36
# source: both outer strips and the tap joined by a Metal1 strap above the device (the drain strip stops at OY + 5)
rect(METAL1, TXC - 0.12, OY, TXC + 0.12, OY + 5.65)
rect(METAL1, OX + 0.07, OY + 5.0, OX + 0.23, OY + 5.65)
rect(METAL1, OX + 1.73, OY + 5.0, OX + 1.89, OY + 5.65)
rect(METAL1, TXC - 0.12, OY + 5.35, OX + 1.89, OY + 5.65)

label("D", OX + 0.98, OY + 2.5)
label("G", OX + 0.98, OY - 0.62)
label("S", TXC, OY + 5.5)
label("NW", -0.54, WI / 2)
label("VSS", LI + RING + 2.0, 2.5)

write_flat(top, sys.argv[1])
