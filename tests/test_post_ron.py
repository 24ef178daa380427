"""Known-answer tests of benches/ron_post.py (review R5) on a synthetic ron.dat as benches/ron.sp writes it
(`wrdata ron.dat v(out) v(busp) v(busn)`): OUT steps 0.65 to 2.65 V by 0.25 V every 2 periods after a 4-period
reset, and each bus sits Ron x 50 uA above OUT. The Rons are chosen so that the largest and smallest sit inside the
sweep, not at its ends. By hand:
  spread A: 150 ... 190 Ohm:  var = (190 / 150 - 1) x 100 = 26.6667 %
  spread B: 200 ... 220 Ohm:  var = (220 / 200 - 1) x 100 = 10.0000 %
"""
import numpy as np
import pytest

from posthelp import SPOIL_MESSAGE, figures, run_post, spoil, write_wrdata

T = 1 / 2.8224e6
SPREAD_A = [160, 150, 170, 190, 180, 175, 165, 155, 185]
SPREAD_B = [210, 205, 200, 215, 220, 212, 208, 203, 206]


def wave(r_p, r_n, n_end=23):
    t = np.linspace(0, n_end * T, n_end * 200 + 1)
    vout = np.full_like(t, 0.65)
    vbp = np.full_like(t, 0.65 + 50e-6 * r_p[0])
    vbn = np.full_like(t, 0.65 + 50e-6 * r_n[0])
    for k in range(9):
        sel = t >= (4 + 2 * k) * T if k else t >= 0
        vout[sel] = 0.65 + 0.25 * k
        vbp[sel] = vout[sel] + 50e-6 * r_p[k]
        vbn[sel] = vout[sel] + 50e-6 * r_n[k]
    return {"time": t, "v(out)": vout, "v(busp)": vbp, "v(busn)": vbn}


@pytest.mark.parametrize("order", ["p worse", "n worse"])
def test_ron_known_both_orders(tmp_path, order):
    r_p, r_n = (SPREAD_A, SPREAD_B) if order == "p worse" else (SPREAD_B, SPREAD_A)
    write_wrdata(tmp_path / "ron.dat", wave(r_p, r_n))
    r = run_post("ron_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    for k in range(9):
        assert f[f"ron_p_{k}"] == pytest.approx(r_p[k], abs=2e-3)
        assert f[f"ron_n_{k}"] == pytest.approx(r_n[k], abs=2e-3)
    worse, better = ("p", "n") if order == "p worse" else ("n", "p")
    assert f[f"var_{worse}_pct"] == pytest.approx(26.6667, abs=1e-3)
    assert f[f"var_{better}_pct"] == pytest.approx(10.0, abs=1e-3)
    assert f["var_pct"] == pytest.approx(26.6667, abs=1e-3)
    assert f["ron_max_ohm"] == pytest.approx(220.0, abs=2e-3)      # in spread B, whichever switch has it


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_ron_spoiled_file(tmp_path, how):
    write_wrdata(tmp_path / "ron.dat", wave(SPREAD_A, SPREAD_B))
    spoil(tmp_path / "ron.dat", how)
    r = run_post("ron_post.py", tmp_path)
    assert r.returncode != 0 and SPOIL_MESSAGE[how] in r.stderr and r.stdout == ""


def test_ron_flat_out(tmp_path):
    # OUT never leaves 0.65 V (the level source did not run); the buses keep a constant drop: 0 % would pass
    d = wave(SPREAD_A, SPREAD_B)
    d["v(out)"] = np.full_like(d["time"], 0.65)
    d["v(busp)"] = d["v(out)"] + 50e-6 * 150
    d["v(busn)"] = d["v(out)"] + 50e-6 * 200
    write_wrdata(tmp_path / "ron.dat", d)
    r = run_post("ron_post.py", tmp_path)
    assert r.returncode != 0 and "not the deck's 0.90 V" in r.stderr and r.stdout == ""


def test_ron_flat_bus(tmp_path):
    # BUSN sits on OUT: no drop, no current through the switch
    d = wave(SPREAD_A, SPREAD_B)
    d["v(busn)"] = d["v(out)"].copy()
    write_wrdata(tmp_path / "ron.dat", d)
    r = run_post("ron_post.py", tmp_path)
    assert r.returncode != 0 and "BS_N's Ron at level 0 is 0.000 Ohm" in r.stderr


def test_ron_short_run(tmp_path):
    write_wrdata(tmp_path / "ron.dat", wave(SPREAD_A, SPREAD_B, n_end=21))
    r = run_post("ron_post.py", tmp_path)
    assert r.returncode != 0 and "before the last level's sample" in r.stderr


def test_ron_missing_vector(tmp_path):
    d = wave(SPREAD_A, SPREAD_B)
    del d["v(busp)"]
    write_wrdata(tmp_path / "ron.dat", d)
    r = run_post("ron_post.py", tmp_path)
    assert r.returncode != 0 and "ron.dat lacks v(busp)" in r.stderr


@pytest.mark.parametrize("switch", ["p", "n"])
def test_ron_switch_that_does_not_close(tmp_path, switch):
    """Review R16: a switch that does not close leaves its bus far above OUT; a Ron above 2 kOhm fails (its
    variation alone need not)."""
    d = wave(SPREAD_A, SPREAD_B)
    d[f"v(bus{switch})"] = d["v(out)"] + 50e-6 * 5e3           # 5 kOhm at every level: 0 % variation
    write_wrdata(tmp_path / "ron.dat", d)
    r = run_post("ron_post.py", tmp_path)
    assert r.returncode != 0 and r.stdout == ""
    assert f"BS_{switch.upper()}'s Ron at level 0 is 5000.0 Ohm" in r.stderr and "does not close" in r.stderr
