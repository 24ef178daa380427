#!/usr/bin/env python3
"""Post-script of benches/pm.sp: phase margin and crossover of the loop gains T1 (phi1) and T2 (phi2) that the
deck wrote (Tian's T, complex, against frequency), by rvmeas.phase_margin. Prints pm1_deg, fc1_mhz, pm2_deg,
fc2_mhz and pm_deg, the smaller margin.

Fails (message, exit 1) on a missing, garbled, truncated or non-finite pm.dat (py/wrdata.py), a missing or real (not
complex) loop gain, a sweep that does not span the deck's 10 Hz to 1 GHz, a flat |T| and a |T| that never
crosses 1 (review R5). Known-answer tests: tests/test_post_pm.py."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from rvmeas import phase_margin  # noqa: E402
from wrdata import read_run, run_post  # noqa: E402


F_START, F_STOP = 10.0, 1e9          # the deck's sweep: ac dec 40 10 1e9


def main():
    d = read_run("pm.dat")
    absent = [n for n in ("frequency", "t1", "t2") if n not in d]
    if absent:
        raise ValueError(f"pm.dat lacks {', '.join(absent)}")
    f = d["frequency"].real
    if f[0] > F_START * (1 + 1e-6) or f[-1] < F_STOP * (1 - 1e-6):
        raise ValueError(f"the sweep spans {f[0]:g} to {f[-1]:g} Hz, not the deck's {F_START:g} to {F_STOP:g} Hz")
    res = {}
    for k in ("1", "2"):
        tk = d[f"t{k}"]
        if not np.iscomplexobj(tk):
            raise ValueError(f"t{k} is real: the deck writes the complex loop gain (two columns)")
        if np.ptp(np.abs(tk)) == 0:
            raise ValueError(f"|t{k}| is flat over the sweep: no loop gain")
        try:
            res[k] = phase_margin(f, tk)
        except ValueError as e:
            raise ValueError(f"t{k}: {e}") from None
    for k, (pm, fc) in res.items():          # nothing is printed unless both margins are taken
        print(f"pm{k}_deg = {pm:.3f}")
        print(f"fc{k}_mhz = {fc / 1e6:.3f}")
    print(f"pm_deg = {min(pm for pm, _ in res.values()):.3f}")


if __name__ == "__main__":
    run_post(main, "pm_post")
