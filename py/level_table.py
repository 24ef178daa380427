#!/usr/bin/env python3
"""level_table: what the stage's 15 settled levels alone allow, as a static table driven by a code stream.

    bend(levels)                    each level's distance from the levels' least-squares straight line (V)
    table_sndr(levels, codes, ...)  py/sndr.py's SNDR of the record levels[codes[n]] (one sample a period)

A straight table (any gain and offset) gives the code stream's own SNDR; a bent one adds its distortion and folds
the shaped quantization noise into the band. Bad input (not 15 finite levels, levels that do not rise with the
code, a code outside 0..14) raises ValueError.

    python3 py/level_table.py LEVELS CODES [--cycles 23]

LEVELS holds 15 numbers (V), one a line or `level_K_v = V` lines as the levels bench prints them; CODES is a code
file (py/dsrc.py's reader). Prints table_sndr_db, bend_uv (the largest |distance|), bend_min_uv and bend_max_uv.
"""
import argparse
import re
import sys

import numpy as np

import sndr

N_CODES = 15
FS = 2.8224e6


def check_levels(levels):
    a = np.asarray(levels, dtype=float)
    if a.shape != (N_CODES,):
        raise ValueError(f"level table: need {N_CODES} levels, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError("level table: a level is NaN or inf")
    if not np.all(np.diff(a) > 0):
        raise ValueError("level table: the levels do not rise with the code (a dead or reversed stage)")
    return a


def bend(levels):
    """Each level's distance (V) from the least-squares straight line through the 15 levels."""
    a = check_levels(levels)
    k = np.arange(N_CODES, dtype=float)
    slope, icpt = np.polyfit(k, a, 1)
    return a - (slope * k + icpt)


def table_record(levels, codes):
    a = check_levels(levels)
    c = np.asarray(codes)
    if c.ndim != 1 or c.dtype.kind not in "iu":
        raise ValueError("level table: the codes must be a 1-D sequence of integers")
    if np.any(c < 0) or np.any(c >= N_CODES):
        raise ValueError(f"level table: a code outside 0..{N_CODES - 1}")
    return a[c]


def table_sndr(levels, codes, fs=FS, cycles=23):
    """SNDR (dB) of the table driven by the codes, the tone at `cycles` cycles in the record."""
    x = table_record(levels, codes)
    return sndr.sndr(x, fs, cycles * fs / len(x)).sndr_db


def read_levels(path):
    """15 levels from a file: `level_K_v = V` lines (K = 0..14, any order), else one number a line."""
    try:
        text = open(path).read()
    except OSError as e:
        raise ValueError(f"{path}: {e}") from None
    named = dict((int(k), float(v)) for k, v in re.findall(r"^level_(\d+)_v\s*=\s*(\S+)\s*$", text, re.M))
    if named:
        if sorted(named) != list(range(N_CODES)):
            raise ValueError(f"{path}: level_K_v lines for codes {sorted(named)}, not 0..{N_CODES - 1}")
        return [named[k] for k in range(N_CODES)]
    vals = []
    for i, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        try:
            vals.append(float(s))
        except ValueError:
            raise ValueError(f"{path} line {i}: not a number: {s!r}") from None
    return vals


def main(argv=None):
    import dsrc
    ap = argparse.ArgumentParser(description="SNDR of a table of the 15 levels driven by a code stream")
    ap.add_argument("levels")
    ap.add_argument("codes")
    ap.add_argument("--cycles", type=int, default=23)
    a = ap.parse_args(argv)
    try:
        lev = read_levels(a.levels)
        codes = np.array(dsrc.read_codes(a.codes), dtype=np.int64)
        s = table_sndr(lev, codes, cycles=a.cycles)
        b = bend(lev) * 1e6
    except (ValueError, dsrc.CodeError) as e:
        print(f"level_table: error: {e}", file=sys.stderr)
        return 1
    print(f"table_sndr_db = {s:.3f}")
    print(f"bend_uv = {np.max(np.abs(b)):.3f}")
    print(f"bend_min_uv = {b.min():.3f}")
    print(f"bend_max_uv = {b.max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
