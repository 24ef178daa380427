"""Known-answer tests of benches/stress_stage_post.py (review R5) on a synthetic stress_stage.dat as
benches/stress_stage.sp writes it (`wrdata stress_stage.dat v(out) v(xdut.busp) v(xdut.busn) v(xdut.xcore.xbsp.g)
v(xdut.xcore.xbsn.g)`, 25 periods).

After the 4-period reset OUT is 0.65 V (periods 4 to 9), 2.65 V (10 to 15) and 0.65 V again (16 to 24). In phi1
each bus sits at its reference (BUSP 2.65 V, BUSN 0.65 V) and both gates at 0; in phi2 both buses sit on OUT and
each gate at OUT + its boost. Once, in one phi2, a bus is dragged below OUT by a dip, and that gate's stress is
boost + dip. By hand:
  boost 2.8 V, dip 0.3 V (period 12, OUT 2.65 V): gate 5.45 V, lower terminal 2.35 V: 3.10 V
  boost 2.9 V, dip 0.15 V (period 18, OUT 0.65 V): gate 3.55 V, lower terminal 0.50 V: 3.05 V
In reset a gate is put at 6 V over 1.1 V terminals (4.9 V): the figure is taken after reset and does not see it.
"""
import numpy as np
import pytest

from posthelp import SPOIL_MESSAGE, figures, run_post, spoil, write_wrdata

T = 1 / 2.8224e6
N = 100                       # samples a period


def wave(p=(2.8, 0.3, 12), n=(2.9, 0.15, 18), n_end=25):
    t = np.arange(n_end * N + 1) * T / N
    period = np.floor(t / T + 1e-9).astype(int)
    phi2 = (t / T - period) >= 0.5
    out = np.where(period < 4, 1.1, np.where((period >= 10) & (period < 16), 2.65, 0.65))
    busp = np.where(phi2, out, 2.65)
    busn = np.where(phi2, out, 0.65)
    gp = np.where(phi2, out + p[0], 0.0)
    gn = np.where(phi2, out + n[0], 0.0)
    rst = period < 4
    busp[rst], busn[rst], gp[rst], gn[rst] = 1.1, 1.1, 6.0, 6.0
    ev = phi2 & (period == p[2])
    busp[ev] = out[ev] - p[1]
    ev = phi2 & (period == n[2])
    busn[ev] = out[ev] - n[1]
    return {"time": t, "v(out)": out, "v(xdut.busp)": busp, "v(xdut.busn)": busn, "v(xdut.xcore.xbsp.g)": gp,
            "v(xdut.xcore.xbsn.g)": gn}


@pytest.mark.parametrize("swap", [False, True])
def test_stress_stage_known_both_orders(tmp_path, swap):
    a, b = (2.8, 0.3, 12), (2.9, 0.15, 18)
    p, n = (b, a) if swap else (a, b)
    write_wrdata(tmp_path / "stress_stage.dat", wave(p, n))
    r = run_post("stress_stage_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["vgch_p_max_v"] == pytest.approx(3.05 if swap else 3.10, abs=1e-4)
    assert f["vgch_n_max_v"] == pytest.approx(3.10 if swap else 3.05, abs=1e-4)
    assert f["vgch_max_v"] == pytest.approx(3.10, abs=1e-4)


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_stress_stage_spoiled_file(tmp_path, how):
    write_wrdata(tmp_path / "stress_stage.dat", wave())
    spoil(tmp_path / "stress_stage.dat", how)
    r = run_post("stress_stage_post.py", tmp_path)
    assert r.returncode != 0 and SPOIL_MESSAGE[how] in r.stderr and r.stdout == ""


@pytest.mark.parametrize("name, label", [("v(xdut.xcore.xbsp.g)", "BS_P's gate"),
                                         ("v(xdut.xcore.xbsn.g)", "BS_N's gate"), ("v(out)", "OUT")])
def test_stress_stage_flat(tmp_path, name, label):
    # a gate that never boosts (or an OUT that never steps) would print a small, passing stress
    d = wave()
    d[name] = np.full_like(d["time"], 0.65)
    write_wrdata(tmp_path / "stress_stage.dat", d)
    r = run_post("stress_stage_post.py", tmp_path)
    assert r.returncode != 0 and f"{label} swings 0.000 V" in r.stderr and r.stdout == ""


def test_stress_stage_short_run(tmp_path):
    write_wrdata(tmp_path / "stress_stage.dat", wave(n_end=20))
    r = run_post("stress_stage_post.py", tmp_path)
    assert r.returncode != 0 and "before period 25" in r.stderr


def test_stress_stage_missing_vector(tmp_path):
    d = wave()
    del d["v(xdut.xcore.xbsn.g)"]
    write_wrdata(tmp_path / "stress_stage.dat", d)
    r = run_post("stress_stage_post.py", tmp_path)
    assert r.returncode != 0 and "lacks v(xdut.xcore.xbsn.g)" in r.stderr
