"""wrdata: read ngspice `wrdata` output written with `set wr_singlescale` and `set wr_vecnames`.

    data = read_wrdata(path)         # {name: numpy array}, the scale (time/frequency) first
The header line names every column. A complex vector (AC, noise with complex data) appears as two
adjacent columns with the same name (real, imaginary) and is returned as one complex array.
A missing, empty or unparsable file, or a NaN or infinite value, raises WrdataError (a ValueError).
As a command, `python3 py/wrdata.py FILE` lists the vectors and their lengths.
"""
import math
import os
import sys

import numpy as np


class WrdataError(ValueError):
    pass


def read_wrdata(path):
    if not os.path.isfile(path):
        raise WrdataError(f"{path}: no such file")
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise WrdataError(f"{path}: empty file")
    names = lines[0].split()
    try:
        float(names[0])
        numeric = True
    except ValueError:
        numeric = False
    if numeric:
        raise WrdataError(f"{path}: no header line (use `set wr_vecnames` before wrdata)")
    rows = []
    for ln_no, ln in enumerate(lines[1:], 2):
        parts = ln.split()
        if len(parts) != len(names):
            raise WrdataError(f"{path}:{ln_no}: {len(parts)} columns, header has {len(names)} "
                              "(use `set wr_singlescale`)")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise WrdataError(f"{path}:{ln_no}: not a number: {ln.strip()!r}") from None
    if not rows:
        raise WrdataError(f"{path}: header but no data")
    a = np.array(rows)
    bad = ~np.isfinite(a)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise WrdataError(f"{path}:{r + 2}: {names[c]} is not a finite number")
    out = {}
    j = 0
    while j < len(names):
        nm = names[j]
        if j + 1 < len(names) and names[j + 1] == nm and j > 0:
            out[nm] = a[:, j] + 1j * a[:, j + 1]
            j += 2
        else:
            if nm in out:
                raise WrdataError(f"{path}: vector {nm!r} appears twice")
            out[nm] = a[:, j]
            j += 1
    return out


def supply_voltage():
    """SIGNOFF_VDD as a positive number; ValueError with a message when it is missing or not one."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None or not text.strip():
        raise ValueError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD = {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"SIGNOFF_VDD = {text!r} is not a positive supply")
    return vdd


def read_run(filename):
    """A file that a bench's deck wrote with wrdata in its run folder ($SIGNOFF_DIR; the current folder without it)."""
    return read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), filename))


def run_post(main, tag):
    """Run a post-script's main; a missing or unreadable figure prints `TAG: error: ...` and exits 1."""
    try:
        main()
    except (ValueError, KeyError, OSError) as e:
        print(f"{tag}: error: {e}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 py/wrdata.py FILE", file=sys.stderr)
        return 2
    try:
        d = read_wrdata(argv[0])
    except WrdataError as e:
        print(f"wrdata: error: {e}", file=sys.stderr)
        return 1
    for k, v in d.items():
        print(f"{k}: {len(v)} points{' (complex)' if np.iscomplexobj(v) else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
