#!/usr/bin/env python3
"""sndr: SNDR of a sampled record (one sample a period at fs), e.g. the model's AOUT.

The whole record is windowed (Blackman-Harris, 4-term or 7-term, periodic form: a coherent tone leaks into
+-3 or +-6 bins only) and transformed. Signal: the bins within +-terms of the tone's bin (the tone's
frequency given, else the largest in-band bin). Noise + distortion: every other bin in the band
(20 Hz..20 kHz) at or above bin `terms` (DC and its window leakage left out). Amplitude: the tone's peak
amplitude from the signal bins (sum |X|^2 = N A^2 sum(w^2) / 4).

    python3 py/sndr.py FILE [--column 4] [--fs 2.8224e6] [--f-sig HZ | --cycles 23]

FILE holds whitespace-separated columns, '#' lines skipped (the model's `n code OUT AOUT`: AOUT is column 4).
Bad input (missing file, unparsed line, NaN, a record too short for the band) raises ValueError; the command
prints the error and exits 1.
"""
import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

FS = 2.8224e6
BAND = (20.0, 20e3)
MIN_NOISE_BINS = 16

_BH = {
    4: (0.35875, 0.48829, 0.14128, 0.01168),
    7: (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
        0.01081174209837, 0.00077658482522, 0.00001388721735),
}


class Sndr(NamedTuple):
    sndr_db: float
    amp: float            # peak amplitude of the tone (units of the record)
    f_sig: float          # the tone's bin frequency (Hz)


def blackman_harris(n, terms=4):
    """Periodic (DFT-even) Blackman-Harris window of n points, 4 or 7 terms."""
    if terms not in _BH:
        raise ValueError(f"blackman_harris: terms must be 4 or 7, got {terms!r}")
    x = 2 * np.pi * np.arange(n) / n
    return sum(((-1) ** k) * a * np.cos(k * x) for k, a in enumerate(_BH[terms]))


def _record(x):
    if x is None:
        raise ValueError("sndr: no record given")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("sndr: the record is not numeric") from None
    if a.ndim != 1:
        raise ValueError("sndr: need a 1-D record")
    if len(a) < 64:
        raise ValueError(f"sndr: record too short ({len(a)} samples)")
    if not np.all(np.isfinite(a)):
        raise ValueError("sndr: the record holds NaN or inf")
    return a


def _spectrum(x, fs, band, terms):
    x = _record(x)
    if not (isinstance(fs, (int, float)) and math.isfinite(fs) and fs > 0):
        raise ValueError(f"sndr: bad fs {fs!r}")
    f1, f2 = band
    if not 0 <= f1 < f2 <= fs / 2:
        raise ValueError("sndr: the band must satisfy 0 <= f1 < f2 <= fs/2")
    n = len(x)
    w = blackman_harris(n, terms)
    p = np.abs(np.fft.rfft((x - x.mean()) * w)) ** 2
    k = np.arange(len(p))
    fk = k * fs / n
    inband = (fk >= f1) & (fk <= f2) & (k >= terms)
    return n, w, p, k, inband


def sndr(x, fs=FS, f_sig=None, band=BAND, terms=4):
    """SNDR of a record; returns Sndr(sndr_db, amp, f_sig)."""
    n, w, p, k, inband = _spectrum(x, fs, band, terms)
    if f_sig is None:
        if not np.any(inband):
            raise ValueError("sndr: record too short: no bin in band")
        ks = int(k[inband][np.argmax(p[inband])])
    else:
        try:
            f_sig = float(f_sig)
        except (TypeError, ValueError):
            raise ValueError(f"sndr: bad tone frequency {f_sig!r}") from None
        if not math.isfinite(f_sig):
            raise ValueError(f"sndr: bad tone frequency {f_sig!r}")
        if not band[0] <= f_sig <= band[1]:
            raise ValueError(f"sndr: the tone {f_sig:g} Hz is outside the band")
        ks = int(round(f_sig * n / fs))
    if ks - terms < terms:
        raise ValueError(f"sndr: record too short: the tone's bin {ks} runs into the DC bins")
    sig = np.abs(k - ks) <= terms
    nb = inband & ~sig
    if np.count_nonzero(nb) < MIN_NOISE_BINS:
        raise ValueError(f"sndr: record too short: {np.count_nonzero(nb)} noise bins in band "
                         f"(need {MIN_NOISE_BINS})")
    ps, pn = float(p[sig].sum()), float(p[nb].sum())
    if ps <= 0:
        raise ValueError("sndr: no signal power")
    if pn <= 0:
        raise ValueError("sndr: no noise power in band (an exact record: SNDR is unbounded)")
    amp = math.sqrt(4 * ps / (n * float(np.sum(w * w))))
    return Sndr(10 * math.log10(ps / pn), amp, ks * fs / n)


def inband_noise_rms(x, fs=FS, band=BAND, terms=4):
    """RMS of the record's noise in band (the record's mean removed; no tone expected): the windowed power of the
    bins in band at or above bin `terms`, each bin 2 |X|^2 / (N sum(w^2))."""
    n, w, p, k, inband = _spectrum(x, fs, band, terms)
    if np.count_nonzero(inband) < MIN_NOISE_BINS:
        raise ValueError("inband_noise_rms: record too short for the band")
    return math.sqrt(2 * float(p[inband].sum()) / (n * float(np.sum(w * w))))


def worst_sndr(records, fs=FS, f_sig=None, band=BAND, terms=4):
    """The least SNDR over several records (e.g. mismatch seeds); returns (sndr_db, index)."""
    if records is None or len(records) == 0:
        raise ValueError("worst_sndr: no records")
    vals = [sndr(r, fs, f_sig, band, terms).sndr_db for r in records]
    i = int(np.argmin(vals))
    return vals[i], i


def read_column(path, column=4):
    """Column `column` (1-based) of a whitespace table, '#' lines skipped."""
    vals = []
    try:
        fh = open(path)
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    with fh:
        for i, line in enumerate(fh, 1):
            s = line.split()
            if not s or s[0].startswith("#"):
                continue
            if len(s) < column:
                raise ValueError(f"{path} line {i}: fewer than {column} columns")
            try:
                v = float(s[column - 1])
            except ValueError:
                raise ValueError(f"{path} line {i}: not a number: {s[column - 1]!r}") from None
            vals.append(v)
    if not vals:
        raise ValueError(f"{path}: no data")
    return np.array(vals)


def main(argv=None):
    ap = argparse.ArgumentParser(description="SNDR of a sampled record (Blackman-Harris FFT)")
    ap.add_argument("file")
    ap.add_argument("--column", type=int, default=4, help="1-based column (4: AOUT of the model's output)")
    ap.add_argument("--fs", type=float, default=FS)
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--f-sig", type=float)
    g.add_argument("--cycles", type=int, help="tone cycles in the record")
    ap.add_argument("--terms", type=int, default=4, choices=(4, 7))
    a = ap.parse_args(argv)
    try:
        x = read_column(a.file, a.column)
        f_sig = a.f_sig if a.cycles is None else a.cycles * a.fs / len(x)
        r = sndr(x, a.fs, f_sig, terms=a.terms)
    except ValueError as e:
        print(f"sndr: error: {e}", file=sys.stderr)
        return 1
    print(f"sndr_db = {r.sndr_db:.3f}")
    print(f"amp = {r.amp:.6e}")
    print(f"f_sig_hz = {r.f_sig:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
