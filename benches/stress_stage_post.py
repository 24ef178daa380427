#!/usr/bin/env python3
"""Post-script of benches/stress_stage.sp: each bootstrapped gate's largest voltage above the lower of its
switch's two terminals (its gate-to-channel stress), after reset. BS_P joins BUSP and OUT, BS_N BUSN and OUT.
Prints vgch_p_max_v, vgch_n_max_v and vgch_max_v (the larger).

Fails (message, exit 1) on a missing, garbled, truncated or non-finite stress_stage.dat (py/wrdata.py), a missing
vector, a run that ends before the deck's 25 periods, a bootstrapped gate that does not switch (swing under 1 V
after reset) and an OUT that does not follow the full-scale steps (swing under 1 V): a flat gate or OUT would
print a small stress that passes (review R5). Known-answer tests: tests/test_post_stress_stage.py."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from wrdata import read_run, run_post  # noqa: E402

T = 1 / 2.8224e6
RESET = 4
END = 25                 # the deck's .tran 2n {25*T}
MIN_SWING = 1.0          # V: a gate that switches goes from about 0 to IN + 2.5 V; OUT steps by about 2 V
VECTORS = ("time", "v(out)", "v(xdut.busp)", "v(xdut.busn)", "v(xdut.xcore.xbsp.g)", "v(xdut.xcore.xbsn.g)")


def gate_stress(g, a, b):
    return float(np.max(g - np.minimum(a, b)))


def main():
    d = read_run("stress_stage.dat")
    absent = [n for n in VECTORS if n not in d]
    if absent:
        raise ValueError(f"stress_stage.dat lacks {', '.join(absent)}")
    t = d["time"]
    if t[-1] < END * T * (1 - 1e-6):
        raise ValueError(f"the run ends at {t[-1]:g} s, before period {END}")
    keep = t > RESET * T
    if keep.sum() < 10:
        raise ValueError("no data after reset")
    for name, label in (("v(xdut.xcore.xbsp.g)", "BS_P's gate"), ("v(xdut.xcore.xbsn.g)", "BS_N's gate"),
                        ("v(out)", "OUT")):
        swing = float(np.ptp(d[name][keep]))
        if swing < MIN_SWING:
            raise ValueError(f"{label} swings {swing:.3f} V after reset (under {MIN_SWING:g} V): "
                             "the stage does not switch or convert")
    out, bp, bn = d["v(out)"][keep], d["v(xdut.busp)"][keep], d["v(xdut.busn)"][keep]
    p = gate_stress(d["v(xdut.xcore.xbsp.g)"][keep], bp, out)
    n = gate_stress(d["v(xdut.xcore.xbsn.g)"][keep], bn, out)
    print(f"vgch_p_max_v = {p:.4f}")
    print(f"vgch_n_max_v = {n:.4f}")
    print(f"vgch_max_v = {max(p, n):.4f}")


if __name__ == "__main__":
    run_post(main, "stress_stage_post")
