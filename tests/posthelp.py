"""Helpers of the post-script tests: write a bench's data file as its deck would, run the script as signoff does
(from the project's root, SIGNOFF_DIR the run folder, SIGNOFF_VDD and SIGNOFF_TEMP set), read the printed figures,
and spoil a data file in the ways review R5 names (missing, garbled, truncated, NaN)."""
import os
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def write_columns(path, columns):
    """An ngspice wrdata table (`set wr_singlescale`, `set wr_vecnames`): a header line of names, then one row a
    point. columns: (name, array) pairs; a complex vector is two columns of the same name (real, imaginary)."""
    names = [n for n, _ in columns]
    rows = zip(*[c for _, c in columns])
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<16s}" for n in names) + "\n")
        for row in rows:
            fh.write(" " + " ".join(f"{x: .12e}" for x in row) + "\n")


def write_wrdata(path, cols):
    """The same from a dict of real vectors."""
    write_columns(path, list(cols.items()))


def run_post(script, folder, env=None, drop=()):
    """Run benches/SCRIPT as signoff does; env adds or changes variables, drop removes them."""
    e = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")
    e.update(env or {})
    for k in drop:
        e.pop(k, None)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], env=e, cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value and " " not in name.strip():
            out[name.strip()] = float(value)
    return out


def spoil(path, how):
    """Spoil a written wrdata file: 'missing' removes it, 'garbled' puts a word in place of a number in a middle row,
    'truncated' cuts the file in the middle of a row (as a run killed while writing), 'nan' puts nan in a middle
    row."""
    if how == "missing":
        os.remove(path)
        return
    with open(path) as fh:
        lines = fh.read().splitlines()
    mid = len(lines) // 2
    parts = lines[mid].split()
    if how == "garbled":
        parts[1] = "1.2.3e-0x"
        lines[mid] = " " + " ".join(parts)
    elif how == "nan":
        parts[1] = "nan"
        lines[mid] = " " + " ".join(parts)
    elif how == "truncated":
        lines = lines[:mid] + [" " + " ".join(parts[:max(1, len(parts) // 2)])]
    else:
        raise ValueError(how)
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + ("\n" if how != "truncated" else ""))


# what each spoiled file makes py/wrdata.py say
SPOIL_MESSAGE = {"missing": "no such file", "garbled": "not a number", "truncated": "columns, header has",
                 "nan": "not a finite number"}
