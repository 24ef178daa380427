#!/usr/bin/env python3
"""Post-script of benches/startup.sp (design-review F6).

OUT is sampled at the middle of each phi1 after RST release (4 periods). Prints settled_periods (periods
after release until OUT stays within 1 mV of its last sample), reset_out_err_mv (OUT minus VCMI just before
release) and vgate_max_v (the largest voltage on either bootstrapped gate over the whole run). A final level more
than 50 mV from code 11's (1.65 + 4/7 V) is a stage that does not convert, and fails the script (review R5: a
flat OUT counted as settled at once).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from wrdata import read_run, run_post  # noqa: E402

T = 1 / 2.8224e6
RESET = 4
VCMI = 1.1
LEVEL_11 = 1.65 + 4 / 7
LEVEL_TOL = 0.05


def main():
    d = read_run("startup.dat")
    t, out = d["time"], d["v(out)"]
    n_end = int(np.floor(t[-1] / T + 1e-9))
    if n_end < RESET + 12:
        raise ValueError(f"the run ends after {t[-1]:g} s, too short")
    samples = np.array([np.interp((n + 0.25) * T, t, out) for n in range(RESET, n_end)])
    final = samples[-1]
    if abs(final - LEVEL_11) > LEVEL_TOL:
        raise ValueError(f"OUT ends at {final:.4f} V, not near code 11's level {LEVEL_11:.4f} V: "
                         "the stage does not convert")
    off = np.abs(samples - final) > 1e-3
    if off[-2]:
        raise ValueError("OUT has not settled within 1 mV by the end of the run")
    settled = int(np.flatnonzero(off)[-1] + 1) if off.any() else 0
    reset_err = (np.interp(RESET * T - 2e-9, t, out) - VCMI) * 1e3
    vg = max(np.max(d["v(xdut.xcore.xbsp.g)"]), np.max(d["v(xdut.xcore.xbsn.g)"]))
    print(f"settled_periods = {settled}")
    print(f"final_level_v = {final:.5f}")
    print(f"reset_out_err_mv = {reset_err:.3f}")
    print(f"vgate_max_v = {vg:.4f}")


if __name__ == "__main__":
    run_post(main, "startup_post")
