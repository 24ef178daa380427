#!/usr/bin/env python3
"""Post-script of benches/idd.sp: mean supply current, VDD plus VDDD, over periods 14 to 44 (after start-up),
by rvmeas.mean_current. ngspice's source current is positive into the + node, so the supplies' is negative.
Prints idd_ma and iddd_ma. Fails (message, exit 1) on a missing, garbled, truncated or non-finite idd.dat
(py/wrdata.py), a run that ends before period 44 and a flat VDD current (a stage that does not switch; review R5).

Review R16: a stage that does not convert draws less current and would read as met. AOUT's mean over the window
must lie within 50 mV of the mean level of the codes that reach it there: the deck's code stream (the d_source
file of benches/idd.sp, tests/cases/NAME.codes), code k[n] at OUT in period 6 + n (presented from period 4 + n, the
transfer two periods later) and at AOUT one period later (the RC filter's 320 ns), Vlev(k) = 1.65 + (k - 7)/7 V
(doc/design.md). The DCT and RC poles have unity gain at DC, so only the window's two ends differ (a few mV)."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from dsrc import read_codes  # noqa: E402
from rvmeas import mean_current  # noqa: E402
from wrdata import read_run, run_post  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "benches", "idd.sp")
T = 1 / 2.8224e6
START, END = 14, 44
LAG = 7                  # code k[n] reaches AOUT in period n + LAG
LEVEL_TOL = 0.05


def stream():
    """The codes of the deck's d_source file (build/cases/NAME.dsrc is made from tests/cases/NAME.codes)."""
    m = re.search(r'input_file="\$ROOT/build/cases/([\w.-]+)\.dsrc"', open(DECK).read())
    if not m:
        raise ValueError(f"{DECK}: no d_source input_file build/cases/NAME.dsrc")
    return read_codes(os.path.join(ROOT, "tests", "cases", m.group(1) + ".codes"))


def expected_aout(codes):
    """The mean level (V) of the codes that reach AOUT from period START to END."""
    window = codes[START - LAG:END - LAG]
    if len(window) != END - START:
        raise ValueError(f"the stream has {len(codes)} codes, fewer than the window's {END - LAG}")
    return 1.65 + (float(np.mean(window)) - 7) / 7


def main():
    d = read_run("idd.dat")
    t = d["time"]
    if t[-1] < END * T * (1 - 1e-6):
        raise ValueError(f"the run ends at {t[-1]:g} s, before period {END}")
    if np.ptp(d["i(vdd)"][t >= START * T]) == 0:
        raise ValueError(f"i(vdd) is flat from period {START} on: the stage does not switch")
    m = (t >= START * T) & (t <= END * T)
    aout, want = float(np.mean(d["v(aout)"][m])), expected_aout(stream())
    if abs(aout - want) > LEVEL_TOL:
        raise ValueError(f"AOUT's mean from period {START} to {END} is {aout:.4f} V, not within "
                         f"{LEVEL_TOL * 1e3:.0f} mV of the codes' {want:.4f} V: the stage does not convert")
    i_vdd = -mean_current(t, d["i(vdd)"], START * T)
    i_vddd = -mean_current(t, d["i(vddd)"], START * T)
    print(f"idd_ma = {(i_vdd + i_vddd) * 1e3:.4f}")
    print(f"iddd_ma = {i_vddd * 1e3:.5f}")


if __name__ == "__main__":
    run_post(main, "idd_post")
