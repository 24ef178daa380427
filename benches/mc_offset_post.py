#!/usr/bin/env python3
"""Post-script of benches/mc_offset.sp: rv_ota's input-referred offset, one mismatch sample a run.

The bench. rv_ota with its real bias from rv_bias (10 uA into IBIAS from VDD), INP at VCMI =
1.1 V, OUT fed back to INN through a DC source VS (OUT = INN + VS), as the stage's loop holds X = INN at VCMI. A DC
sweep of VS over -0.45, 0.55 and 1.55 V puts OUT at about 0.65, 1.65 and 2.65 V (the ends and middle of the
swing) on the same sample. The offset is where the loop leaves the inverting input: vos = V(INN) - V(INP), in mV;
it holds the part OUT/A0 of the finite gain (about 40 uV at 2.65 V with A0 >= 90 dB), which the stage sees too.

Why it matters. In phi1 S_CM holds B at VCMI; in phi2 the op-amp holds B = X at VCMI + vos. The charge balance of
the transfer then gives OUT = sum(Cu Vs)/Cin + (1 + C_B/Cin) vos: every level moves by the same 1.05 vos, so the
span (code 14 minus code 0), the tone's amplitude and the SNDR do not see it; it moves the output's DC level and
the swing that the op-amp and the bootstrapped switches work over.

Printed: vos_mv (OUT at 1.65 V, the row's figure), vos_out065_mv and vos_out265_mv. Fails (message, exit 1) on a
missing, garbled, truncated or non-finite file (py/wrdata.py), a missing vector, a sweep that is not the three
points, INP away from 1.1 V, and an OUT more than 50 mV from its target (the loop not in its linear range: no
offset can be read). Known-answer tests: tests/test_mc_offset_post.py.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from wrdata import read_run, run_post  # noqa: E402

VCMI = 1.1
SWEEP = (-0.45, 0.55, 1.55)
NAMES = ("vos_out065_mv", "vos_mv", "vos_out265_mv")


def main():
    d = read_run("mc_offset.dat")
    absent = [n for n in ("v(out)", "v(inn)", "v(inp)") if n not in d]
    if absent:
        raise ValueError(f"mc_offset.dat lacks {', '.join(absent)}")
    scale = next(iter(d))
    vs = d[scale]
    if len(vs) != len(SWEEP) or not np.allclose(vs, SWEEP, atol=1e-9):
        raise ValueError(f"the sweep is {list(vs)}, not {list(SWEEP)}")
    out, inn, inp = d["v(out)"], d["v(inn)"], d["v(inp)"]
    if np.max(np.abs(inp - VCMI)) > 1e-6:
        raise ValueError(f"INP is {inp} V, not VCMI = {VCMI} V")
    for k, s in enumerate(SWEEP):
        target = VCMI + s
        if abs(out[k] - target) > 0.05:
            raise ValueError(f"OUT is {out[k]:.4f} V with VS = {s} V, more than 50 mV from {target:.2f} V: "
                             "the loop is not in its linear range")
    for name, vos in zip(NAMES, (inn - inp) * 1e3):
        print(f"{name} = {vos:.5f}")


if __name__ == "__main__":
    run_post(main, "mc_offset_post")
