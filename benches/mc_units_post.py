#!/usr/bin/env python3
"""Post-script of benches/mc_units.sp: each of the 14 units' transferred charge, one mismatch sample a run.

The bench. rv_array with its own switches, unit latches, gating and phase logic, its drawn
unit capacitors (rv_caparray, simulated from the layout's extraction), and the buses joined to OUT through both
rv_bsw as in spice/ramvox.sp (with the stage's 100 fF bus wire loads). Each phase (P1E,
P1, P2E, P2, their complements) and RSTH comes from an inverter of the kit's sg13_hv devices sized as rv_clkgen's
last stage and driven by a source with 0.5 ns edges: real edges into the array's real load, at the 50 % crossings
that rv_clkgen gives at tt (benches/clk.sp, copy A, after CLK falls: P1E 13.2 to 182.1 ns, P1 16.3 to 185.4 ns,
P2E 189.9 to 359.6 ns, P2 193.1 to 362.9 ns). rv_clkgen itself is left out to keep 20 seeds cheap; its gap under
mismatch is bench mc_clk.

The op-amp's virtual ground. X is tied to the VCMI reference through the 0 V source VQX: a measurement, not an
amplifier. In the stage the op-amp holds X at VCMI (loop gain >= 80 dB, so X moves by well under 1 mV) and the
charge that S_X lets out of B in phi2 ends on CH; here it ends in VQX, and the time integral of i(VQX) is that
charge. OUT is held by an ideal source (the op-amp's output once settled) at VREFN = 0.65 V, the code-0 level: the
units sampled at VREFN then move by nothing and the transfer carries only the selected unit's charge, which keeps
the simulator's error small against it. With X and OUT both held CH carries no charge.

Sequence. RSTH for 40 ns (latches open, every data bit 0); period 1 (from T) with no unit selected, the reference;
periods 2 to 15 with one unit selected in turn (unit k in period k + 2); in period 15's phi2 unit 0 is selected
again, so every measured period's phi2 sees one unit selected next (the last period differed by 0.09 fC without).
A data bit changes 205 ns after the period starts, in phi2 after P2D (193.1 + 2.5 ns), while every unit is on both
buses and its latch is open: each unit's charge is then apart from what a select edge does to B while it is
sampled (rv_dwa changes the selects 1 ns after CLK rises, 5 ns before P1E falls: review R7). The data bits come
from the kit's sg13g2_buf_2 on VDDD, as rv_dwa's outputs do in the stage (review R8, R21), fed by sources with
0.5 ns edges.

X and OUT stay held (review R21): the figure is each unit's charge, which only an ideal virtual ground measures
apart from the rest of the stage; with the op-amp it would land on CH, and CH's own mismatch and the op-amp's
finite gain would enter every unit's figure alike.

The figures. Charge of period p: the trapezoid integral of i(VQX) over the time points in [p + 1/4, p + 5/4] T
(mid phi1 to mid phi1, S_X open at both ends), over the simulator's own points: trap leaves a point-to-point ripple
on a source's current that cancels over whole steps, and an interpolated end point would cut it. Unit k's charge
qK_fc = Q(period 1) - Q(period k + 2) = Cu[k] (VREFP - VREFN) in fC, 306 fC for a unit of 153.0 fF extracted
(151.6 fF of MIM, 1.4 fF of wiring from its plate to B): the switches' injection and B's parasitics are in both
periods and cancel. Printed: q0_fc .. q13_fc (what the
real-number model takes per seed), qref_fc (the reference period's own charge), q_mean_fc, q_sigma_pct (standard
deviation of the 14 over their mean), and q_dev_max_pct: the largest |qK - mean| over the mean, in %, the row's
figure (mc_unit_match). Simulator: trap, reltol 1e-3, KLU; without mismatch the 14 charges came out within
0.031 % of their mean (the run's numerical floor; reltol 1e-4 costs 2.6 times the CPU).

Fails (message, exit 1) on a missing, garbled, truncated or non-finite file (py/wrdata.py), a missing vector, time
that goes backwards, a run that ends before the last window, a window without exactly one P2E pulse (no transfer,
or a phase edge on a window's end), and a mean unit charge under 1 fC (nothing transferred: a dead bench gives no
figure). A single unit that transfers nothing is a figure (q_dev_max_pct near 100 %), which fails the row.
Known-answer tests: tests/test_mc_units_post.py.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from wrdata import read_run, run_post, supply_voltage  # noqa: E402

T = 354.308e-9
UNITS = 14
REF = 1                      # the reference period; unit k in period k + 2
START, END = 0.25, 1.25      # a window, in periods after the period's start
VSWING = 2.0                 # VREFP - VREFN


def window_charge(t, i, p2e, vdd, p):
    """Charge into VQX over period p's window, over the simulator's own points; one P2E pulse inside."""
    a, b = (p + START) * T, (p + END) * T
    m = (t >= a) & (t <= b)
    if m.sum() < 3:
        raise ValueError(f"period {p}: fewer than 3 points in its window")
    high = p2e[m] > vdd / 2
    if high[0] or high[-1]:
        raise ValueError(f"period {p}: P2E is high at an end of the window [{a:g}, {b:g}] s")
    rises = int(np.sum(high[1:] & ~high[:-1]))
    if rises != 1:
        raise ValueError(f"period {p}: {rises} P2E pulses in the window, not one")
    return float(np.trapezoid(i[m], t[m]))


def main():
    vdd = supply_voltage()
    d = read_run("mc_units.dat")
    absent = [n for n in ("time", "i(vqx)", "v(p2e)") if n not in d]
    if absent:
        raise ValueError(f"mc_units.dat lacks {', '.join(absent)}")
    t, i, p2e = d["time"], d["i(vqx)"], d["v(p2e)"]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    last = REF + UNITS + END
    if t[-1] < last * T * (1 - 1e-9):
        raise ValueError(f"the run ends at {t[-1]:g} s, before the last window ends ({last * T:g} s)")
    qref = window_charge(t, i, p2e, vdd, REF)
    q = np.array([qref - window_charge(t, i, p2e, vdd, REF + 1 + k) for k in range(UNITS)]) * 1e15
    mean = float(np.mean(q))
    if not mean > 1.0:
        raise ValueError(f"the mean unit charge is {mean:g} fC: no unit transferred charge")
    for k, v in enumerate(q):
        print(f"q{k}_fc = {v:.6f}")
    print(f"qref_fc = {qref * 1e15:.6f}")
    print(f"q_mean_fc = {mean:.6f}")
    print(f"cu_mean_ff = {mean / VSWING:.6f}")
    print(f"q_sigma_pct = {100 * float(np.std(q, ddof=1)) / mean:.5f}")
    print(f"q_dev_max_pct = {100 * float(np.max(np.abs(q - mean))) / mean:.5f}")


if __name__ == "__main__":
    run_post(main, "mc_units_post")
