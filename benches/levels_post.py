#!/usr/bin/env python3
"""Post-script of benches/levels.sp: the 15 settled code levels and the full-scale span (review F1).

Code k[n] is presented in period 4+n, sampled in phi1 of period 5+n and transferred in phi2 of period 5+n, so
the level after code k[n]'s transfer is OUT in the middle of phi1 of period 6+n. Each code is held
SETTLE + SAMPLES periods (py/stair.py: 0 + 2). From its first transfer on, a code's levels follow the recursion
y[n] = p y[n-1] + (1 - p) v, whatever level the code before left, so the level before its first transfer and
its own two levels are three consecutive levels y1, y2, y3 of it: its settled level is
v = y3 - (y3 - y2)^2 / ((y3 - y2) - (y2 - y1)) with p = (y3 - y2) / (y2 - y1). These are the largest steps of
the recursion, so the numerical noise of the levels counts least (the first transfer follows the same p: 0.33257
against 0.33258 from the next two, levels at tt, 2026-12-23). Where y3 - y2 is below 2 uV the code has settled by
itself and v = y3. A p outside
0..0.8 is no charge transfer and fails the script. Prints level_K_v, p_max, span_v (code 14 minus code 0) and
span_err_mv (span minus 2 V). A flat OUT (under 10 mV of swing: nothing converted) fails the script too (review R5).
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "py"))
from stair import end_level, spans  # noqa: E402
from wrdata import read_run, run_post  # noqa: E402

T = 1 / 2.8224e6
SETTLE = 0
SAMPLES = 2
FIRST = 6          # period whose phi1 shows the level after code k[0]
FLAT_V = 10e-3


def main():
    d = read_run("levels.dat")
    t, out = d["time"], d["v(out)"]
    if np.ptp(out) < FLAT_V:
        raise ValueError(f"OUT is flat (swing {np.ptp(out) * 1e3:.3f} mV): the stage does not convert")
    levels, pmax = {}, 0.0
    for k, first, count in spans(SETTLE, SAMPLES):
        # the level before the code's first transfer, then the code's own levels
        times = [(FIRST + n + 0.25) * T for n in range(first - 1, first + count)]
        if times[-1] > t[-1]:
            raise ValueError(f"the run ends before code {k}'s samples ({times[-1]:g} s)")
        y1, y2, y3 = np.interp(times[-3:], t, out)
        try:
            levels[k], p = end_level(y1, y2, y3)
        except ValueError as e:
            raise ValueError(f"code {k}: {e}") from None
        if p is not None:
            pmax = max(pmax, p)
    for k, v in levels.items():
        print(f"level_{k}_v = {v:.6f}")
    print(f"p_max = {pmax:.4f}")
    span = levels[14] - levels[0]
    print(f"span_v = {span:.6f}")
    print(f"span_err_mv = {(span - 2.0) * 1e3:.4f}")


if __name__ == "__main__":
    run_post(main, "levels_post")
