#!/usr/bin/env python3
"""tgrid: the time-step grid of the stage transients (review R1, doc/failures.md).

ngspice lands on every corner of a PWL source and, after each, takes a step of at most a tenth of the distance
to the next one, then lets the step grow. A PWL source on its own node (VTG, with 1 MOhm; it touches no block)
with a corner every STEP in the WINDOW after each clock edge keeps the step near 0.1 to 0.5 ns while the phases
switch, and leaves it free in between. Without it, trap took 0.5 to 1 ns steps across the clock generator's
edges, and Newton then failed ("timestep too small").

    python3 py/tgrid.py OUT.inc      the grid of the regular clock (edges at n T and n T + T/2), one period
                                     repeated (PWL r=0)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dsrc import T  # noqa: E402
STEP = 1e-9
WINDOW = 25e-9
# the grid starts half a step after each edge: a corner within femtoseconds of a clock source's own corner makes
# ngspice take a step of a tenth of that distance, and the run stops ("timestep too small")
OFFSET = 0.5e-9
SHIFT = 0.25e-9


def corners(edges, step=STEP, window=WINDOW, offset=OFFSET):
    """(time, value) corners: every `step` in [edge + offset, edge + offset + window] for each edge, alternating
    0/1, starting with a corner at 0."""
    pts, last = [(0.0, 0)], 0.0
    for e in sorted(edges):
        k = 0
        while k * step <= window + 1e-15:
            t = e + offset + k * step
            if t > last + 1e-13:
                pts.append((t, len(pts) % 2))
                last = t
            k += 1
    return pts


def source(pts, repeat=False, delay=0.0):
    body = " ".join(f"{t:.9e} {v}" for t, v in pts)
    tail = (" r=0" if repeat else "") + (f" td={delay:.9e}" if delay else "")
    return f"VTG TGRID 0 PWL({body}{tail})\nRTG TGRID 0 1meg\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("tgrid: error: give OUT.inc", file=sys.stderr)
        return 1
    # one period, repeated: its ends (corners of their own) lie SHIFT after the clock's falling edge, between the
    # edge's two corners, and the grid's corners keep their place (OFFSET after each edge)
    pts = [(t - SHIFT, v) for t, v in corners([0.0, T / 2])[1:]]
    pts = [(0.0, 0)] + pts + [(T, 0)]
    try:
        os.makedirs(os.path.dirname(argv[0]) or ".", exist_ok=True)
        with open(argv[0], "w") as fh:
            fh.write("* time-step grid of the regular clock (one period, repeated), made by: py/tgrid.py\n")
            fh.write(source(pts, repeat=True, delay=SHIFT))
    except OSError as e:
        print(f"tgrid: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
