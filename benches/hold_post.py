#!/usr/bin/env python3
"""Post-script of benches/hold.sp (design-review F2): the units' gating inputs against the sampling windows.

A window runs from P1E rising to 1 ns after P1 falls. Every crossing of vdd/2 by a unit's latched data bit DL[i]
after reset is compared with the windows: its margin is its distance to the nearest window edge, negative when
it lies inside. Prints margin_ns (the smallest), crossings and windows. Fails when the data, a window or any
crossing is missing: a run where no unit's data changed tests nothing. Also fails (message, exit 1) on a garbled,
truncated or non-finite hold.dat (py/wrdata.py), a missing vector, a run that ends before the deck's 16 periods
and a missing or bad SIGNOFF_VDD (the vdd/2 threshold; review R5). Known-answer tests: tests/test_post_hold.py.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from wrdata import read_run, run_post, supply_voltage  # noqa: E402

AFTER_P1 = 1e-9
T = 1 / 2.8224e6
END = 16                 # the deck's .tran 2n {16*T} 0 10n
UNITS = 14


def crossings(t, v, level, rising=None):
    """Interpolated times where v crosses level (rising only, falling only, or both)."""
    above = v > level
    idx = np.flatnonzero(above[1:] != above[:-1])
    out = []
    for i in idx:
        if rising is not None and bool(above[i + 1]) != rising:
            continue
        out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def windows(t, p1e, p1, vdd):
    starts = crossings(t, p1e, vdd / 2, rising=True)
    ends = crossings(t, p1, vdd / 2, rising=False) + AFTER_P1
    pairs = []
    for a in starts:
        later = ends[ends > a]
        if len(later):
            pairs.append((a, later[0]))
    return pairs


def margins(times, wins):
    out = []
    for tq in times:
        best = np.inf
        for a, b in wins:
            if a <= tq <= b:
                best = min(best, -min(tq - a, b - tq))
            else:
                best = min(best, abs(tq - a), abs(tq - b)) if best >= 0 else best
        out.append(best)
    return np.array(out)


def main():
    vdd = supply_voltage()
    d = read_run("hold.dat")
    wanted = ["time", "v(xdut.p1e)", "v(xdut.p1)"] + [f"v(xdut.xcore.xarr.xu{i}.dl)" for i in range(UNITS)]
    absent = [n for n in wanted if n not in d]
    if absent:
        raise ValueError(f"hold.dat lacks {', '.join(absent)}")
    t = d["time"]
    if t[-1] < END * T * (1 - 1e-6):
        raise ValueError(f"the run ends at {t[-1]:g} s, before period {END}")
    wins = windows(t, d["v(xdut.p1e)"], d["v(xdut.p1)"], vdd)
    if len(wins) < 4:
        raise ValueError(f"only {len(wins)} sampling windows found")
    release = 4 * T
    times = []
    for i in range(UNITS):
        q = d[f"v(xdut.xcore.xarr.xu{i}.dl)"]
        c = crossings(t, q, vdd / 2)
        times += [x for x in c if x > release]
    if not times:
        raise ValueError("no unit's latch output changed after reset: the run tests nothing")
    m = margins(np.array(times), wins)
    print(f"windows = {len(wins)}")
    print(f"crossings = {len(times)}")
    print(f"inside = {int(np.sum(m < 0))}")
    print(f"margin_ns = {np.min(m) * 1e9:.3f}")


if __name__ == "__main__":
    run_post(main, "hold_post")
