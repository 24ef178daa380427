#!/usr/bin/env python3
"""Post-script of benches/mc_clk.sp: rv_clkgen's non-overlap gap and the unit latches' hold window, one mismatch
sample a run.

The bench. The smallest part of the stage that shows both: rv_clkgen, loaded as in the stage
by the core (ramvox_core: rv_array, both rv_bsw, the op-amp with its bias, rv_rcf; review R8, R21, as
benches/clk.sp), whose P2D delay chain and 14 unit latches make the hold window. CLK and RST come through the kit's sg13g2_buf_2 from the corner's VDDD; the data bits through two more
(even and odd units), flipping 1 ns after CLK rises as rv_dwa does, so every unit's latch changes every period.
The op-amp holds X and drives OUT (code 7 every period: OUT near 1.65 V after reset). RST is released at 60 ns;
the run covers two whole periods after it (750 ns). Simulator: gear, reltol 1e-4, KLU, 1 ns largest step, as
benches/clk.sp: with trap and reltol 1e-3 the nominal gap12 came out 3.18 ns against 4.34 ns (P2E's rise through
the gap delay's RC 1.5 ns early), and gear with reltol 1e-3 stopped ("timestep too small" at rv_bsw's isolbox).

Figures, with the definitions of the project's rows clk_gap (benches/clk_post.py) and latch_hold
(benches/hold_post.py):
  - gap (strict 10/90): a phase is off when its output is below 10 % of VDD and its complement above 90 %; the
    next phase has begun when its early output is above 10 % or its complement below 90 %. gap12_ns: P1 off to
    P2E begun, at T/2 and 3T/2; gap21_ns: P2 off to P1E begun, at T and 2T; gap_min_ns the smaller.
  - hold: a window runs from P1E rising through VDD/2 to 1 ns after P1 falls through it. Every crossing of VDD/2
    by a unit's latched bit DL[i] after RST's release has the margin of its distance to the nearest window edge
    (negative inside); margin_ns is the smallest, crossings the count (at least 14: every unit changes).
Fails (message, exit 1) on a missing, garbled, truncated or non-finite file (py/wrdata.py), a missing vector, time
that goes backwards, a run that ends before 2T + 30 ns, a missing phase edge, fewer than two windows, a unit
whose latch never changes, and a missing or bad SIGNOFF_VDD. Known-answer tests: tests/test_mc_clk_post.py.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from wrdata import read_run, run_post, supply_voltage  # noqa: E402
from hold_post import crossings, margins, windows  # noqa: E402

T = 354.308e-9
UNITS = 14
RELEASE = 60e-9
PHASES = ["p1e", "p1eb", "p1", "p1b", "p2e", "p2eb", "p2", "p2b"]


def first(t, v, level, rising, a, b, what):
    c = crossings(t, v, level, rising)
    c = c[(c >= a) & (c <= b)]
    if not len(c):
        raise ValueError(f"no {'rise' if rising else 'fall'} of {what} through {level:.3f} V in "
                         f"[{a * 1e9:.1f}, {b * 1e9:.1f}] ns")
    return c[0]


def gaps(t, w, vdd):
    lo, hi = 0.1 * vdd, 0.9 * vdd
    g12, g21 = [], []
    for edge in (T / 2, 3 * T / 2):          # CLK rises: phase 1 ends, phase 2 begins
        a, b = edge - 5e-9, edge + 60e-9
        off = max(first(t, w["p1"], lo, False, a, b, "p1"), first(t, w["p1b"], hi, True, a, b, "p1b"))
        beg = min(first(t, w["p2e"], lo, True, a, b, "p2e"), first(t, w["p2eb"], hi, False, a, b, "p2eb"))
        g12.append(beg - off)
    for edge in (T, 2 * T):                  # CLK falls: phase 2 ends, phase 1 begins
        a, b = edge - 5e-9, edge + 60e-9
        off = max(first(t, w["p2"], lo, False, a, b, "p2"), first(t, w["p2b"], hi, True, a, b, "p2b"))
        beg = min(first(t, w["p1e"], lo, True, a, b, "p1e"), first(t, w["p1eb"], hi, False, a, b, "p1eb"))
        g21.append(beg - off)
    return g12, g21


def main():
    vdd = supply_voltage()
    d = read_run("mc_clk.dat")
    dls = [f"v(xcore.xarr.xu{i}.dl)" for i in range(UNITS)]
    absent = [n for n in ["time"] + [f"v({s})" for s in PHASES] + dls if n not in d]
    if absent:
        raise ValueError(f"mc_clk.dat lacks {', '.join(absent)}")
    t = d["time"]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    if t[-1] < 2 * T + 30e-9:
        raise ValueError(f"the run ends at {t[-1]:g} s, before 2T + 30 ns")
    w = {s: d[f"v({s})"] for s in PHASES}
    g12, g21 = gaps(t, w, vdd)
    wins = windows(t, w["p1e"], w["p1"], vdd)
    if len(wins) < 2:
        raise ValueError(f"only {len(wins)} sampling windows found")
    times = []
    for i, name in enumerate(dls):
        c = [x for x in crossings(t, d[name], vdd / 2) if x > RELEASE]
        if not c:
            raise ValueError(f"unit {i}'s latch never changed after RST's release")
        times += c
    m = margins(np.array(times), wins)
    print(f"gap12_ns = {min(g12) * 1e9:.4f}")
    print(f"gap21_ns = {min(g21) * 1e9:.4f}")
    print(f"gap_min_ns = {min(g12 + g21) * 1e9:.4f}")
    print(f"windows = {len(wins)}")
    print(f"crossings = {len(times)}")
    print(f"inside = {int(np.sum(m < 0))}")
    print(f"margin_ns = {np.min(m) * 1e9:.4f}")


if __name__ == "__main__":
    run_post(main, "mc_clk_post")
