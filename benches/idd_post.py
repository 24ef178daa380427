#!/usr/bin/env python3
"""Post-script of benches/idd.sp: mean supply current, VDD plus VDDD, over periods 14 to 44 (after start-up),
by rvmeas.mean_current. ngspice's source current is positive into the + node, so the supplies' is negative.
Prints idd_ma and iddd_ma. Fails (message, exit 1) on a missing, garbled, truncated or non-finite idd.dat
(py/wrdata.py), a run that ends before period 44 and a flat VDD current (a stage that does not switch; review R5)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from rvmeas import mean_current  # noqa: E402
from wrdata import read_run, run_post  # noqa: E402

T = 1 / 2.8224e6
START, END = 14, 44


def main():
    d = read_run("idd.dat")
    t = d["time"]
    if t[-1] < END * T * (1 - 1e-6):
        raise ValueError(f"the run ends at {t[-1]:g} s, before period {END}")
    if np.ptp(d["i(vdd)"][t >= START * T]) == 0:
        raise ValueError(f"i(vdd) is flat from period {START} on: the stage does not switch")
    i_vdd = -mean_current(t, d["i(vdd)"], START * T)
    i_vddd = -mean_current(t, d["i(vddd)"], START * T)
    print(f"idd_ma = {(i_vdd + i_vddd) * 1e3:.4f}")
    print(f"iddd_ma = {i_vddd * 1e3:.5f}")


if __name__ == "__main__":
    run_post(main, "idd_post")
