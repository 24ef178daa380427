#!/usr/bin/env python3
"""Post-processing of benches/clk.sp: reads clk_wave.txt from the run folder and prints the clock figures.

For each of the three copies (A: the corner's VDDD, L: 1.08 V, H: 1.32 V) and every period after RST is released
(periods 3 and 4; the fifth is not used because its phi2 ends with the run):
  - gap (strict): a phase is off when its output is below 10 % of VDD AND its complement is above 90 %; the next
    phase has begun when its early output is above 10 % OR its complement below 90 %. gap12 = P1 off to P2E
    begun; gap21 = P2 off to P1E begun.
  - gap at 50 % (the usual figure): P1 falling through 50 % to P2E rising through 50 %, and P2 to P1E.
  - early-to-late (strict): PxE off (PxE < 10 % and PxEB > 90 %) to Px beginning to fall (Px < 90 % or PxB > 10 %).
  - early-before-late on the rising side: Px rising through 50 % minus PxE rising through 50 % (must be > 0).
  - P2 width: P2 high at 50 % (rise to fall).
  - reset: the largest of P1E, P1, P2E, P2 while RST is high (from 60 ns, after the 20 ns supply ramp, to 2 T) and the lowest complement there;
    RSTH high during RST and low after.
  - stuck: every output must cross 50 % in both directions in every period checked.
  - supply: mean I(VDD) and I(VDDD) of copy A over whole periods 3 and 4.
Any missing edge, file or vector, a file that is not a whole wrdata table (py/wrdata.py: garbled, truncated, NaN),
a run that ends before the last window, a flat supply current and a missing or bad SIGNOFF_VDD print clk_failed
(and the reason on stderr) and exit 1, printing no figure (review R5). Known-answer tests: tests/test_post_clk.py.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from wrdata import read_run  # noqa: E402

T = 354.308e-9
NRST = 2
P_FIRST, P_LAST = 2, 3           # period indices 2..3 (third and fourth periods)
SIGS = ["p1e", "p1eb", "p1", "p1b", "p2e", "p2eb", "p2", "p2b", "rsth"]


def fail(msg):
    print(f"clk_failed: {msg}")
    print(f"clk_post: error: {msg}", file=sys.stderr)
    print("clk_ok = 0")
    sys.exit(1)


def supply_voltage():
    """SIGNOFF_VDD as a positive number, or fail: the 10/50/90 % levels come from it."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None or not text.strip():
        fail("SIGNOFF_VDD not set")
    try:
        vdd = float(text)
    except ValueError:
        fail(f"SIGNOFF_VDD = {text!r} is not a number")
    if not np.isfinite(vdd) or vdd <= 0:
        fail(f"SIGNOFF_VDD = {text!r} is not a positive supply")
    return vdd


def first_cross(t, v, lev, rising, t0, t1):
    """First time in [t0, t1] at which v crosses lev in the given direction (linear interpolation)."""
    i0 = np.searchsorted(t, t0)
    i1 = np.searchsorted(t, t1)
    seg = v[i0:i1 + 1]
    tt = t[i0:i1 + 1]
    if rising:
        idx = np.nonzero((seg[:-1] < lev) & (seg[1:] >= lev))[0]
    else:
        idx = np.nonzero((seg[:-1] > lev) & (seg[1:] <= lev))[0]
    if len(idx) == 0:
        return None
    k = idx[0]
    return tt[k] + (lev - seg[k]) * (tt[k + 1] - tt[k]) / (seg[k + 1] - seg[k])


def main():
    try:
        col = read_run("clk_wave.txt")          # missing, garbled, truncated or non-finite data raise
    except ValueError as e:
        fail(str(e))
    wanted = ["time"] + [f"v({s}{cp})" for cp in "alh" for s in SIGS] + ["i(vdda)", "i(vddda)"]
    absent = [n for n in wanted if n not in col]
    if absent:
        fail(f"clk_wave.txt lacks {', '.join(absent)}")
    t = col["time"]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        fail("time goes backwards")
    if t[-1] < (P_LAST + 1.25) * T:
        fail(f"run too short: it ends at {t[-1]:g} s, before the phase 1 after period {P_LAST + 1} "
             f"({(P_LAST + 1.25) * T:g} s)")
    vdd = supply_voltage()
    lo, mid, hi = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    out = {}
    worst = {"gap_min_ns": 1e9, "gap50_min_ns": 1e9, "early_late_min_ns": 1e9, "early_first_min_ns": 1e9,
             "p2_width_min_ns": 1e9, "p1_width_min_ns": 1e9, "reset_high_max_v": -1e9, "reset_bar_min_v": 1e9}
    for cp, label in (("a", "vddd"), ("l", "1v08"), ("h", "1v32")):
        w = {s: col[f"v({s}{cp})"] for s in SIGS}
        # reset window
        m = (t > 60e-9) & (t < NRST * T)
        if not m.any():
            fail(f"no data in the reset window (60 ns to {NRST * T:g} s)")
        rhi = max(w[s][m].max() for s in ("p1e", "p1", "p2e", "p2"))
        rlo = min(w[s][m].min() for s in ("p1eb", "p1b", "p2eb", "p2b"))
        rsth_lo = w["rsth"][m].min()
        m2 = t > NRST * T + 20e-9
        rsth_after = w["rsth"][m2].max()
        if rsth_lo < hi or rsth_after > lo:
            fail(f"copy {cp}: RSTH not high in reset ({rsth_lo:.3f} V) or not low after ({rsth_after:.3f} V)")
        per = {"gap12": [], "gap21": [], "gap50_12": [], "gap50_21": [], "el1": [], "el2": [], "ef1": [], "ef2": [],
               "p2w": [], "p1w": []}
        for p in range(P_FIRST, P_LAST + 1):
            t0 = p * T
            # stuck check: each output crosses 50 % both ways in this period (window shifted so phi2 ends inside)
            for s in SIGS[:8]:
                if first_cross(t, w[s], mid, True, t0, t0 + T + 20e-9) is None or \
                        first_cross(t, w[s], mid, False, t0, t0 + T + 20e-9) is None:
                    fail(f"copy {cp}: {s} stuck in period {p + 1}")

            def cr(s, lev, rising, a, b):
                x = first_cross(t, w[s], lev, rising, a, b)
                if x is None:
                    fail(f"copy {cp}: no {'rise' if rising else 'fall'} of {s} through {lev:.3f} V in "
                         f"[{a * 1e9:.1f}, {b * 1e9:.1f}] ns")
                return x
            # phase 1 of period p: starts after P2 of period p-1 ends (near t0), ends near t0 + T/2
            a1, b1 = t0 - 30e-9, t0 + T / 2 + 60e-9
            p1e_r50 = cr("p1e", mid, True, a1, b1)
            p1_r50 = cr("p1", mid, True, a1, b1)
            a1f = t0 + T / 4
            p1e_off = max(cr("p1e", lo, False, a1f, b1), cr("p1eb", hi, True, a1f, b1))
            p1_beg_off = min(cr("p1", hi, False, a1f, b1), cr("p1b", lo, True, a1f, b1))
            p1_off = max(cr("p1", lo, False, a1f, b1), cr("p1b", hi, True, a1f, b1))
            p1_f50 = cr("p1", mid, False, a1f, b1)
            # phase 2 of period p: from near t0 + T/2 to near t0 + T
            a2, b2 = t0 + T / 2 - 30e-9, t0 + T + 60e-9
            p2e_beg = min(cr("p2e", lo, True, a2, b2), cr("p2eb", hi, False, a2, b2))
            p2e_r50 = cr("p2e", mid, True, a2, b2)
            p2_r50 = cr("p2", mid, True, a2, b2)
            a2f = t0 + 3 * T / 4
            p2e_off = max(cr("p2e", lo, False, a2f, b2), cr("p2eb", hi, True, a2f, b2))
            p2_beg_off = min(cr("p2", hi, False, a2f, b2), cr("p2b", lo, True, a2f, b2))
            p2_off = max(cr("p2", lo, False, a2f, b2), cr("p2b", hi, True, a2f, b2))
            p2_f50 = cr("p2", mid, False, a2f, b2)
            # phase 1 of period p+1
            a3, b3 = t0 + T - 30e-9, t0 + T + T / 4
            p1e_beg_next = min(cr("p1e", lo, True, a3, b3), cr("p1eb", hi, False, a3, b3))
            p1e_r50_next = cr("p1e", mid, True, a3, b3)
            per["gap12"].append(p2e_beg - p1_off)
            per["gap21"].append(p1e_beg_next - p2_off)
            per["gap50_12"].append(p2e_r50 - p1_f50)
            per["gap50_21"].append(p1e_r50_next - p2_f50)
            per["el1"].append(p1_beg_off - p1e_off)
            per["el2"].append(p2_beg_off - p2e_off)
            per["ef1"].append(p1_r50 - p1e_r50)
            per["ef2"].append(p2_r50 - p2e_r50)
            per["p2w"].append(p2_f50 - p2_r50)
            per["p1w"].append(p1_f50 - p1_r50)
        ns = {k: 1e9 * min(v) for k, v in per.items()}
        for k, v in ns.items():
            out[f"{k}_{label}_ns"] = v
        out[f"reset_high_max_{label}_v"] = rhi
        out[f"reset_bar_min_{label}_v"] = rlo
        worst["gap_min_ns"] = min(worst["gap_min_ns"], ns["gap12"], ns["gap21"])
        worst["gap50_min_ns"] = min(worst["gap50_min_ns"], ns["gap50_12"], ns["gap50_21"])
        worst["early_late_min_ns"] = min(worst["early_late_min_ns"], ns["el1"], ns["el2"])
        worst["early_first_min_ns"] = min(worst["early_first_min_ns"], ns["ef1"], ns["ef2"])
        worst["p2_width_min_ns"] = min(worst["p2_width_min_ns"], ns["p2w"])
        worst["p1_width_min_ns"] = min(worst["p1_width_min_ns"], ns["p1w"])
        worst["reset_high_max_v"] = max(worst["reset_high_max_v"], rhi)
        worst["reset_bar_min_v"] = min(worst["reset_bar_min_v"], rlo)
    # supply current of copy A over whole periods (ngspice: current into the source's + node is positive)
    m = (t >= P_FIRST * T) & (t <= (P_LAST + 1) * T)
    tw, span = t[m], t[m][-1] - t[m][0]
    for name in ("i(vdda)", "i(vddda)"):
        if np.ptp(col[name][m]) == 0:
            fail(f"{name} is flat over periods {P_FIRST + 1} to {P_LAST + 1}: the copy draws no switching current")
    idd = -np.trapezoid(col["i(vdda)"][m], tw) / span
    iddd = -np.trapezoid(col["i(vddda)"][m], tw) / span
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    for k, v in worst.items():
        print(f"{k} = {v:.4g}")
    print(f"idd_clk_ua = {idd * 1e6:.4g}")
    print(f"iddd_clk_ua = {iddd * 1e6:.4g}")
    print("clk_ok = 1")


if __name__ == "__main__":
    main()
