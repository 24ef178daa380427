#!/usr/bin/env python3
"""Post-script of benches/bus.sp (review R19): the lowest voltage of BUSN and of the unit plates A0, A7, A13 from
RST's release to the end (bus_low_min_v), and where it falls (bus_low_at_periods, periods after release).

Fails (message, exit 1) on a missing, garbled, short or non-finite bus.dat, and on a stage that does not convert
code 0 (OUT's last phi1 sample more than 50 mV from 1.65 - 1 V): a dead stage has no switching to judge."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from wrdata import read_run, run_post  # noqa: E402

T = 1 / 2.8224e6
RESET, PERIODS = 4, 10
LEVEL_0, LEVEL_TOL = 0.65, 0.05
NODES = ["v(xdut.busn)", "v(xdut.xcore.a0)", "v(xdut.xcore.a7)", "v(xdut.xcore.a13)"]


def main():
    d = read_run("bus.dat")
    t = d["time"]
    if t[-1] < PERIODS * T * (1 - 1e-6):
        raise ValueError(f"the run ends after {t[-1]:g} s, before {PERIODS} periods")
    out_last = np.interp((PERIODS - 1 + 0.25) * T, t, d["v(out)"])
    if abs(out_last - LEVEL_0) > LEVEL_TOL:
        raise ValueError(f"OUT is {out_last:.4f} V in the last phi1, not near code 0's {LEVEL_0} V: the stage "
                         "does not convert")
    after = t > RESET * T + 1e-9
    low = np.min([d[n][after] for n in NODES], axis=0)
    k = int(np.argmin(low))
    print(f"bus_low_min_v = {low[k]:.4f}")
    print(f"bus_low_at_periods = {t[after][k] / T - RESET:.3f}")


if __name__ == "__main__":
    run_post(main, "bus_post")
