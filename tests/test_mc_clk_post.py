"""Known-answer tests of benches/mc_clk_post.py on a synthetic mc_clk.dat as benches/mc_clk.sp writes it
(`wrdata mc_clk.dat v(p1e) v(p1eb) v(p1) v(p1b) v(p2e) v(p2eb) v(p2) v(p2b) v(xcore.xarr.xu0.dl) .. v(xcore.xarr.xu13.dl)`,
VDD 3.3 V, run to 750 ns).

Every edge is a 1 ns ramp centred on the time given, so a rising output passes 10 % 0.4 ns before its centre and
90 % 0.4 ns after it; each complement is the mirror of its phase. Centres (ns, after the period's start nT):
P1E rises at 70 (the first phase 1, after RST's release) and at T + 14, 2T + 13.5, falls at T/2 + 5, 3T/2 + 5;
P1 rises at 73, T + 17, 2T + 17, falls at T/2 + 8 and 3T/2 + 8; P2E rises at T/2 + 12 and 3T/2 + A, falls at
T + 5.3 and 2T + 5.3; P2 rises at T/2 + 15 and 3T/2 + 15, falls at T + 9 and 2T + 9. By hand:
  gap12 = (P2E begun, centre - 0.4) - (P1 off, centre + 0.4): 12 - 8 - 0.8 = 3.2 ns at T/2 and A - 8.8 at 3T/2;
  gap21 = 14 - 9 - 0.8 = 4.2 ns at T and 13.5 - 9.8 = 3.7 ns at 2T.
  With A = 11: 2.2 ns at 3T/2: gap12_ns = 2.2, gap_min_ns = 2.2; with A = 13: 4.2 at 3T/2: gap12_ns 3.2 and
  gap_min_ns = 3.2 (the first edge the worst).
Windows (P1E rising through VDD/2 to 1 ns after P1 falls through it): [70, T/2 + 9] and [T + 14, 3T/2 + 9]; the
third has no end in the run: windows = 2. Every unit's DL toggles at T/2 + 19 and 3T/2 + 19 ns (margins 10 ns),
except two units, which cross at T/2 + 14 (margin 5 ns) and 3T/2 + 12 (margin 3 ns), in either order; unit 0 also
crosses at 30 ns, before RST's release, which is not counted: crossings = 28, margin_ns = 3.
A crossing at T + 100 ns lies inside the second window: -min(100 - 14, T/2 + 9 - 100) = -min(86, 86.154) = -86.
"""
import numpy as np
import pytest

from posthelp import SPOIL_MESSAGE, figures, run_post, spoil, write_wrdata

T = 354.308e-9
NS = 1e-9
VDD = 3.3
END = 750e-9


def ramps(rises, falls, start_high=False):
    pts = [(0.0, VDD if start_high else 0.0)]
    for c, up in sorted([(x, True) for x in rises] + [(x, False) for x in falls]):
        lo, hi = (0.0, VDD) if up else (VDD, 0.0)
        pts += [(c - 0.5 * NS, lo), (c + 0.5 * NS, hi)]
    return pts


def wave(a=11.0, dl=None, end=END):
    h = T / 2
    sig = {
        "p1e": ramps([70 * NS, T + 14 * NS, 2 * T + 13.5 * NS], [h + 5 * NS, 3 * h + 5 * NS]),
        "p1": ramps([73 * NS, T + 17 * NS, 2 * T + 17 * NS], [h + 8 * NS, 3 * h + 8 * NS]),
        "p2e": ramps([h + 12 * NS, 3 * h + a * NS], [T + 5.3 * NS, 2 * T + 5.3 * NS]),
        "p2": ramps([h + 15 * NS, 3 * h + 15 * NS], [T + 9 * NS, 2 * T + 9 * NS]),
    }
    dl = dl or {}
    cols = {}
    t = np.unique(np.concatenate([np.arange(0, end, 0.1 * NS), [end]] +
                                 [[x for x, _ in p] for p in sig.values()]))
    t = t[t <= end]
    for s, pts in sig.items():
        v = np.interp(t, *zip(*pts))
        cols[f"v({s})"] = v
        cols[f"v({s}b)"] = VDD - v
    for i in range(14):
        cs = dl.get(i, [h + 19 * NS, 3 * h + 19 * NS])
        cols[f"v(xcore.xarr.xu{i}.dl)"] = np.interp(t, *zip(*ramps(cs[0::2], cs[1::2])))
    out = {"time": t}
    for n in ["p1e", "p1eb", "p1", "p1b", "p2e", "p2eb", "p2", "p2b"]:
        out[f"v({n})"] = cols[f"v({n})"]
    out.update({f"v(xcore.xarr.xu{i}.dl)": cols[f"v(xcore.xarr.xu{i}.dl)"] for i in range(14)})
    return out


@pytest.mark.parametrize("a, g12, gmin", [(11.0, 2.2, 2.2), (13.0, 3.2, 3.2)])
def test_clk_gap_known(tmp_path, a, g12, gmin):
    write_wrdata(tmp_path / "mc_clk.dat", wave(a=a))
    r = run_post("mc_clk_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["gap12_ns"] == pytest.approx(g12, abs=1e-3)
    assert f["gap21_ns"] == pytest.approx(3.7, abs=1e-3)
    assert f["gap_min_ns"] == pytest.approx(gmin, abs=1e-3)
    assert f["windows"] == 2
    assert f["crossings"] == 28
    assert f["margin_ns"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("near, far", [(3, 9), (9, 3)])
def test_clk_hold_known_both_orders(tmp_path, near, far):
    dl = {near: [T / 2 + 19 * NS, 3 * T / 2 + 12 * NS], far: [T / 2 + 14 * NS, 3 * T / 2 + 19 * NS],
          0: [30 * NS, T / 2 + 19 * NS, 3 * T / 2 + 19 * NS]}
    write_wrdata(tmp_path / "mc_clk.dat", wave(dl=dl))
    r = run_post("mc_clk_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["crossings"] == 28 and f["inside"] == 0
    assert f["margin_ns"] == pytest.approx(3.0, abs=1e-3)


def test_clk_hold_inside(tmp_path):
    write_wrdata(tmp_path / "mc_clk.dat", wave(dl={5: [T / 2 + 19 * NS, T + 100 * NS]}))
    r = run_post("mc_clk_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["inside"] == 1 and f["crossings"] == 28
    assert f["margin_ns"] == pytest.approx(-86.0, abs=1e-3)


def test_clk_latch_never_changes(tmp_path):
    write_wrdata(tmp_path / "mc_clk.dat", wave(dl={7: [30 * NS]}))
    r = run_post("mc_clk_post.py", tmp_path)
    assert r.returncode != 0 and "unit 7's latch never changed" in r.stderr and r.stdout == ""


def test_clk_missing_edge(tmp_path):
    cols = wave()
    cols["v(p2e)"] = np.zeros_like(cols["v(p2e)"])
    write_wrdata(tmp_path / "mc_clk.dat", cols)
    r = run_post("mc_clk_post.py", tmp_path)
    assert r.returncode != 0 and "no rise of p2e" in r.stderr


def test_clk_short_run(tmp_path):
    write_wrdata(tmp_path / "mc_clk.dat", wave(end=700e-9))
    r = run_post("mc_clk_post.py", tmp_path)
    assert r.returncode != 0 and "before 2T + 30 ns" in r.stderr


def test_clk_no_supply(tmp_path):
    write_wrdata(tmp_path / "mc_clk.dat", wave())
    r = run_post("mc_clk_post.py", tmp_path, drop=["SIGNOFF_VDD"])
    assert r.returncode != 0 and "SIGNOFF_VDD" in r.stderr


def test_clk_missing_vector(tmp_path):
    cols = wave()
    del cols["v(xcore.xarr.xu4.dl)"]
    write_wrdata(tmp_path / "mc_clk.dat", cols)
    r = run_post("mc_clk_post.py", tmp_path)
    assert r.returncode != 0 and "lacks v(xcore.xarr.xu4.dl)" in r.stderr


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_clk_spoiled_file(tmp_path, how):
    write_wrdata(tmp_path / "mc_clk.dat", wave())
    spoil(tmp_path / "mc_clk.dat", how)
    r = run_post("mc_clk_post.py", tmp_path)
    assert r.returncode != 0 and SPOIL_MESSAGE[how] in r.stderr and r.stdout == ""
