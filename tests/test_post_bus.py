"""Known-answer tests of benches/bus_post.py (review R19) on a synthetic bus.dat as benches/bus.sp writes it: OUT at
code 0's level, BUSN and three plates at 0.65 V with one dip each. By hand: the lowest is the dip placed lowest,
whichever node carries it, at its time after the 4-period reset."""
import numpy as np
import pytest

from posthelp import SPOIL_MESSAGE, figures, run_post, spoil, write_wrdata

T = 1 / 2.8224e6
NODES = ["v(xdut.busn)", "v(xdut.xcore.a0)", "v(xdut.xcore.a7)", "v(xdut.xcore.a13)"]


def wave(dips, out_level=0.65):
    """dips: node -> (value, periods after release)."""
    t = np.linspace(0, 10 * T, 10 * 400 + 1)
    cols = {"time": t, "v(out)": np.full_like(t, out_level)}
    for n in NODES:
        v = np.full_like(t, 0.65)
        if n in dips:
            value, at = dips[n]
            v[np.argmin(np.abs(t - (4 + at) * T))] = value
        cols[n] = v
    return cols


@pytest.mark.parametrize("order", ["bus lower", "plate lower"])
def test_bus_known_both_orders(tmp_path, order):
    a, b = (-0.02, 0.10) if order == "bus lower" else (0.10, -0.02)
    write_wrdata(tmp_path / "bus.dat", wave({"v(xdut.busn)": (a, 1.5), "v(xdut.xcore.a7)": (b, 2.5)}))
    r = run_post("bus_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["bus_low_min_v"] == pytest.approx(-0.02, abs=1e-6)
    assert f["bus_low_at_periods"] == pytest.approx(1.5 if order == "bus lower" else 2.5, abs=0.01)


def test_bus_reset_dip_not_counted(tmp_path):
    write_wrdata(tmp_path / "bus.dat", wave({"v(xdut.busn)": (-0.5, -1.0), "v(xdut.xcore.a0)": (0.3, 2.0)}))
    f = figures(run_post("bus_post.py", tmp_path).stdout)
    assert f["bus_low_min_v"] == pytest.approx(0.3, abs=1e-6)


def test_bus_dead_stage_fails(tmp_path):
    write_wrdata(tmp_path / "bus.dat", wave({}, out_level=0.0))
    r = run_post("bus_post.py", tmp_path)
    assert r.returncode != 0
    assert "does not convert" in r.stdout + r.stderr


def test_bus_short_run_fails(tmp_path):
    cols = wave({})
    keep = cols["time"] < 8 * T
    write_wrdata(tmp_path / "bus.dat", {k: v[keep] for k, v in cols.items()})
    r = run_post("bus_post.py", tmp_path)
    assert r.returncode != 0
    assert "before 10 periods" in r.stdout + r.stderr


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_bus_spoiled_file(tmp_path, how):
    write_wrdata(tmp_path / "bus.dat", wave({}))
    spoil(tmp_path / "bus.dat", how)
    r = run_post("bus_post.py", tmp_path)
    assert r.returncode != 0
    assert SPOIL_MESSAGE[how] in r.stdout + r.stderr
