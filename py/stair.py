#!/usr/bin/env python3
"""stair: the code stream of the levels bench: each static code 0..14 in turn, held SETTLE periods and then
SAMPLES periods whose levels the bench reads.

A held code's level after each transfer follows the direct charge transfer's recursion
y[n] = p y[n-1] + (1 - p) v (p = CH / (CH + Cin) = 1/3 at nominal) from its first transfer on; three
consecutive levels give its end value v = y3 - (y3 - y2)^2 / ((y3 - y2) - (y2 - y1)) (benches/levels_post.py),
so a code need not wait for the recursion to settle by itself: the level the code before left and two levels of
its own are three (the bench takes --settle 0 --samples 2). With identical units (the transistor benches draw no mismatch yet) every DWA
pointer position gives the same level; the architecture's mean over one whole rotation
(14 / gcd(k, 14) periods, `rotation(k)`) comes with the mismatch runs.

    python3 py/stair.py OUT.codes [--settle N] [--samples M]   write the stream (first line names this generator)
    python3 py/stair.py --spans [--settle N] [--samples M]     print each code's first sampled index and count

end_level(y1, y2, y3) is that end value (benches/levels_post.py, py/levels_accuracy.py).
"""
import argparse
import math
import sys

CODES = range(15)
UNITS = 14
SETTLED_V = 2e-6   # below this last step a code has settled by itself
P_MAX = 0.8        # a larger p is no charge transfer


def rotation(k):
    """Periods of one full DWA rotation for a static code k (the pointer returns to where it started)."""
    return 1 if k % UNITS == 0 else UNITS // math.gcd(k, UNITS)


def end_level(y1, y2, y3):
    """(v, p): the end value of y[n] = p y[n-1] + (1 - p) v from three consecutive levels, and p; where
    y3 - y2 is below SETTLED_V the code has settled by itself: (y3, None). ValueError for p outside 0..P_MAX."""
    if abs(y3 - y2) < SETTLED_V:
        return float(y3), None
    p = (y3 - y2) / (y2 - y1) if y2 != y1 else math.inf
    if not 0 < p < P_MAX:
        raise ValueError(f"levels {y1:.6f}, {y2:.6f}, {y3:.6f} V do not follow a charge transfer (p = {p:.3f})")
    return float(y3 - (y3 - y2) ** 2 / ((y3 - y2) - (y2 - y1))), float(p)


def spans(settle, samples):
    """(code, index of its first sampled code period, number of sampled periods), in stream order."""
    out, n = [], 0
    for k in CODES:
        out.append((k, n + settle, samples))
        n += settle + samples
    return out


def stream(settle, samples):
    return [k for k, _, count in spans(settle, samples) for _ in range(settle + count)]


def main(argv=None):
    ap = argparse.ArgumentParser(description="the levels bench's code stream")
    ap.add_argument("out", nargs="?", help="output code file")
    ap.add_argument("--settle", type=int, default=1, help="periods after each code step before the samples")
    ap.add_argument("--samples", type=int, default=3, help="sampled periods per code (at least 2)")
    ap.add_argument("--spans", action="store_true", help="print the sampled spans")
    a = ap.parse_args(argv)
    if a.settle < 0 or a.samples < 2:
        print("stair: error: --settle must be >= 0 and --samples >= 2", file=sys.stderr)
        return 1
    if a.spans:
        for k, first, count in spans(a.settle, a.samples):
            print(k, first, count)
        return 0
    if not a.out:
        print("stair: error: give OUT.codes or --spans", file=sys.stderr)
        return 1
    with open(a.out, "w") as fh:
        fh.write(f"# made by py/stair.py --settle {a.settle} --samples {a.samples}: codes 0..14, each held "
                 f"{a.settle + a.samples} periods, the last {a.samples} sampled\n")
        fh.write("\n".join(str(k) for k in stream(a.settle, a.samples)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
