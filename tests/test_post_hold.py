"""Known-answer tests of benches/hold_post.py (review R5, F2) on a synthetic hold.dat as benches/hold.sp writes it
(`wrdata hold.dat v(xdut.p1e) v(xdut.p1) v(xdut.xcore.xarr.xu0.dl) ... xu13.dl`, 10 periods, VDD 3.3 V).

Every edge is a 1 ns ramp centred on its vdd/2 crossing. From period 4 on (after reset) P1E rises through vdd/2 at
t0 + 5 ns and P1 falls through it at t0 + 170 ns, so each window is [t0 + 5, t0 + 171] ns: 12 windows (periods 4
to 15). A unit's DL crossing outside a window has the margin of its distance to the nearest window edge; inside,
minus its distance to the nearer edge. By hand (T = 354.308 ns):
  8T + 350 ns: next window opens at 9T + 5 ns: 354.308 + 5 - 350 = 9.308 ns
  9T + 200 ns: 200 - 171 = 29 ns;  6T + 190 ns: 190 - 171 = 19 ns;  7T + 185 ns: 14 ns
  10T + 100 ns, inside: -min(100 - 5, 171 - 100) = -71 ns
A crossing in reset (2T + 100 ns) is not counted.
"""
import os
import sys

import numpy as np
import pytest

from posthelp import ROOT, SPOIL_MESSAGE, figures, run_post, spoil, write_wrdata

sys.path.insert(0, os.path.join(ROOT, "benches"))
import hold_post  # noqa: E402

T = 1 / 2.8224e6
NS = 1e-9
VDD = 3.3
UNITS = 14


def edges_pwl(centres, start_high=False):
    """PWL points of a 0/VDD signal that toggles at each centre (1 ns ramps)."""
    v = VDD if start_high else 0.0
    pts = [(0.0, v)]
    for c in sorted(centres):
        pts += [(c - 0.5 * NS, v), (c + 0.5 * NS, VDD - v)]
        v = VDD - v
    return pts


def wave(unit_crossings, n_end=hold_post.END):
    sigs = {"v(xdut.p1e)": edges_pwl([x for p in range(4, n_end) for x in (p * T + 5 * NS, p * T + 165 * NS)]),
            "v(xdut.p1)": edges_pwl([x for p in range(4, n_end) for x in (p * T + 8 * NS, p * T + 170 * NS)])}
    for i in range(UNITS):
        sigs[f"v(xdut.xcore.xarr.xu{i}.dl)"] = edges_pwl(unit_crossings.get(i, []))
    end = n_end * T
    grid = set(np.arange(0, end, 5 * NS).tolist()) | {end}
    for pts in sigs.values():
        grid.update(t for t, _ in pts if t <= end)
    t = np.unique(np.round(np.array(sorted(grid)) / 1e-15) * 1e-15)
    cols = {"time": t}
    for name, pts in sigs.items():
        cols[name] = np.interp(t, *zip(*pts))
    return cols


NEAR = [8 * T + 350 * NS, 9 * T + 200 * NS]          # margins 9.308 and 29 ns
FAR = [6 * T + 190 * NS, 7 * T + 185 * NS]           # margins 19 and 14 ns


@pytest.mark.parametrize("near, far", [(3, 9), (9, 3)])
def test_hold_known_both_orders(tmp_path, near, far):
    write_wrdata(tmp_path / "hold.dat", wave({near: NEAR, far: FAR, 0: [2 * T + 100 * NS]}))
    r = run_post("hold_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["windows"] == hold_post.END - 4          # one a period after the 4 of reset
    assert f["crossings"] == 4
    assert f["inside"] == 0
    assert f["margin_ns"] == pytest.approx(9.308, abs=1e-3)


def test_hold_inside_window(tmp_path):
    write_wrdata(tmp_path / "hold.dat", wave({3: NEAR, 5: [6 * T + 100 * NS, 7 * T + 250 * NS]}))
    r = run_post("hold_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["crossings"] == 4 and f["inside"] == 1
    assert f["margin_ns"] == pytest.approx(-71.0, abs=1e-3)


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_hold_spoiled_file(tmp_path, how):
    write_wrdata(tmp_path / "hold.dat", wave({3: NEAR}))
    spoil(tmp_path / "hold.dat", how)
    r = run_post("hold_post.py", tmp_path)
    assert r.returncode != 0 and SPOIL_MESSAGE[how] in r.stderr and r.stdout == ""


def test_hold_flat_data(tmp_path):
    # no unit's latch output changes: the run tests nothing
    write_wrdata(tmp_path / "hold.dat", wave({}))
    r = run_post("hold_post.py", tmp_path)
    assert r.returncode != 0 and "no unit's latch output changed" in r.stderr and r.stdout == ""


def test_hold_flat_phase(tmp_path):
    d = wave({3: NEAR})
    d["v(xdut.p1e)"] = np.zeros_like(d["time"])
    write_wrdata(tmp_path / "hold.dat", d)
    r = run_post("hold_post.py", tmp_path)
    assert r.returncode != 0 and "only 0 sampling windows" in r.stderr


def test_hold_short_run(tmp_path):
    write_wrdata(tmp_path / "hold.dat", wave({3: NEAR}, n_end=hold_post.END - 2))
    r = run_post("hold_post.py", tmp_path)
    assert r.returncode != 0 and f"before period {hold_post.END}" in r.stderr


def test_hold_missing_vector(tmp_path):
    d = wave({3: NEAR})
    del d["v(xdut.xcore.xarr.xu13.dl)"]
    write_wrdata(tmp_path / "hold.dat", d)
    r = run_post("hold_post.py", tmp_path)
    assert r.returncode != 0 and "lacks v(xdut.xcore.xarr.xu13.dl)" in r.stderr


@pytest.mark.parametrize("env, drop, msg", [({}, ["SIGNOFF_VDD"], "SIGNOFF_VDD is not set"),
                                            ({"SIGNOFF_VDD": "x"}, [], "is not a number"),
                                            ({"SIGNOFF_VDD": "-3.3"}, [], "not a positive supply")])
def test_hold_supply_value(tmp_path, env, drop, msg):
    write_wrdata(tmp_path / "hold.dat", wave({3: NEAR}))
    r = run_post("hold_post.py", tmp_path, env=env, drop=drop)
    assert r.returncode != 0 and msg in r.stderr
