#!/usr/bin/env python3
"""rv_bsw: the bootstrapped switch drawn (spice/rv_bsw.sp), its 15 devices from the kit's PCells.

Placement (x right, y up, um; the origin is the inner corner of XISO's NWell ring, as in layout/rv_isonmos.py):
- XMS in its isolbox XISO at the lower left, with layout/rv_isonmos.py's numbers (review R6);
- the substrate NMOS right of it, in two rows of shared diffusion: N1 = XM2, a free place, XM9 XM8 (w 2; strips
  IN CBB | VSS NPD G) and N2 = XM6 XM7 (w 1; strips Q CBB Q) above N1's CBB strip, with a p+ tap (VSS) between N1
  and the ring;
- the PMOS above: XM4 and XM3 in one n-well on CBT with its tap between them, XM5 in its own n-well on VDD above N2;
- CB to the right, clear of the devices: nothing under its Metal5 bottom plate but its own vias;
- right of CB the break-before-make parts (review R19): XM1 XM1D (w 4; strips CBB NM1 VSS) with a VSS tap, XM12,
  XM10, and XM11 in an n-well on VDD with its tap.
Wiring: Metal1 in the devices, Metal2 across, Metal3 up and down (G, VDD, EN, ENB); along the top edge G (Metal3)
and VDD (Metal4), along the bottom edge VSS (Metal2) and ENB (Metal3). Ports: OUT (Metal2), VSS (Metal1), ENB
(Metal3) at the bottom; IN, VDD (Metal2) on the left; EN (Metal3) above XM5.
The kit's KLayout DRC and LVS judge it (make bsw, against layout/rv_bsw_kit.cdl), and signoff/rv_bsw.toml: its
LVS can't compare the isolbox, its extraction takes layout/bsw_extracted.py's netlist.

Usage: python3 layout/rv_bsw.py OUT.gds   (gdstk; the GDS goes under build/, never into git)
The kit's PCells come one at a time through $PYTHON_EXE's klayout module (layout/kitcell.py); gdstk places them and
draws the rest.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitcell import kitcell, write_flat  # noqa: E402

# XISO and XMS: layout/rv_isonmos.py's numbers (inner p-well LI x WI, ring width, NMOS Activ origin OX, OY)
LI, WI, RING, OX, OY = 4.8, 7.0, 1.05, 2.0, 1.2
BOT = LEFT = -RING  # the cell's lower and left edges: the ring's outer NWell
# N1 and N2 Activ origins: 1.45 right of the ring's NWell (NW.d1 0.62; nBuLay to n+ 1.0, NBL.e) with the tap between
X1, Y1, Y2 = 7.3, 1.4, 4.6
DP = 0.98  # pitch of chained l = 0.6 NMOS: one PCell's right strip is the next one's left strip
TAPX = 6.5  # the p+ tap's Activ, 0.65 from the ring's NWell (NW.f1 0.62)
# PMOS Activ: YP puts both n-wells 2.33 above XISO's nBuLay (NBL.d 2.2, different nets); XA4 | tap | XA3; XA5 over N2
YP, XA4, XA3, XA5 = 10.6, 0.3, 2.43, 7.3
# CB: MIM from (CX, 0); its Metal5 plate 0.6 beyond (MIM.c) and 0.6 from the Metal5 island of CBT's stack at its left
CX, CAP = 13.0, 14.0
# Metal2 tracks over N1 (y centres): VSS to the tap, IN to XMS, CBB to CB (0.3 wide, 0.25 apart)
T_VSS, T_IN, T_CBB = 1.65, 2.2, 2.75
# Metal3 spines (x): EN and ENB over their gates' pads, G between N1 and CB, VDD over XM8's gate pad
X_EN, X_ENB, X_G, X_VDD = X1 + 0.64, X1 + DP + 0.64, 10.0, X1 + 3 * DP + 0.64
# Metal2 lines (y centres): G under N1, VDD under the n-wells, Q and G across the PMOS, CBT above them
Y_GB, Y_VDD, Y_Q, Y_GT, Y_CBT = 0.2, 9.2, 10.25, 12.95, 14.4

lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell("rv_bsw")
L = {n: ld for n, ld in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}.items()}


def rect(name, x1, y1, x2, y2):
    top.add(gdstk.rectangle((x1, y1), (x2, y2), layer=L[name][0], datatype=L[name][1]))


def place(name, params, x, y):
    """One kit PCell, placed with its origin at (x, y)."""
    top.add(gdstk.Reference(kitcell(name, params), (x, y)))


def via(n, x, y):
    """One Via n (the via above Metal n, 0.19 square) centred at (x, y)."""
    rect(f"v{n}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x, y):
    """Via1 and Via2 at (x, y) with a 0.4 Metal2 pad between them (Mn.d 0.144 um2)."""
    via(1, x, y)
    via(2, x, y)
    rect("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_block(ns, xc, yc):
    """2 x 2 of each via in ns at 0.5 pitch (Vn.b 0.22) about (xc, yc), 1.0 x 1.0 of metal above each."""
    for n in ns:
        for dx in (-0.25, 0.25):
            for dy in (-0.25, 0.25):
                via(n, xc + dx, yc + dy)
        rect(f"m{n + 1}", xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5)


def m1via(x, y):
    """Via1 on a PCell's 0.16 Metal1 strip: the strip widened to 0.26 x 0.3 there (V1.c 0.01, V1.c1 0.05)."""
    rect("m1", x - 0.13, y - 0.15, x + 0.13, y + 0.15)
    via(1, x, y)


def gate_pad(xc, ya, down, wg):
    """A gate's poly out 0.52 past Activ edge ya, a contact 0.27 from Activ (Cnt.e 0.14), 0.3 of Metal1 (M1.d)."""
    s = -1 if down else 1
    rect("poly", xc - wg / 2, ya + s * 0.18, xc + wg / 2, ya + s * 0.52)
    yc = ya + s * 0.35
    rect("cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    rect("m1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    return yc


def hline(metal, x1, x2, yc, w=0.3):
    rect(metal, x1, yc - w / 2, x2, yc + w / 2)


def vline(metal, xc, y1, y2, w=0.3):
    rect(metal, xc - w / 2, y1, xc + w / 2, y2)


def label(text, metal, x1, y1, x2, y2):
    """A port: its metal, pin (n/2) and text (n/25), the layers the kit's LVS reads as ports."""
    num = {"m1": 8, "m2": 10, "m3": 30}[metal]
    rect(metal, x1, y1, x2, y2)
    top.add(gdstk.rectangle((x1, y1), (x2, y2), layer=num, datatype=2))
    top.add(gdstk.Label(text, ((x1 + x2) / 2, (y1 + y2) / 2), layer=num, texttype=25))


def ntap(x, y1, y2):
    """n+ tap (Activ, no pSD) 0.3 wide; 0.25 from the PMOS Activ, whose pSD reaches 0.18 (pSD.d1 0.03)."""
    rect("act", x, y1, x + 0.3, y2)
    k = 0
    while y1 + 0.12 + k * 0.36 + 0.16 <= y2 - 0.1:
        rect("cont", x + 0.07, y1 + 0.12 + k * 0.36, x + 0.23, y1 + 0.28 + k * 0.36)
        k += 1


# ---- XISO and XMS as in layout/rv_isonmos.py: D = OUT (the middle strip), S = IN (outer strips, the p-well's tap)
place("isolbox", {"l": f"{LI + 2 * RING:.2f}u", "w": f"{WI + 2 * RING:.2f}u", "cont_ring": "O"}, 0, 0)
place("nmosHV", {"w": "10u", "l": "0.45u", "ng": 2}, OX, OY)
for fx in (0.34, 1.17):
    rect("poly", OX + fx, OY - 0.80, OX + fx + 0.45, OY - 0.18)
rect("poly", OX + 0.34, OY - 0.80, OX + 1.62, OY - 0.44)
for cx in (0.52, 0.90, 1.28):
    rect("cont", OX + cx, OY - 0.70, OX + cx + 0.16, OY - 0.54)
rect("m1", OX + 0.45, OY - 0.75, OX + 2.4, OY - 0.49)  # the gate bar, on to its Via1 right of OUT's Metal2
rect("tgo", OX - 0.27, OY - 1.0, OX + 2.23, OY)
TX1, TX2 = 0.7, 1.3
TXC = (TX1 + TX2) / 2
rect("act", TX1, OY, TX2, OY + 5.0)
rect("psd", TX1 - 0.03, OY - 0.03, TX2 + 0.03, OY + 5.03)
y = OY + 0.2
while y + 0.16 <= OY + 4.8:
    rect("cont", TXC - 0.08, y, TXC + 0.08, y + 0.16)
    y += 0.36
rect("m1", TXC - 0.12, OY, TXC + 0.12, OY + 5.65)
rect("m1", TXC - 0.12, OY + 5.35, OX + 1.94, OY + 5.65)  # the S strap (Metal1) over the device
# XMS's 150 Ohm: Metal2 over each strip's length, a Via1 every 0.41 um; D (0.5 wide) leaves down, S (0.4) goes up
# to IN's 0.6 strap: 1.3 Ohm (0.088 Ohm/sq) end to end on OUT's lead, under 1 % of Ron
XS1, XD, XS2 = OX + 0.15, OX + 0.98, OX + 1.81
for xc, w, y1, y2, m1top in ((XS1, 0.4, OY, OY + 5.8, 5.65), (XD, 0.5, BOT, OY + 4.9, 5.0),
                             (XS2, 0.4, OY, OY + 5.8, 5.65)):
    rect("m1", xc - 0.13, OY, xc + 0.13, OY + m1top)
    rect("m2", xc - w / 2, y1, xc + w / 2, y2)
    y = OY + 0.1
    while y + 0.19 <= OY + 4.8:
        via(1, xc, y + 0.095)
        y += 0.41
for xc in (TXC, OX + 0.6, OX + 1.3, XS2):
    via(1, xc, OY + 5.5)
hline("m2", LEFT, XS2 + 0.2, OY + 5.5, 0.6)  # IN's strap, out to the left edge
label("IN", "m2", LEFT, OY + 5.2, LEFT + 0.6, OY + 5.8)
label("OUT", "m2", XD - 0.25, BOT, XD + 0.25, BOT + 0.6)
# XMS's gate (G): Via1 on the bar's right end, Metal2 down to the G line under N1
via(1, OX + 2.2, OY - 0.62)
rect("m2", OX + 2.0, Y_GB - 0.15, OX + 2.45, OY - 0.42)
# the ring's NWell tie (VDD): Via1 on its top Metal1 (0.28 wide), Metal2 up to the VDD line
via(1, XA3 + 1.03, WI + 0.54)
vline("m2", XA3 + 1.03, WI + 0.35, Y_VDD, 0.4)

# ---- N1: XM2 (IN | G | CBB), a free place, XM9 (VSS | ENB | NPD), XM8 (NPD | VDD | G); gate pads below. The
# free place's gate pad is ENB's, on the poly bar to XM9's gate
for k in (0, 2, 3):
    place("nmosHV", {"w": "2u", "l": "0.6u", "ng": 1}, X1 + k * DP, Y1)
S = [X1 + 0.15 + k * DP for k in range(5)]  # strip centres: IN CBB VSS NPD G (N2 above: Q CBB Q)
GX = [X1 + 0.64 + k * DP for k in range(4)]  # gate centres: G ENB ENB VDD (N2: EN G)
for k in (0, 1, 3):
    yg = gate_pad(GX[k], Y1, True, 0.6)
rect("poly", GX[1] - 0.3, Y1 - 0.52, GX[2] + 0.3, Y1 - 0.18)  # XM1's and XM9's gates joined (ENB)
m1via(S[2], T_VSS)
m1via(S[0], T_IN)
m1via(S[1], T_CBB)
hline("m2", TAPX, S[2] + 0.15, T_VSS)
hline("m2", XS2 + 0.2, S[0] + 0.15, T_IN)
hline("m2", S[1] - 0.15, CX + 0.4, T_CBB)
# G: XM2's gate pad and XM8's G strip (its Metal1 down) onto the G line; ENB down and VDD up on Metal3
via(1, GX[0], yg)
rect("m2", GX[0] - 0.15, Y_GB - 0.15, GX[0] + 0.15, yg + 0.2)
rect("m1", S[4] - 0.08, Y_GB - 0.15, S[4] + 0.08, Y1)
m1via(S[4], Y_GB)
hline("m2", OX + 2.0, S[4] + 0.15, Y_GB)
stack(X_ENB, yg)
vline("m3", X_ENB, BOT, yg + 0.2)
label("ENB", "m3", X_ENB - 0.15, BOT, X_ENB + 0.15, BOT + 0.6)
stack(X_VDD, yg)
vline("m3", X_VDD, yg - 0.2, Y_VDD + 0.2)
# the p+ tap on VSS: plain Activ, not the ptap1 PCell (which the kit's LVS makes a resistor to a substrate net)
rect("act", TAPX, Y1, TAPX + 0.3, Y1 + 2.0)
rect("psd", TAPX - 0.03, Y1 - 0.03, TAPX + 0.33, Y1 + 2.03)
for k in range(5):
    rect("cont", TAPX + 0.07, Y1 + 0.16 + k * 0.4, TAPX + 0.23, Y1 + 0.32 + k * 0.4)
rect("m1", TAPX, BOT, TAPX + 0.3, Y1 + 2.0)
via(1, TAPX + 0.15, T_VSS)
label("VSS", "m1", TAPX, BOT, TAPX + 0.3, BOT + 0.6)
# one ThickGateOx over N1, N2 and the tap (TGO.e: no gaps under 0.86), 0.62 from the ring's Activ (TGO.b 0.27)
rect("tgo", TAPX - 0.27, Y1 - 0.8, X1 + 4 * DP + 0.57, Y2 + 1.52)

# ---- N2: XM6 (Q | EN | CBB), XM7 (CBB | G | Q), its CBB strip over N1's; gate pads below, Q's strips joined above
for k in range(2):
    place("nmosHV", {"w": "1u", "l": "0.6u", "ng": 1}, X1 + k * DP, Y2)
for k in (0, 1):
    yq = gate_pad(GX[k], Y2, True, 0.6)
rect("m1", S[1] - 0.1, Y1 + 2.0, S[1] + 0.1, Y2)  # CBB: N1's strip up to N2's
for xc in (S[0], S[2]):
    rect("m1", xc - 0.08, Y2 + 1.0, xc + 0.08, Y2 + 1.6)
rect("m1", S[0] - 0.08, Y2 + 1.3, S[2] + 0.08, Y2 + 1.6)
rect("m1", S[0] - 0.08, Y2 + 1.0, S[0] + 0.08, YP)  # Q up to XM5's strip
stack(X_EN, yq)
vline("m3", X_EN, yq - 0.2, YP + 4.62)
label("EN", "m3", X_EN - 0.15, YP + 4.02, X_EN + 0.15, YP + 4.62)
via(1, GX[1], yq)
hline("m2", GX[1] - 0.15, X_G + 0.2, yq, 0.4)
via(2, X_G, yq)
via(2, X_G, Y_GB)
vline("m3", X_G, Y_GB - 0.15, Y_GT + 0.15)

# ---- PMOS: XM4 (G | Q | CBT), tap (CBT), XM3 (CBT | G | VDD) in one n-well; XM5 (Q | EN | VDD) and tap (VDD)
place("pmosHV", {"w": "4u", "l": "0.5u", "ng": 1}, XA4, YP)
place("pmosHV", {"w": "2u", "l": "0.5u", "ng": 1}, XA3, YP)
place("pmosHV", {"w": "1u", "l": "0.5u", "ng": 1}, XA5, YP)
ntap(XA4 + 1.43, YP, YP + 2.0)
rect("m1", XA4 + 0.95, YP, XA3 + 0.23, YP + 2.0)  # CBT: XM4's right strip, the tap, XM3's left strip
ntap(XA5 + 1.43, YP, YP + 1.0)
rect("m1", XA5 + 0.95, YP, XA5 + 1.73, YP + 1.0)  # VDD: XM5's right strip and its tap
rect("nwell", XA4 - 0.62, YP - 0.62, XA3 + 1.8, YP + 4.62)  # the PCells' n-wells as one, over the tap
rect("nwell", XA5 - 0.62, YP - 0.62, XA5 + 2.35, YP + 1.62)  # 0.62 around the tap (NW.e1)
rect("tgo", XA5 - 0.62, YP - 0.62, XA5 + 2.35, YP + 1.62)  # over XM5's tap too (TGO.a 0.27)
# VDD: XM3's and XM5's VDD strips down to the VDD line, the line out to the left edge and on to the VDD spine
rect("m1", XA3 + 0.95, Y_VDD - 0.15, XA3 + 1.11, YP)
m1via(XA3 + 1.03, Y_VDD)
rect("m1", XA5 + 0.95, Y_VDD - 0.15, XA5 + 1.25, YP)
via(1, XA5 + 1.1, Y_VDD)
via(2, X_VDD, Y_VDD)
hline("m2", LEFT, X_VDD + 0.2, Y_VDD, 0.4)
label("VDD", "m2", LEFT, Y_VDD - 0.2, LEFT + 0.6, Y_VDD + 0.2)
# Q: XM4's gate (pad below) to the Q column above N2
yq4 = gate_pad(XA4 + 0.59, YP, True, 0.5)
via(1, XA4 + 0.59, yq4)
m1via(S[0], Y_Q)
hline("m2", XA4 + 0.44, S[0] + 0.15, Y_Q, 0.4)
# EN: XM5's gate (pad above, widened to the spine's via) onto the EN spine
yen = gate_pad(XA5 + 0.59, YP + 1.0, False, 0.5)
rect("m1", XA5 + 0.44, yen - 0.15, X_EN + 0.2, yen + 0.15)
stack(X_EN, yen)
# G: XM3's gate (pad above) and XM4's left strip across to the G spine
ygt = gate_pad(XA3 + 0.59, YP + 2.0, False, 0.5)
via(1, XA3 + 0.59, ygt)
m1via(XA4 + 0.15, Y_GT)
hline("m2", XA4, X_G + 0.15, Y_GT)
via(2, X_G, Y_GT)
# CBT: XM4's right strip (top) across on Metal2 to a stack up to a Metal5 island, TopVia1 up to the top plate's tab
m1via(XA4 + 1.03, Y_CBT)
hline("m2", XA4 + 0.88, CX - 1.2, Y_CBT)
rect("m2", CX - 2.2, CAP - 1.4, CX - 1.2, Y_CBT + 0.15)
via_block((2, 3, 4), CX - 1.7, CAP - 0.9)
rect("tv1", CX - 1.91, CAP - 1.11, CX - 1.49, CAP - 0.69)
rect("tm1", CX - 2.4, CAP - 1.71, CX + 0.2, CAP - 0.07)  # the tab: TopMetal1 1.64 wide (TM1.a) from the top plate

# ---- right of CB: XM1 (CBB | ENB | NM1) and XM1D (NM1 | GLO | VSS) in one row with a VSS tap; above them XM12
# (GLO | GS | VSS), XM10 (GS | VDD | G) and XM11 (VDD | GS | GLO) in an n-well on VDD with its tap. CBB from CB's
# bottom plate at its right rim, VSS and ENB along the bottom edge, G (Metal3) and VDD (Metal4) along the top
XR, YA, YB12, YB10, YB11 = 28.4, 1.0, 6.6, 8.3, 10.6
XRT = XR + DP + 1.78  # the VSS tap's Activ, 0.5 from XM1D's
place("nmosHV", {"w": "4u", "l": "0.6u", "ng": 1}, XR, YA)
place("nmosHV", {"w": "4u", "l": "0.6u", "ng": 1}, XR + DP, YA)
place("nmosHV", {"w": "0.5u", "l": "2u", "ng": 1}, XR, YB12)
place("nmosHV", {"w": "0.5u", "l": "0.6u", "ng": 1}, XR, YB10)
place("pmosHV", {"w": "2u", "l": "0.5u", "ng": 1}, XR, YB11)
rect("tgo", XR - 0.27, YA - 0.8, XRT + 0.57, YB11 - 0.6)  # one ThickGateOx over the NMOS and the tap, on to XM11's
# CBB: a stack at CB's right rim (as at its left), Metal2 to XM1's left strip
rect("m2", CX + CAP - 0.4, T_CBB - 0.4, CX + CAP + 0.4, T_CBB + 0.4)
via_block((2, 3), CX + CAP, T_CBB)
for dx in (-0.25, 0.25):
    for dy in (-0.25, 0.25):
        via(4, CX + CAP + dx, T_CBB + dy)
m1via(XR + 0.15, T_CBB)
hline("m2", CX + CAP, XR + 0.3, T_CBB)
# ENB: XM1's gate pad, a stack, Metal3 down and along the bottom edge to the ENB spine
ya = gate_pad(XR + 0.64, YA, True, 0.6)
stack(XR + 0.64, ya)
vline("m3", XR + 0.64, BOT + 0.1, ya + 0.2)
hline("m3", X_ENB - 0.15, XR + 0.79, BOT + 0.25)
# VSS: the tap beside XM1D's VSS strip, joined above the row and to XM12's VSS strip; Metal2 along the bottom edge
rect("act", XRT, YA, XRT + 0.3, YA + 4.0)
rect("psd", XRT - 0.03, YA - 0.03, XRT + 0.33, YA + 4.03)
for k in range(10):
    rect("cont", XRT + 0.07, YA + 0.16 + k * 0.4, XRT + 0.23, YA + 0.32 + k * 0.4)
rect("m1", XRT, BOT + 0.1, XRT + 0.3, YB12 + 0.5)
rect("m1", XR + 2 * DP + 0.07, YA + 3.7, XRT + 0.3, YA + 4.3)
rect("m1", XR + 2.45, YB12, XRT + 0.3, YB12 + 0.5)
via(1, TAPX + 0.15, BOT + 0.25)
via(1, XRT + 0.15, BOT + 0.25)
hline("m2", TAPX, XRT + 0.3, BOT + 0.25)
# GLO: XM1D's gate pad, Metal2 up past XM12's left strip to XM11's right strip
via(1, XR + DP + 0.64, gate_pad(XR + DP + 0.64, YA, True, 0.6))
vline("m2", XR + DP + 0.64, ya - 0.2, YB11 + 0.45)
m1via(XR + 0.15, YB12 + 0.25)
hline("m2", XR - 0.05, XR + DP + 0.79, YB12 + 0.25)
m1via(XR + 1.03, YB11 + 0.3)
hline("m2", XR + 0.88, XR + DP + 0.79, YB11 + 0.3)
# GS: XM10's left strip, down to XM12's gate pad (above it) and up to XM11's gate pad (below it)
y12 = gate_pad(XR + 1.34, YB12 + 0.5, False, 0.6)
y11 = gate_pad(XR + 0.59, YB11, True, 0.5)
vline("m1", XR + 0.15, y12 - 0.15, y11 + 0.15, 0.16)
rect("m1", XR + 0.07, y12 - 0.15, XR + 1.49, y12 + 0.15)
rect("m1", XR + 0.07, y11 - 0.15, XR + 0.74, y11 + 0.15)
# G: XM10's right strip, Metal1 out to a stack, Metal3 up to the top edge and along it to the G spine
rect("m1", XR + 1.05, YB10 + 0.1, XR + 2.6, YB10 + 0.4)
stack(XR + 2.4, YB10 + 0.25)
vline("m3", XR + 2.4, YB10 + 0.05, Y_GT + 3.3)
vline("m3", X_G, Y_GT, Y_GT + 3.3)
hline("m3", X_G - 0.15, XR + 2.55, Y_GT + 3.15)
# VDD: XM10's gate pad (above it) and XM11's left strip and tap; Metal4 along the top from a stack on XM5's tap
yv = gate_pad(XR + 0.64, YB10 + 0.5, False, 0.6)
via(1, XR + 0.64, yv)
hline("m2", XR - 0.55, XR + 0.84, yv, 0.4)
ntap(XR - 0.55, YB11, YB11 + 2.0)
rect("m1", XR - 0.55, YB11, XR + 0.23, YB11 + 2.0)
rect("nwell", XR - 1.17, YB11 - 0.62, XR + 1.8, YB11 + 2.62)
rect("tgo", XR - 1.17, YB11 - 0.62, XR + 1.8, YB11 + 2.62)
stack(XR - 0.4, YB11 + 0.4)
vline("m2", XR - 0.4, yv - 0.2, YB11 + 0.6, 0.3)
stack(XA5 + 1.58, YP + 0.7)
vline("m3", XA5 + 1.58, YP + 0.5, Y_GT + 2.7)
vline("m3", XR - 0.4, YB11 + 0.2, Y_GT + 2.7)
for xv in (XA5 + 1.58, XR - 0.4):
    via(3, xv, Y_GT + 2.55)
hline("m4", XA5 + 1.43, XR - 0.25, Y_GT + 2.55)

# ---- CB: cap_cmim 14 x 14, top plate (MIM, TopMetal1) on CBT; bottom plate (Metal5) on CBB through a stack at
# its lower left rim, from N1's CBB track
place("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, CX, 0)
rect("m2", CX - 0.4, T_CBB - 0.4, CX + 0.4, T_CBB + 0.4)
via_block((2, 3), CX, T_CBB)
for dx in (-0.25, 0.25):
    for dy in (-0.25, 0.25):
        via(4, CX + dx, T_CBB + dy)

write_flat(top, sys.argv[1])
