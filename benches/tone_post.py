#!/usr/bin/env python3
"""tone_post: a sine fitted to AOUT over one cycle of the 17.64 kHz -1 dBFS tone, from the four parts that
py/tone_bench.py runs at once.

    python3 benches/tone_post.py A.dat B.dat C.dat D.dat

The cycle is codes 12..171 of tests/cases/tone_m1dbfs_17k_short.codes (160 periods, f0 = fs/160). Part a runs codes
0..53, part b codes 40..93, part c codes 80..133 and part d codes 120..173, each from reset for 60 periods. In a
run, the code presented k periods after the reset's 4 reaches OUT two periods later (period 6 + k), so each part's
window is its periods 18..57: codes 12..51 (a), 52..91 (b), 92..131 (c) and 132..171 (d), each after 12 codes of
warm-up that the reset's offset needs to decay through the DCT pole (p^12 = 2e-6) and the RC pole (about one
period). Parts b to d start rv_dwa's pointer at 0, not where one long run would have it; every unit is the same
subcircuit, so on the schematic the pointer picks no level. Each part's times are shifted by its first code's
periods onto the cycle's.

Join check: the two codes after each part's window are the first two of the next part's (part a's periods 58..59,
settled by the whole history, against part b's periods 18..19, after its warm-up; likewise b-c and c-d). join_uv
is the largest difference of AOUT at the three joins; above 100 uV the split is not the long run it stands for,
and the script fails.

Figures: AOUT is resampled on a uniform grid (16 points a period) and fitted with a sin + b cos + c at f0. Prints
tone_amp_v, tone_dc_v, amp_err_pct (against 0.8913 V times the ideal chain's gain: modulator STF, DCT pole p = 1/3,
zero-order hold, RC pole at the nominal 40 kOhm and 7 pF + 1 pF load), resid_db (rms residual over rms fitted sine)
and join_uv. A fitted amplitude under half the expected one is a stage that does not convert (a flat AOUT) and
fails the script (review R16), rather than printing a residual of a sine that is not there.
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
FIRST, COUNT = 18, 40           # each part's window: its periods 18..57
OVERLAP = 2                     # periods 58..59 of one part are periods 18..19 of the next
RUN_PERIODS = FIRST + COUNT + OVERLAP  # each part's length: benches/tone.sp's .tran must run this long
PARTS = (("a", 0), ("b", 40), ("c", 80), ("d", 120))  # run folder and the first code of its stream
CODES = COUNT + 12 + OVERLAP    # codes in each part's stream: 12 of warm-up, 40 in the window, 2 of overlap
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
        raise ValueError(f"part {name} ends at {t[-1]:g} s, before its window does ({grid[-1]:g} s)")
    if not np.all(np.diff(t) > 0):
        raise ValueError(f"part {name}: time does not rise")
    return grid, np.interp(grid, t, aout)


def figures(runs):
    """runs: {'a': data, 'b': data, ...} (wrdata vectors time, v(aout)), one for each of PARTS. Returns the
    printed figures."""
    ts, vs = [], []
    for name, code0 in PARTS:
        t, v = sample(runs[name], FIRST, COUNT, name)
        ts.append(t + code0 * T)
        vs.append(v)
    join_uv = 0.0
    for (name, code0), (after, _) in zip(PARTS, PARTS[1:]):
        _, va = sample(runs[name], FIRST + COUNT, OVERLAP, name)
        _, vb = sample(runs[after], FIRST, OVERLAP, after)
        diff_uv = float(np.max(np.abs(va - vb))) * 1e6
        if diff_uv > JOIN_MAX_UV:
            k = code0 + FIRST - 6 + COUNT
            raise ValueError(f"parts {name} and {after} differ by {diff_uv:.1f} uV where both show codes {k}..{k + 1} "
                             f"(> {JOIN_MAX_UV} uV): the warm-up does not stand for the long run")
        join_uv = max(join_uv, diff_uv)
    (a, b, c), resid = fit(np.concatenate(ts), np.concatenate(vs))
    amp = math.hypot(a, b)
    expect = 10 ** (-1 / 20) * ideal_gain(F0)
    if not amp >= 0.5 * expect:
        raise ValueError(f"AOUT's fitted tone is {amp:.4f} V, under half the expected {expect:.4f} V: the stage "
                         "does not convert")
    return {"tone_amp_v": amp, "tone_dc_v": c, "amp_err_pct": (amp / expect - 1) * 100,
            "resid_db": 20 * math.log10(np.sqrt(np.mean(resid ** 2)) / (amp / math.sqrt(2))), "join_uv": join_uv}


def report(f):
    """The figures as the lines signoff reads."""
    return "\n".join([f"tone_amp_v = {f['tone_amp_v']:.5f}", f"tone_dc_v = {f['tone_dc_v']:.5f}",
                      f"amp_err_pct = {f['amp_err_pct']:.3f}", f"resid_db = {f['resid_db']:.2f}",
                      f"join_uv = {f['join_uv']:.1f}"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != len(PARTS):
        raise ValueError("usage: python3 benches/tone_post.py " + " ".join(f"{n.upper()}.dat" for n, _ in PARTS))
    print(report(figures({name: read_wrdata(path) for (name, _), path in zip(PARTS, argv)})))


if __name__ == "__main__":
    run_post(main, "tone_post")
