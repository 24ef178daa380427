#!/usr/bin/env python3
"""Post-script of benches/settle.sp: the settle row's figure from the waveform the deck wrote.

Each phi2 longer than 1 us is a held transfer. Its reference is OUT 1 ns before P2E starts to fall (drops
below 90 % of VDD; S_X's charge injection moves OUT from there on); the figure is rvmeas.settle_time from P2E
rising (crossing vdd/2) to that time. Prints t_up_ns, t_down_ns and
t_settle_ns (the worse). Exits non-zero when the data or either held phase is missing.

Review R16: a stage that does not transfer leaves OUT flat, already inside its band, and would read 0 ns. Each
held transfer must therefore move OUT by at least 80 % of the step it is expected to make, in its direction. The
expected step comes from the deck's code stream (tests/cases/settle_step.codes, the held phases in the order of its
code changes) and the nominal charge transfer of doc/design.md: a code step dk moves OUT by (1 - p) 2 V dk / 14 in
its first transfer, p = CH / (CH + Cin) = 1/3, so 1.333 V for 0 to 14. Not the step of the held level itself
(the end of the held phase): a dead stage's held level is where it started, and 80 % of its own zero step is zero.
80 % leaves room for the corners' parasitics and the 2.7 mV that six periods of the old code leave unsettled
(p^6 of 2 V), and fails a dead, stuck or reversed transfer, or one that moves a partial step. The 10/50/90 %
levels of P2E come from SIGNOFF_VDD, which must be set (a missing supply value is an error, not the measured P2E).

The op-amp's slew on the stage's own transfer (review R21: a code step through the array, not a source on OUT):
sr_up_vus, sr_down_vus and sr_vus (the smaller), 60 % of each held step over the time between OUT's 20 % and 80 %
levels, each taken as the last time in the held phase that OUT is still short of it (the charge kick at the start
of the transfer can cross 20 % first).

Review R13: a normal transfer phase ends long before the held one, while a slow tail may still be moving
OUT. The script takes the length of a normal phi2 from the run's own P2E pulses shorter than 1 us (their
median, each from P2E rising to 1 ns before P2E starts to fall, as for the held ones) and prints OUT's
distance from the held phase's reference at that time after P2E rises: p2end_up_uv, p2end_down_uv and
p2end_err_uv (the worse), and p2_normal_ns. With no normal phi2 in the data these four are not printed
(a message says so), so a row that reads them fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
from dsrc import read_codes  # noqa: E402
from rvmeas import settle_time  # noqa: E402
from wrdata import read_run, run_post, supply_voltage  # noqa: E402

CODES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases", "settle_step.codes")
P = 1 / 3                 # CH / (CH + Cin), doc/design.md
SWING = 2.0               # VREFP - VREFN
LEVELS = 14
MIN_STEP = 0.8            # the least part of its expected step that a held transfer must move OUT by


def p2e_phases(t, p2e, vdd):
    """(t0, t_end) of every complete P2E pulse: t0 where it rises through vdd/2, t_end 1 ns before it starts
    to fall (drops below 90 % of vdd)."""
    high = p2e > vdd / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    phases = []
    for i in edges:
        if not high[i] and high[i + 1]:
            later = edges[edges > i]
            if len(later) == 0:
                continue                      # the run ends inside this pulse
            j = later[0]
            t0 = np.interp(vdd / 2, [p2e[i], p2e[i + 1]], [t[i], t[i + 1]])
            k = j
            while k > i and p2e[k] < 0.9 * vdd:
                k -= 1
            phases.append((t0, t[k] - 1e-9))
    return phases


def held_phases(t, p2e, vdd):
    return [(t0, t_end) for t0, t_end in p2e_phases(t, p2e, vdd) if t_end - t0 > 1e-6]


def normal_p2(t, p2e, vdd):
    """Median length (s) of the phi2 pulses shorter than 1 us, or None when there is none."""
    w = [t_end - t0 for t0, t_end in p2e_phases(t, p2e, vdd) if 0 < t_end - t0 <= 1e-6]
    return float(np.median(w)) if w else None


def slew(t, v, t0, t_end):
    """V/us: 60 % of the step from v(t0) to v(t_end) over the time from its 20 % to its 80 % level, each the last
    time in [t0, t_end] that v is still short of it."""
    m = (t >= t0) & (t <= t_end)
    tw, vw = t[m], v[m]
    v0, v1 = np.interp(t0, t, v), np.interp(t_end, t, v)
    sign = np.sign(v1 - v0)

    def last_short(frac):
        short = np.flatnonzero(sign * (vw - (v0 + frac * (v1 - v0))) < 0)
        if len(short) == 0 or short[-1] + 1 >= len(tw):
            raise ValueError(f"OUT never passes {frac:.0%} of its step in the held phase at {t0 * 1e9:.1f} ns")
        k = short[-1]
        lev = v0 + frac * (v1 - v0)
        return tw[k] + (lev - vw[k]) * (tw[k + 1] - tw[k]) / (vw[k + 1] - vw[k])

    return 0.6 * abs(v1 - v0) / (last_short(0.8) - last_short(0.2)) * 1e-6


def expected_steps(codes):
    """The first transfer's step of OUT (V) after each code change of the stream, in order."""
    return [(1 - P) * SWING * (b - a) / LEVELS for a, b in zip(codes, codes[1:]) if b != a]


def main():
    vdd = supply_voltage()
    steps = expected_steps(read_codes(CODES))
    if len(steps) != 2 or not (steps[0] > 0 > steps[1]):
        raise ValueError(f"{CODES}: expected one step up and then one down, found steps {steps} V")
    d = read_run("settle.dat")
    absent = [n for n in ("time", "v(out)", "v(xdut.p2e)") if n not in d]
    if absent:
        raise ValueError(f"settle.dat lacks {', '.join(absent)}")
    t, out, p2e = d["time"], d["v(out)"], d["v(xdut.p2e)"]
    phases = held_phases(t, p2e, vdd)
    if len(phases) != 2:
        raise ValueError(f"expected 2 held transfer phases, found {len(phases)}")
    names = ("t_up_ns", "t_down_ns")
    w_normal = normal_p2(t, p2e, vdd)
    worst = 0.0
    ends = []
    lines, rates = [], []
    for name, want, (t0, t_end) in zip(names, steps, phases):
        keep = t <= t_end
        tw = np.append(t[keep], t_end)
        ow = np.append(out[keep], np.interp(t_end, t, out))
        v_ref = ow[-1]
        step = v_ref - np.interp(t0, t, out)
        if not step / want >= MIN_STEP:
            raise ValueError(f"the held transfer at {t0 * 1e9:.1f} ns moves OUT by {step:+.4f} V, less than "
                             f"{MIN_STEP:.0%} of its expected {want:+.4f} V: the stage does not transfer")
        ts = settle_time(tw, ow, t0, v_ref, 0.5e-3) * 1e9
        rates.append(slew(t, out, t0, t_end))
        lines += [f"{name} = {ts:.3f}", f"{name[:-3]}_step_v = {step:.4f}"]
        worst = max(worst, ts)
        if w_normal is not None:
            ends.append(abs(np.interp(t0 + w_normal, t, out) - v_ref) * 1e6)
    print("\n".join(lines))
    print(f"t_settle_ns = {worst:.3f}")
    print(f"sr_up_vus = {rates[0]:.3f}")
    print(f"sr_down_vus = {rates[1]:.3f}")
    print(f"sr_vus = {min(rates):.3f}")
    if w_normal is None:
        print("settle_post: no normal phi2 (P2E pulse under 1 us) in the data: p2end figures not taken",
              file=sys.stderr)
        return
    print(f"p2_normal_ns = {w_normal * 1e9:.3f}")
    print(f"p2end_up_uv = {ends[0]:.2f}")
    print(f"p2end_down_uv = {ends[1]:.2f}")
    print(f"p2end_err_uv = {max(ends):.2f}")


if __name__ == "__main__":
    run_post(main, "settle_post")
