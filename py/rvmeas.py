"""rvmeas: measurement functions for the Ramvox benches' post-scripts.

Every function checks its input and raises ValueError when the figure cannot be taken (empty window,
no crossing, never settles, bad values): a bench must fail rather than print a stale or made-up number.
Known-answer tests: tests/test_rvmeas.py.
"""
import math
from typing import NamedTuple

import numpy as np

import sndr

K_BOLTZMANN = 1.380649e-23


def _arrays(*xs):
    out = []
    for x in xs:
        a = np.asarray(x, dtype=float)
        if a.ndim != 1:
            raise ValueError("expected 1-D data")
        out.append(a)
    n = len(out[0])
    if any(len(a) != n for a in out):
        raise ValueError("arrays of different lengths")
    if n == 0:
        raise ValueError("empty data")
    if not all(np.all(np.isfinite(a)) for a in out):
        raise ValueError("data contains NaN or inf")
    return out


def settle_time(t, v, t_edge, v_ref, tol=0.5e-3):
    """Seconds from t_edge until v stays within tol of v_ref to the end of the data.

    The crossing into the band is interpolated linearly between samples. Returns 0 when v is already
    inside at t_edge and stays. Raises ValueError when the window after t_edge is empty or v is still
    outside the band at the last sample (it never settles within the data).
    """
    t, v = _arrays(t, v)
    if np.any(np.diff(t) < 0):
        raise ValueError("settle_time: time is not monotonic")
    if tol <= 0:
        raise ValueError("settle_time: tol must be > 0")
    if not t[0] <= t_edge < t[-1]:
        raise ValueError(f"settle_time: empty window: t_edge {t_edge:g} outside the data ({t[0]:g}..{t[-1]:g})")
    keep = t > t_edge
    tw = np.concatenate(([t_edge], t[keep]))
    vw = np.concatenate(([np.interp(t_edge, t, v)], v[keep]))
    err = vw - v_ref
    out = np.abs(err) > tol
    if out[-1]:
        raise ValueError(f"settle_time: never settles within {tol:g} of {v_ref:g} "
                         f"(error {err[-1]:.3g} at the last sample)")
    if not np.any(out):
        return 0.0
    i = int(np.nonzero(out)[0][-1])            # last sample outside; i+1 is inside
    bound = np.sign(err[i]) * tol
    frac = (bound - err[i]) / (err[i + 1] - err[i])
    return float(tw[i] + frac * (tw[i + 1] - tw[i]) - t_edge)


def ron_var_pct(rons):
    """(max/min - 1) * 100 of a set of on-resistances."""
    r = np.asarray(rons, dtype=float).ravel()
    if r.size == 0:
        raise ValueError("ron_var_pct: no values")
    if not np.all(np.isfinite(r)) or np.any(r <= 0):
        raise ValueError("ron_var_pct: values must be finite and > 0")
    return float((r.max() / r.min() - 1.0) * 100.0)


def phase_margin(f, T):
    """Phase margin (deg) and crossover frequency (Hz) from complex loop-gain data.

    T is the loop gain (return ratio) with the negative-feedback sign taken out, so its phase is
    near 0 at low frequency; the phase is unwrapped from the first point. The first crossing of |T|
    down through 1 is interpolated linearly in log f against log |T|, and the phase linearly in log f.
    PM = 180 + phase(fc). Raises ValueError when there is no crossing or the low-frequency phase is not
    near 0 (|phase| > 135 deg at the first point: the data look like -T or start too high).
    Returns (pm_deg, fc_hz).
    """
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or f.shape != T.shape or len(f) < 2:
        raise ValueError("phase_margin: need matching 1-D f and T with >= 2 points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(T)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("phase_margin: f must be positive and increasing; data finite")
    mag = np.abs(T)
    if np.any(mag == 0):
        raise ValueError("phase_margin: |T| = 0 in the data")
    ph = np.degrees(np.unwrap(np.angle(T)))
    ph -= 360.0 * np.round(ph[0] / 360.0)          # first point into [-180, 180]
    if abs(ph[0]) > 135.0:
        raise ValueError(f"phase_margin: low-frequency phase {ph[0]:.1f} deg is not near 0")
    above = mag >= 1.0
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(idx) == 0:
        raise ValueError("phase_margin: |T| never crosses 1 going down")
    i = int(idx[0])
    lf = np.log10(f[i:i + 2])
    lm = np.log10(mag[i:i + 2])
    x = (0.0 - lm[0]) / (lm[1] - lm[0])
    lfc = lf[0] + x * (lf[1] - lf[0])
    ph_c = ph[i] + x * (ph[i + 1] - ph[i])
    return float(180.0 + ph_c), float(10 ** lfc)


def integrate_noise(f, v_density, f1=20.0, f2=20e3):
    """RMS volts from a noise density (V/sqrt(Hz)) over [f1, f2].

    Trapezoid of the density squared on the given grid, limited to [f1, f2], with the density squared
    interpolated linearly at the ends. Raises ValueError when [f1, f2] is not inside the data.
    """
    f, vd = _arrays(f, v_density)
    if np.any(np.diff(f) <= 0):
        raise ValueError("integrate_noise: f must be increasing")
    if not f2 > f1:
        raise ValueError("integrate_noise: need f2 > f1")
    if f1 < f[0] or f2 > f[-1]:
        raise ValueError(f"integrate_noise: [{f1:g}, {f2:g}] Hz not inside the data ({f[0]:g}..{f[-1]:g} Hz)")
    p = vd ** 2
    inner = (f > f1) & (f < f2)
    ff = np.concatenate(([f1], f[inner], [f2]))
    pp = np.concatenate(([np.interp(f1, f, p)], p[inner], [np.interp(f2, f, p)]))
    return float(np.sqrt(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(ff))))


class SampledNoise(NamedTuple):
    """The three sampled kT/C terms (rms volts at the output, in band) and their root-sum-square."""
    phi1: float          # phi1 sampling: kT (Cin + C_B) / Cin^2 / OSR
    phi2_switch: float   # phi2 switches frozen on CH: kT (1/Cin + 1/CH) / OSR
    phi2_opamp: float    # phi2 op-amp noise frozen on CH: v2 (1 + CH/Cin)^2 / OSR
    total: float


def sampled_noise_terms(cin, cb, ch, cc, temp_k, osr, v2_ch_allfreq=None):
    """The sampled noise terms of doc/design.md ("Noise budget").

    cin: total input capacitance (14 Cu), cb: parasitic on plate B, ch: holding capacitor,
    cc: op-amp Miller capacitor (used only when v2_ch_allfreq is None: v2 = 1.6 kT/Cc),
    temp_k: kelvin, osr: fs / 40 kHz (70.56 at 2.8224 MHz), v2_ch_allfreq: the all-frequency noise
    power across CH in phi2 from .noise (V^2).
    """
    def _ok(x, allow_zero=False):
        try:
            x = float(x)
        except (TypeError, ValueError):
            return False
        return math.isfinite(x) and (x >= 0 if allow_zero else x > 0)

    for name, x in (("cin", cin), ("ch", ch), ("temp_k", temp_k), ("osr", osr)):
        if not _ok(x):
            raise ValueError(f"sampled_noise_terms: bad {name} = {x!r}")
    if not _ok(cb, allow_zero=True):
        raise ValueError(f"sampled_noise_terms: bad cb = {cb!r}")
    kt = K_BOLTZMANN * temp_k
    p1 = kt * (cin + cb) / cin**2 / osr
    p2 = kt * (1.0 / cin + 1.0 / ch) / osr
    if v2_ch_allfreq is None:
        if not _ok(cc):
            raise ValueError(f"sampled_noise_terms: bad cc = {cc!r}")
        v2 = 1.6 * kt / cc
    else:
        if not _ok(v2_ch_allfreq, allow_zero=True):
            raise ValueError(f"sampled_noise_terms: bad v2_ch_allfreq = {v2_ch_allfreq!r}")
        v2 = v2_ch_allfreq
    p3 = v2 * (1.0 + ch / cin) ** 2 / osr
    return SampledNoise(float(np.sqrt(p1)), float(np.sqrt(p2)), float(np.sqrt(p3)), float(np.sqrt(p1 + p2 + p3)))


def mean_current(t, i, t_start):
    """Time-weighted (trapezoid) mean of i over [t_start, end of data]."""
    t, i = _arrays(t, i)
    if np.any(np.diff(t) < 0):
        raise ValueError("mean_current: time is not monotonic")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"mean_current: empty window: t_start {t_start:g} outside ({t[0]:g}..{t[-1]:g})")
    keep = t > t_start
    tw = np.concatenate(([t_start], t[keep]))
    iw = np.concatenate(([np.interp(t_start, t, i)], i[keep]))
    return float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def sndr_db(x, fs, f_sig, band=(20.0, 20e3)):
    """SNDR (dB) of a sampled tone: py/sndr.py's sndr (4-term Blackman-Harris, signal +-4 bins, noise and
    distortion the other bins in band above the first 4)."""
    return sndr.sndr(x, fs, f_sig, band).sndr_db
