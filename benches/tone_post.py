#!/usr/bin/env python3
"""Post-script of benches/tone.sp: a sine fitted to AOUT over one cycle of the 17.64 kHz -1 dBFS tone.

Codes 12..171 (one cycle, 160 periods) reach OUT two periods after they are presented (period 4+n), so the
window is periods 18..177: by code 12 the reset's offset has decayed through the DCT pole (p^12 = 2e-6) and the
RC pole (about one period). AOUT is resampled on a uniform grid (16 points a period) and fitted with
a sin + b cos + c at f0 = fs/160. Prints tone_amp_v, tone_dc_v, amp_err_pct (against 0.8913 V times the ideal
chain's gain: modulator STF, DCT pole p = 1/3, zero-order hold, RC pole at the nominal 40 kOhm and 7 pF + 1 pF
load) and resid_db (rms residual over rms fitted sine).
"""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "py"))
from modulator import stf  # noqa: E402
from wrdata import read_run, run_post  # noqa: E402

FS = 2.8224e6
T = 1 / FS
F0 = FS / 160
FIRST, COUNT = 18, 160
P = 1 / 3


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


def main():
    d = read_run("tone.dat")
    t, aout = d["time"], d["v(aout)"]
    grid = (FIRST + np.arange(COUNT * 16) / 16) * T
    if grid[-1] > t[-1]:
        raise ValueError(f"the run ends at {t[-1]:g} s, before the cycle does ({grid[-1]:g} s)")
    v = np.interp(grid, t, aout)
    (a, b, c), resid = fit(grid, v)
    amp = math.hypot(a, b)
    expect = 10 ** (-1 / 20) * ideal_gain(F0)
    print(f"tone_amp_v = {amp:.5f}")
    print(f"tone_dc_v = {c:.5f}")
    print(f"amp_err_pct = {(amp / expect - 1) * 100:.3f}")
    print(f"resid_db = {20 * math.log10(np.sqrt(np.mean(resid ** 2)) / (amp / math.sqrt(2))):.2f}")


if __name__ == "__main__":
    run_post(main, "tone_post")
