"""Known-answer tests of benches/clk_post.py (review R5) on a synthetic clk_wave.txt as benches/clk.sp writes it.

Every phase edge is a straight 1 ns ramp (0 to VDD = 3.3 V), so a ramp starting at s crosses 10 % at s + 0.1 ns,
50 % at s + 0.5 ns and 90 % at s + 0.9 ns. PxEB mirrors PxE at the same times; PxB mirrors Px 0.2 ns later. With
the edge starts of one period (ns from the period's start t0):
  P1E rises 10, P1 rises 13, P1E falls 170, P1 falls 173, P2E rises 178, P2 rises 181, P2E falls 347, P2 falls 350,
the figures are, by hand:
  gap12 (strict)  = P2E starts (178 + 0.1) - P1B ends (173 + 0.2 + 0.9)                = 4.0 ns
  gap21 (strict)  = next P1E starts (354.308 + 10 + 0.1) - P2B ends (350 + 0.2 + 0.9)    = 13.308 ns
  gap50_12        = 178.5 - 173.5 = 5.0 ns;  gap50_21 = 364.808 - 350.5 = 14.308 ns
  el1 (strict)    = P1 begins to fall (173 + 0.1) - P1E off (170 + 0.9)                  = 2.2 ns (el2 the same)
  ef1 = ef2       = 3.0 ns;  p2w = 350 - 181 = 169 ns;  p1w = 173 - 13 = 160 ns
"""
import os
import sys

import numpy as np
import pytest

from posthelp import ROOT, SPOIL_MESSAGE, figures, run_post, spoil, write_wrdata

sys.path.insert(0, os.path.join(ROOT, "benches"))
import clk_post  # noqa: E402

T = 354.308e-9
NS = 1e-9
VDD = 3.3
R = 1.0              # ns, every edge
DB = 0.2             # ns, PxB after Px
BASE = {"e1r": 10.0, "l1r": 13.0, "e1f": 170.0, "l1f": 173.0, "e2r": 178.0, "l2r": 181.0, "e2f": 347.0,
        "l2f": 350.0}
COPIES = {"a": "vddd", "l": "1v08", "h": "1v32"}
NRST, FIRST, LAST = clk_post.NRST, clk_post.P_FIRST, clk_post.P_LAST    # reset periods, the measured ones
PERIODS = LAST + 2   # the deck's run


def pulses(edges, hi):
    """PWL points of a signal low (0) in reset, with one high pulse a period: edges = [(rise start, fall start) s]."""
    pts = [(0.0, 0.0)]
    for r, f in edges:
        pts += [(r, 0.0), (r + R * NS, hi), (f, hi), (f + R * NS, 0.0)]
    return pts


def build(tmp_path, change=None, reset_level=None, periods=PERIODS, idd=(-40e-6, -60e-6), iddd=(-0.05e-6, -0.07e-6)):
    """change: {copy: {period: {edge: ns}}} edits the BASE edges; reset_level: {copy: (signal, volts)} puts a
    phase at that level during reset (60 ns to NRST T - 5 ns)."""
    change = change or {}
    reset_level = reset_level or {}
    sig_pts = {}
    for cp in COPIES:
        per = {}
        for p in range(NRST, periods):
            e = dict(BASE)
            e.update(change.get(cp, {}).get(p, {}))
            per[p] = {k: p * T + v * NS for k, v in e.items()}
        for ph in ("1", "2"):
            early = [(per[p][f"e{ph}r"], per[p][f"e{ph}f"]) for p in per]
            late = [(per[p][f"l{ph}r"], per[p][f"l{ph}f"]) for p in per]
            sig_pts[f"p{ph}e{cp}"] = pulses(early, VDD)
            sig_pts[f"p{ph}{cp}"] = pulses(late, VDD)
            sig_pts[f"p{ph}eb{cp}"] = [(t, VDD - v) for t, v in pulses(early, VDD)]
            sig_pts[f"p{ph}b{cp}"] = [(t + (DB * NS if t > 0 else 0), VDD - v) for t, v in pulses(late, VDD)]
        # RSTH high in reset, falling 5 ns after RST's release at NRST T
        sig_pts[f"rsth{cp}"] = [(0.0, VDD), (NRST * T + 5 * NS, VDD), (NRST * T + 6 * NS, 0.0)]
        if cp in reset_level:
            s, lev = reset_level[cp]
            pts = sig_pts[f"{s}{cp}"]
            sig_pts[f"{s}{cp}"] = [(0.0, 0.0), (50 * NS, 0.0), (60 * NS, lev), (NRST * T - 5 * NS, lev),
                                   (NRST * T - 4 * NS, 0.0)] + pts[1:]
    t_end = periods * T
    # supply currents: a square wave of period T with 0.1 ns ramps centred on t0 and t0 + T/2
    cur_pts = {}
    for name, (i1, i2) in (("i(vdda)", idd), ("i(vddda)", iddd)):
        pts = [(0.0, i1)]
        for p in range(periods):
            t0 = p * T
            pts += [(t0 + T / 2 - 0.05 * NS, i1), (t0 + T / 2 + 0.05 * NS, i2), (t0 + T - 0.05 * NS, i2),
                    (t0 + T + 0.05 * NS, i1)]
        cur_pts[name] = pts
    grid = {0.0, t_end, NRST * T, (LAST + 1) * T}
    grid.update(np.arange(0, t_end, 10 * NS).tolist())
    for pts in list(sig_pts.values()) + list(cur_pts.values()):
        grid.update(t for t, _ in pts if t <= t_end)
    t = np.unique(np.round(np.array(sorted(grid)) / 1e-15) * 1e-15)     # on a 1 fs grid: no two rows alike
    cols = {"time": t}
    for cp in COPIES:
        for s in ("p1e", "p1eb", "p1", "p1b", "p2e", "p2eb", "p2", "p2b", "rsth"):
            pts = sig_pts[f"{s}{cp}"]
            cols[f"v({s}{cp})"] = np.interp(t, [x for x, _ in pts], [y for _, y in pts])
    for cp, other in (("l", "vddl"), ("h", "vddh")):
        cols[f"i({other})"] = np.interp(t, *zip(*cur_pts["i(vdda)"]))
    cols["i(vdda)"] = np.interp(t, *zip(*cur_pts["i(vdda)"]))
    for name in ("i(vddda)", "i(vdddl)", "i(vdddh)"):
        cols[name] = np.interp(t, *zip(*cur_pts["i(vddda)"]))
    write_wrdata(tmp_path / "clk_wave.txt", cols)
    return cols


def run(tmp_path, **kw):
    r = run_post("clk_post.py", tmp_path, **kw)
    return r, figures(r.stdout)


def test_clk_base(tmp_path):
    build(tmp_path)
    r, f = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    for label in COPIES.values():
        assert f[f"gap12_{label}_ns"] == pytest.approx(4.0, abs=1e-3)
        assert f[f"gap21_{label}_ns"] == pytest.approx(13.308, abs=5e-3)     # printed to 4 digits: 13.31
        assert f[f"gap50_12_{label}_ns"] == pytest.approx(5.0, abs=1e-3)
        assert f[f"gap50_21_{label}_ns"] == pytest.approx(14.308, abs=6e-3)  # 14.31
        assert f[f"el1_{label}_ns"] == pytest.approx(2.2, abs=1e-3)
        assert f[f"el2_{label}_ns"] == pytest.approx(2.2, abs=1e-3)
        assert f[f"ef1_{label}_ns"] == pytest.approx(3.0, abs=1e-3)
        assert f[f"ef2_{label}_ns"] == pytest.approx(3.0, abs=1e-3)
        assert f[f"p2w_{label}_ns"] == pytest.approx(169.0, abs=0.05)
        assert f[f"p1w_{label}_ns"] == pytest.approx(160.0, abs=0.05)
        assert f[f"reset_high_max_{label}_v"] == 0
        assert f[f"reset_bar_min_{label}_v"] == pytest.approx(3.3)
    assert f["gap_min_ns"] == pytest.approx(4.0, abs=1e-3)
    assert f["gap50_min_ns"] == pytest.approx(5.0, abs=1e-3)
    assert f["early_late_min_ns"] == pytest.approx(2.2, abs=1e-3)
    assert f["early_first_min_ns"] == pytest.approx(3.0, abs=1e-3)
    assert f["p2_width_min_ns"] == pytest.approx(169.0, abs=0.05)
    assert f["p1_width_min_ns"] == pytest.approx(160.0, abs=0.05)
    # -40 uA in the first half of each period, -60 uA in the second: 50 uA drawn on average
    assert f["idd_clk_ua"] == pytest.approx(50.0, abs=1e-3)
    assert f["iddd_clk_ua"] == pytest.approx(0.06, abs=1e-6)
    assert f["clk_ok"] == 1


# Worst-of in both orders: the smaller value sits once in one copy (and phase), once in the other.
# A P2E rise 1 ns earlier (177) takes gap12 to 3.0 ns and gap50_12 to 4.0; both P2 edges 10 ns later (357, 360)
# take gap21 to 354.308 + 10.1 - 361.1 = 3.308 ns and gap50_21 to 364.808 - 360.5 = 4.308 ns, and P2's width to
# 360 - 181 = 179 ns.
GAP12 = {"e2r": 177.0}
GAP21 = {"e2f": 357.0, "l2f": 360.0}


@pytest.mark.parametrize("where12, where21", [("l", "h"), ("h", "l"), ("a", "l")])
def test_clk_gap_worst_both_orders(tmp_path, where12, where21):
    build(tmp_path, change={where12: {FIRST: GAP12}, where21: {FIRST + 1: GAP21}})
    r, f = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert f[f"gap12_{COPIES[where12]}_ns"] == pytest.approx(3.0, abs=1e-3)
    assert f[f"gap21_{COPIES[where21]}_ns"] == pytest.approx(3.308, abs=1e-3)
    assert f["gap_min_ns"] == pytest.approx(3.0, abs=1e-3)
    assert f["gap50_min_ns"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("where12, where21", [("l", "h"), ("h", "l")])
def test_clk_gap21_the_smaller(tmp_path, where12, where21):
    # P2E rises 0.5 ns earlier: gap12 3.5 ns; gap21 3.308 ns is now the worst, in the other copy
    build(tmp_path, change={where12: {FIRST + 1: {"e2r": 177.5}}, where21: {FIRST: GAP21}})
    r, f = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert f[f"gap12_{COPIES[where12]}_ns"] == pytest.approx(3.5, abs=1e-3)
    assert f["gap_min_ns"] == pytest.approx(3.308, abs=1e-3)
    assert f["gap50_min_ns"] == pytest.approx(4.308, abs=1e-3)


@pytest.mark.parametrize("where1, where2", [("l", "h"), ("h", "l")])
def test_clk_early_late_worst_both_orders(tmp_path, where1, where2):
    # P1 falls 0.5 ns earlier (172.5; P2E then starts 5.5 ns after it): el1 = 172.6 - 170.9 = 1.7 ns;
    # P2 falls 0.3 ns earlier (349.7): el2 = 349.8 - 347.9 = 1.9 ns
    build(tmp_path, change={where1: {FIRST: {"l1f": 172.5}}, where2: {FIRST + 1: {"l2f": 349.7}}})
    r, f = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert f[f"el1_{COPIES[where1]}_ns"] == pytest.approx(1.7, abs=1e-3)
    assert f[f"el2_{COPIES[where2]}_ns"] == pytest.approx(1.9, abs=1e-3)
    assert f["early_late_min_ns"] == pytest.approx(1.7, abs=1e-3)
    # and the other way round: el2 the smaller
    build(tmp_path, change={where1: {FIRST: {"l1f": 172.8}}, where2: {FIRST + 1: {"l2f": 349.4}}})
    r, f = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    # el1 = 172.9 - 170.9 = 2.0 ns; el2 = 349.5 - 347.9 = 1.6 ns
    assert f[f"el1_{COPIES[where1]}_ns"] == pytest.approx(2.0, abs=1e-3)
    assert f["early_late_min_ns"] == pytest.approx(1.6, abs=1e-3)


@pytest.mark.parametrize("narrow, wide", [("l", "h"), ("h", "l")])
def test_clk_p2_width_worst_both_orders(tmp_path, narrow, wide):
    # P2 rises 2 ns later (183): width 167 ns, ef2 5 ns; in the other copy 1 ns later: 168 ns
    build(tmp_path, change={narrow: {FIRST: {"l2r": 183.0}}, wide: {FIRST + 1: {"l2r": 182.0}}})
    r, f = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert f[f"p2w_{COPIES[narrow]}_ns"] == pytest.approx(167.0, abs=0.05)
    assert f[f"p2w_{COPIES[wide]}_ns"] == pytest.approx(168.0, abs=0.05)
    assert f["p2_width_min_ns"] == pytest.approx(167.0, abs=0.05)
    assert f["early_first_min_ns"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("big, small", [("l", "h"), ("h", "a")])
def test_clk_reset_worst_both_orders(tmp_path, big, small):
    # a phase left at 20 mV in one copy's reset and at 10 mV in another's: the largest is 20 mV
    build(tmp_path, reset_level={big: ("p2e", 0.02), small: ("p1", 0.01)})
    r, f = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert f[f"reset_high_max_{COPIES[big]}_v"] == pytest.approx(0.02)
    assert f[f"reset_high_max_{COPIES[small]}_v"] == pytest.approx(0.01)
    assert f["reset_high_max_v"] == pytest.approx(0.02)


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_clk_spoiled_file(tmp_path, how):
    build(tmp_path)
    spoil(tmp_path / "clk_wave.txt", how)
    r, f = run(tmp_path)
    assert r.returncode != 0
    assert SPOIL_MESSAGE[how] in r.stderr
    assert "clk_failed" in r.stdout and set(f) == {"clk_ok"} and f["clk_ok"] == 0


def test_clk_flat_phase(tmp_path):
    cols = build(tmp_path)
    cols["v(p2h)"] = np.zeros_like(cols["time"])
    write_wrdata(tmp_path / "clk_wave.txt", cols)
    r, f = run(tmp_path)
    assert r.returncode != 0 and "p2 stuck" in r.stderr and "gap_min_ns" not in f


def test_clk_flat_supply_current(tmp_path):
    build(tmp_path, idd=(-50e-6, -50e-6))
    r, f = run(tmp_path)
    assert r.returncode != 0 and "i(vdda) is flat" in r.stderr and "idd_clk_ua" not in f


def test_clk_missing_vector(tmp_path):
    cols = build(tmp_path)
    del cols["v(p1bl)"]
    write_wrdata(tmp_path / "clk_wave.txt", cols)
    r, _ = run(tmp_path)
    assert r.returncode != 0 and "lacks v(p1bl)" in r.stderr


def test_clk_short_run(tmp_path):
    build(tmp_path, periods=LAST + 1)
    r, _ = run(tmp_path)
    assert r.returncode != 0 and "run too short" in r.stderr


@pytest.mark.parametrize("env, drop, msg", [({}, ["SIGNOFF_VDD"], "SIGNOFF_VDD not set"),
                                            ({"SIGNOFF_VDD": "three"}, [], "not a number"),
                                            ({"SIGNOFF_VDD": "nan"}, [], "not a positive supply")])
def test_clk_supply_value(tmp_path, env, drop, msg):
    build(tmp_path)
    r, _ = run(tmp_path, env=env, drop=drop)
    assert r.returncode != 0 and msg in r.stderr
