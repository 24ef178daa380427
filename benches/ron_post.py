#!/usr/bin/env python3
"""Post-script of benches/ron.sp: each switch's Ron at mid-P2 of the second period at each of the nine OUT levels
(the deck's schedule: reset 4 periods, then 2 periods a level), with the deck's 50 uA test current; prints every
Ron, var_p_pct, var_n_pct, var_pct (the worse, rvmeas.ron_var_pct) and ron_max_ohm.

Fails (message, exit 1) on a missing, garbled, truncated or non-finite ron.dat (py/wrdata.py), a missing vector, a
run that ends early, OUT off the deck's levels (0.65 to 2.65 V in steps of 0.25 V: a flat or missing OUT) and a
Ron that is not positive (a bus that does not carry the test current through its switch) (review R5), and a Ron
above 2 kOhm, four times the 500 Ohm that rv_bsw is sized for: a switch that does not close (review R16).
Known-answer tests: tests/test_post_ron.py."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from rvmeas import ron_var_pct  # noqa: E402
from wrdata import read_run, run_post  # noqa: E402

T = 1 / 2.8224e6
I_TEST = 50e-6
LEVELS, PERIODS, RESET = 9, 2, 4
MID_P2 = T / 2 + 88e-9
OUT_FIRST, OUT_STEP, OUT_TOL = 0.65, 0.25, 0.01     # the deck's OUT levels (an ideal source)
RON_MAX = 2e3            # Ohm: above it the switch is not on


def sample_times():
    return [(RESET + PERIODS * k + PERIODS - 1) * T + MID_P2 for k in range(LEVELS)]


def rons(t, vout, vbus):
    times = sample_times()
    if times[-1] > t[-1]:
        raise ValueError(f"the run ends at {t[-1]:g} s, before the last level's sample")
    return (np.interp(times, t, vbus) - np.interp(times, t, vout)) / I_TEST


def main():
    d = read_run("ron.dat")
    absent = [n for n in ("time", "v(out)", "v(busp)", "v(busn)") if n not in d]
    if absent:
        raise ValueError(f"ron.dat lacks {', '.join(absent)}")
    t = d["time"]
    if t[-1] < sample_times()[-1]:
        raise ValueError(f"the run ends at {t[-1]:g} s, before the last level's sample")
    vout = np.interp(sample_times(), t, d["v(out)"])
    for k, v in enumerate(vout):
        want = OUT_FIRST + OUT_STEP * k
        if abs(v - want) > OUT_TOL:
            raise ValueError(f"OUT is {v:.4f} V at level {k}'s sample, not the deck's {want:.2f} V")
    rp = rons(t, d["v(out)"], d["v(busp)"])
    rn = rons(t, d["v(out)"], d["v(busn)"])
    for name, r in (("BS_P", rp), ("BS_N", rn)):
        if np.any(r <= 0):
            k = int(np.flatnonzero(r <= 0)[0])
            raise ValueError(f"{name}'s Ron at level {k} is {r[k]:.3f} Ohm: its bus is not above OUT by the test "
                             "current's drop")
        if np.any(r > RON_MAX):
            k = int(np.argmax(r))
            raise ValueError(f"{name}'s Ron at level {k} is {r[k]:.1f} Ohm, above {RON_MAX:.0f} Ohm: the switch "
                             "does not close")
    for k in range(LEVELS):
        print(f"ron_p_{k} = {rp[k]:.3f}")
        print(f"ron_n_{k} = {rn[k]:.3f}")
    vp, vn = ron_var_pct(rp), ron_var_pct(rn)
    print(f"var_p_pct = {vp:.4f}")
    print(f"var_n_pct = {vn:.4f}")
    print(f"var_pct = {max(vp, vn):.4f}")
    print(f"ron_max_ohm = {max(rp.max(), rn.max()):.3f}")


if __name__ == "__main__":
    run_post(main, "ron_post")
