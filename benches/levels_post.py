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


def settled_levels(sample):
    """{code: settled level} and the largest p, from sample(n): OUT after code n's transfer (n = -1: before the
    first code's), for the codes of py/stair.py's stream (SETTLE, SAMPLES)."""
    levels, pmax = {}, 0.0
    for k, first, count in spans(SETTLE, SAMPLES):
        # the level before the code's first transfer, then the code's own levels
        y1, y2, y3 = (sample(n) for n in range(first - 1, first + count)[-3:])
        try:
            levels[k], p = end_level(y1, y2, y3)
        except ValueError as e:
            raise ValueError(f"code {k}: {e}") from None
        if p is not None:
            pmax = max(pmax, p)
    return levels, pmax


def transistor_levels(t, out):
    """settled_levels of the stage's OUT in the middle of phi1 of period FIRST + n (levels.dat's time and v(out))."""
    if np.ptp(out) < FLAT_V:
        raise ValueError(f"OUT is flat (swing {np.ptp(out) * 1e3:.3f} mV): the stage does not convert")

    def sample(n):
        at = (FIRST + n + 0.25) * T
        if at > t[-1]:
            raise ValueError(f"the run ends before {at:g} s")
        return float(np.interp(at, t, out))
    return settled_levels(sample)


def report(levels, pmax):
    lines = [f"level_{k}_v = {v:.6f}" for k, v in levels.items()]
    span = levels[14] - levels[0]
    lines += [f"p_max = {pmax:.4f}", f"span_v = {span:.6f}", f"span_err_mv = {(span - 2.0) * 1e3:.4f}"]
    return "\n".join(lines)


def main():
    d = read_run("levels.dat")
    print(report(*transistor_levels(d["time"], d["v(out)"])))


if __name__ == "__main__":
    run_post(main, "levels_post")
