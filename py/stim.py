#!/usr/bin/env python3
"""stim: a bench stimulus whose phi2 is held long in chosen periods (the settle bench, review F4).

    python3 py/stim.py CODEFILE --hold 2e-6 OUT_PREFIX

writes OUT_PREFIX.dsrc (the codes, for benches/dwa.inc) and OUT_PREFIX_clk.inc (VCLK and VRST as PWL
sources, 0/{vddd}, and the time-step grid VTG of py/tgrid.py after every clock edge). Timing is that of
py/dsrc.py (T = 1/2.8224 MHz, reset for 4 periods, code k[n] presented from the start of period 4+n) except
that the phi2 half of every period that transfers the first code after a change (period 4+n+1 for a change at
k[n]) lasts HOLD seconds instead of T/2; every later edge moves by the same amount, for the clock and the codes
alike. The .inc file's parameters: t_stim_end (the end of the stimulus) and t_held_end (CLK's fall that ends the
last held phi2; t_stim_end when no phase is held).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dsrc import CodeError, PRE_CODE, RESET_PERIODS, T, _bits, read_codes  # noqa: E402
from tgrid import corners, source  # noqa: E402

EDGE = 1e-9


def schedule(codes, hold):
    """Start time of every period, with the held periods stretched; returns (starts, held_periods)."""
    changes = {4 + n + 1 for n in range(1, len(codes)) if codes[n] != codes[n - 1]}
    total = RESET_PERIODS + len(codes) + 2
    starts, t = [], 0.0
    for p in range(total):
        starts.append(t)
        t += T / 2 + (hold if p in changes else T / 2)
    starts.append(t)
    return starts, sorted(changes)


def texts(codes, hold, origin):
    if hold < T / 2:
        raise CodeError(f"--hold {hold:g} s is shorter than half a period")
    starts, held = schedule(codes, hold)
    held_end = starts[held[-1] + 1] if held else starts[-1]
    clk, edges = [(0.0, 0.0)], [0.0]
    for p in range(len(starts) - 1):
        rise = starts[p] + T / 2
        fall = starts[p + 1]
        clk += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
        edges += [rise, fall]
    pwl = " ".join(f"{t:.9e} {{{v:g}*vddd}}" for t, v in clk)
    rst = RESET_PERIODS * T
    inc = [f"* bench clock and reset with held transfer phases, made by: {origin}",
           f"* held periods (phi2 lasts {hold:g} s): {' '.join(str(p) for p in held)}; run to {starts[-1]:.9e} s",
           f".param t_stim_end = {starts[-1]:.9e}",
           f".param t_held_end = {held_end:.9e}",
           f"VCLK CLK 0 PWL({pwl})",
           f"VRST RST 0 PWL(0 {{vddd}} {rst:.9e} {{vddd}} {rst + EDGE:.9e} 0)",
           "* time-step grid after every clock edge (py/tgrid.py)",
           source(corners(edges)).rstrip("\n")]
    src = [f"* d_source code stream for benches/dwa.inc, made by: {origin}",
           "* columns: time c3 c2 c1 c0",
           f"{0.0:.9e} {_bits(PRE_CODE)}"]
    src += [f"{starts[RESET_PERIODS + n]:.9e} {_bits(k)}" for n, k in enumerate(codes)]
    return "\n".join(inc) + "\n", "\n".join(src) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="code stream -> held-phase clock and d_source files")
    ap.add_argument("codes", help="code file (tests/cases/*.codes)")
    ap.add_argument("prefix", help="output prefix: PREFIX.dsrc and PREFIX_clk.inc")
    ap.add_argument("--hold", type=float, default=2e-6, help="length of each held phi2 in seconds")
    a = ap.parse_args(argv)
    try:
        inc, src = texts(read_codes(a.codes), a.hold, f"py/stim.py {a.codes} --hold {a.hold:g}")
        os.makedirs(os.path.dirname(a.prefix) or ".", exist_ok=True)
        with open(a.prefix + "_clk.inc", "w") as fh:
            fh.write(inc)
        with open(a.prefix + ".dsrc", "w") as fh:
            fh.write(src)
    except (CodeError, OSError) as e:
        print(f"stim: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
