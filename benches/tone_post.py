#!/usr/bin/env python3
"""tone_post: a sine fitted to AOUT over one cycle of the 17.64 kHz -1 dBFS tone, from the two halves that
py/tone_bench.py runs at once.

    python3 benches/tone_post.py A.dat B.dat

The cycle is codes 12..171 of tests/cases/tone_m1dbfs_17k_short.codes (160 periods, f0 = fs/160). Half a runs codes
0..93 and half b codes 80..173, each from reset for 100 periods. In a run, the code presented k periods after the
reset's 4 reaches OUT two periods later (period 6 + k), so each half's window is its periods 18..97: codes 12..91
(half a) and 92..171 (half b), each after 12 codes of warm-up that the reset's offset needs to decay through the DCT
pole (p^12 = 2e-6) and the RC pole (about one period). Half b starts rv_dwa's pointer at 0, not where one long run
would have it after code 79; every unit is the same subcircuit, so on the schematic the pointer picks no level.
Half b's times are shifted by 80 T onto the cycle's.

Join check: codes 92 and 93 are in both runs (half a's periods 98..99, settled by the whole history; half b's
periods 18..19, after its warm-up). join_uv is the largest difference of AOUT there; above 100 uV the split is
not the long run it stands for, and the script fails.

Figures: AOUT is resampled on a uniform grid (16 points a period) and fitted with a sin + b cos + c at f0. Prints
tone_amp_v, tone_dc_v, amp_err_pct (against 0.8913 V times the ideal chain's gain: modulator STF, DCT pole p = 1/3,
zero-order hold, RC pole at the nominal 40 kOhm and 7 pF + 1 pF load), resid_db (rms residual over rms fitted sine)
and join_uv.
"""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "py"))
from modulator import stf  # noqa: E402
from wrdata import read_wrdata, run_post  # noqa: E402

FS = 2.8224e6
T = 1 / FS
F0 = FS / 160
P = 1 / 3
FIRST, COUNT = 18, 80           # each half's window: its periods 18..97
RUN_PERIODS = 100               # each half's length (benches/tone.sp's .tran)
OVERLAP = 2                     # periods 98..99 of half a are periods 18..19 of half b
HALVES = (("a", 0), ("b", 80))  # run folder and the first code of its stream
CODES = COUNT + 12 + OVERLAP    # codes in each half's stream: 12 of warm-up, 80 in the window, 2 of overlap
POINTS = 16                     # samples a period
JOIN_MAX_UV = 100


def ideal_gain(f):
    w = 2 * math.pi * f / FS
    dct = abs((1 - P) / (1 - P * np.exp(-1j * w)))
    hold = abs(np.sinc(f / FS))
    rc = 1 / abs(1 + 1j * 2 * math.pi * f * 40e3 * 8e-12)
    return abs(stf(f)) * dct * hold * rc


def fit(t, v):
    m = np.column_stack([np.sin(2 * math.pi * F0 * t), np.cos(2 * math.pi * F0 * t), np.ones_like(t)])
    coef, *_ = np.linalg.lstsq(m, v, rcond=None)
    return coef, v - m @ coef


def sample(d, first, count, name):
    """AOUT of one run on the grid of periods first .. first+count (POINTS a period), in the run's own time."""
    t, aout = d["time"], d["v(aout)"]
    grid = (first + np.arange(count * POINTS) / POINTS) * T
    if t[-1] < grid[-1]:
        raise ValueError(f"half {name} ends at {t[-1]:g} s, before its window does ({grid[-1]:g} s)")
    if not np.all(np.diff(t) > 0):
        raise ValueError(f"half {name}: time does not rise")
    return grid, np.interp(grid, t, aout)


def figures(runs):
    """runs: {'a': data, 'b': data} (wrdata vectors time, v(aout)). Returns the printed figures."""
    ts, vs = [], []
    for name, code0 in HALVES:
        t, v = sample(runs[name], FIRST, COUNT, name)
        ts.append(t + code0 * T)
        vs.append(v)
    _, va = sample(runs["a"], FIRST + COUNT, OVERLAP, "a")
    _, vb = sample(runs["b"], FIRST, OVERLAP, "b")
    join_uv = float(np.max(np.abs(va - vb))) * 1e6
    if join_uv > JOIN_MAX_UV:
        raise ValueError(f"the halves differ by {join_uv:.1f} uV where both show codes 92..93 (> {JOIN_MAX_UV} uV): "
                         f"the warm-up does not stand for the long run")
    (a, b, c), resid = fit(np.concatenate(ts), np.concatenate(vs))
    amp = math.hypot(a, b)
    expect = 10 ** (-1 / 20) * ideal_gain(F0)
    return {"tone_amp_v": amp, "tone_dc_v": c, "amp_err_pct": (amp / expect - 1) * 100,
            "resid_db": 20 * math.log10(np.sqrt(np.mean(resid ** 2)) / (amp / math.sqrt(2))), "join_uv": join_uv}


def report(f):
    """The figures as the lines signoff reads."""
    return "\n".join([f"tone_amp_v = {f['tone_amp_v']:.5f}", f"tone_dc_v = {f['tone_dc_v']:.5f}",
                      f"amp_err_pct = {f['amp_err_pct']:.3f}", f"resid_db = {f['resid_db']:.2f}",
                      f"join_uv = {f['join_uv']:.1f}"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise ValueError("usage: python3 benches/tone_post.py A.dat B.dat")
    print(report(figures({name: read_wrdata(path) for (name, _), path in zip(HALVES, argv)})))


if __name__ == "__main__":
    run_post(main, "tone_post")
