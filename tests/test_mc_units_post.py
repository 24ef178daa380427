"""Known-answer tests of benches/mc_units_post.py on a synthetic mc_units.dat as benches/mc_units.sp writes it
(`wrdata mc_units.dat i(vqx) v(p2e)`, VDD 3.3 V, T = 354.308 ns, run to 16.3 T).

Each period p = 1..15 has a P2E pulse from p T + 190 ns to (p + 1) T + 5 ns and, inside it, a triangle of current
into VQX from p T + 195 ns to p T + 205 ns whose area is the period's charge Q[p] (time points on its corners, so
the trapezoid is exact). Between the triangles the current alternates +-200 nA from point to point, as trap leaves
it on a source's current: each whole step carries no charge, so the figures must not see it (an end point
interpolated inside a step would). Period 1 is the reference, Q = 12 fC; unit k's period k + 2 carries
12 fC - q[k]. By hand, with every unit at 300 fC except two:
  q3 = 303, q9 = 298.5: mean 4201.5 / 14 = 300.107143 fC; deviations +2.892857 (0.963940 %) and -1.607143
  (0.535524 %): q_dev_max_pct = 0.963940
  q3 = 296, q9 = 301.5: mean 4197.5 / 14 = 299.821429 fC; deviations -3.821429 (1.274568 %) and +1.678571
  (0.559857 %): q_dev_max_pct = 1.274568
(and the same with units 3 and 9 swapped, so the worst is found in either order).
"""
import numpy as np
import pytest

from posthelp import SPOIL_MESSAGE, figures, run_post, spoil, write_wrdata

T = 354.308e-9
NS = 1e-9
VDD = 3.3
QREF = 12.0


def wave(q, end=16.3, p2e_skip=None):
    """Columns of mc_units.dat for unit charges q[0..13] in fC."""
    charges = {1: QREF}
    charges.update({k + 2: QREF - q[k] for k in range(14)})
    tri = {}
    grid = set(np.round(np.arange(0, end * T, 2 * NS) / 1e-15).astype(np.int64).tolist())
    p2e_pts = [(0.0, 0.0)]
    for p in range(1, 16):
        a = p * T + 195 * NS
        peak = 2 * charges[p] * 1e-15 / (10 * NS)
        tri[p] = (a, peak)
        for x in (a, a + 5 * NS, a + 10 * NS):
            grid.add(int(round(x / 1e-15)))
        if p != p2e_skip:
            r, f = p * T + 190 * NS, (p + 1) * T + 5 * NS
            p2e_pts += [(r - 0.5 * NS, 0.0), (r + 0.5 * NS, VDD), (f - 0.5 * NS, VDD), (f + 0.5 * NS, 0.0)]
    for x, _ in p2e_pts:
        grid.add(int(round(x / 1e-15)))
    grid.add(int(round(end * T / 1e-15)))
    t = np.array(sorted(grid), dtype=float) * 1e-15
    t = t[t <= end * T + 1e-18]
    i = np.zeros_like(t)
    busy = np.zeros(len(t), bool)
    for a, peak in tri.values():
        m = (t >= a) & (t <= a + 10 * NS)
        i[m] = peak * (1 - np.abs(t[m] - a - 5 * NS) / (5 * NS))
        busy |= (t >= a - 2 * NS) & (t <= a + 12 * NS)
    ripple = 2e-7 * (-1.0) ** np.arange(len(t))
    # the ripple only on runs of equal steps far from the triangles (each whole step then carries nothing)
    i = np.where(busy, i, ripple)
    p2e = np.interp(t, *zip(*p2e_pts))
    return {"time": t, "i(vqx)": i, "v(p2e)": p2e}


def q_with(pairs):
    q = [300.0] * 14
    for k, v in pairs.items():
        q[k] = v
    return q


CASES = [({3: 303.0, 9: 298.5}, 300.107143, 0.963940), ({9: 303.0, 3: 298.5}, 300.107143, 0.963940),
         ({3: 296.0, 9: 301.5}, 299.821429, 1.274568), ({9: 296.0, 3: 301.5}, 299.821429, 1.274568)]


@pytest.mark.parametrize("pairs, mean, dev", CASES)
def test_units_known(tmp_path, pairs, mean, dev):
    q = q_with(pairs)
    write_wrdata(tmp_path / "mc_units.dat", wave(q))
    r = run_post("mc_units_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    for k in range(14):
        assert f[f"q{k}_fc"] == pytest.approx(q[k], abs=1e-4)
    assert f["qref_fc"] == pytest.approx(QREF, abs=1e-4)
    assert f["q_mean_fc"] == pytest.approx(mean, abs=1e-5)
    assert f["cu_mean_ff"] == pytest.approx(mean / 2, abs=1e-5)
    assert f["q_dev_max_pct"] == pytest.approx(dev, abs=1e-5)
    assert f["q_sigma_pct"] == pytest.approx(100 * np.std(q, ddof=1) / np.mean(q), abs=1e-4)


def test_units_dead_stage(tmp_path):
    write_wrdata(tmp_path / "mc_units.dat", wave([0.0] * 14))
    r = run_post("mc_units_post.py", tmp_path)
    assert r.returncode != 0 and "no unit transferred charge" in r.stderr and r.stdout == ""


def test_units_stuck_unit_is_a_figure(tmp_path):
    write_wrdata(tmp_path / "mc_units.dat", wave(q_with({5: 0.0})))
    r = run_post("mc_units_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    # mean 3900 / 14 = 278.571429; unit 5 is 100 % below it
    assert figures(r.stdout)["q_dev_max_pct"] == pytest.approx(100.0, abs=1e-5)


def test_units_missing_transfer(tmp_path):
    write_wrdata(tmp_path / "mc_units.dat", wave(q_with({}), p2e_skip=7))
    r = run_post("mc_units_post.py", tmp_path)
    assert r.returncode != 0 and "period 7: 0 P2E pulses" in r.stderr


def test_units_short_run(tmp_path):
    write_wrdata(tmp_path / "mc_units.dat", wave(q_with({}), end=15.9))
    r = run_post("mc_units_post.py", tmp_path)
    assert r.returncode != 0 and "before the last window ends" in r.stderr


def test_units_missing_vector(tmp_path):
    cols = wave(q_with({}))
    del cols["v(p2e)"]
    write_wrdata(tmp_path / "mc_units.dat", cols)
    r = run_post("mc_units_post.py", tmp_path)
    assert r.returncode != 0 and "lacks v(p2e)" in r.stderr


def test_units_no_supply(tmp_path):
    write_wrdata(tmp_path / "mc_units.dat", wave(q_with({})))
    r = run_post("mc_units_post.py", tmp_path, drop=["SIGNOFF_VDD"])
    assert r.returncode != 0 and "SIGNOFF_VDD" in r.stderr


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_units_spoiled_file(tmp_path, how):
    write_wrdata(tmp_path / "mc_units.dat", wave(q_with({})))
    spoil(tmp_path / "mc_units.dat", how)
    r = run_post("mc_units_post.py", tmp_path)
    assert r.returncode != 0 and SPOIL_MESSAGE[how] in r.stderr and r.stdout == ""
