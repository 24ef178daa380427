"""Known-answer tests of the benches' post-scripts and stimulus generators, on synthetic data they are given."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import hold_post  # noqa: E402
import idd_post  # noqa: E402
import levels_post  # noqa: E402
import ron_post  # noqa: E402
import settle_post  # noqa: E402
import stair  # noqa: E402
import stim  # noqa: E402
import tone_post  # noqa: E402
from dsrc import T  # noqa: E402


def write_wrdata(path, cols):
    names = list(cols)
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(*cols.values()):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def run_post(module, folder, env=None):
    e = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27", **(env or {}))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", module)], env=e,
                          capture_output=True, text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            out[name] = float(value)
    return out


# ---- settle: an exponential of known time constant after a held P2E pulse
def settle_wave(tau=10e-9):
    t = np.arange(0, 8e-6, 0.2e-9)
    p2e = np.zeros_like(t)
    out = np.full_like(t, 0.65)
    for t0, v0, v1 in ((1e-6, 0.65, 1.95), (4e-6, 1.95, 0.65)):
        on = (t >= t0) & (t < t0 + 2e-6)
        p2e[on] = 3.3
        after = t >= t0
        out[after] = v1 + (v0 - v1) * np.exp(-(t[after] - t0) / tau)
    return t, p2e, out


def test_settle_known_tau(tmp_path):
    t, p2e, out = settle_wave(10e-9)
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    r = run_post("settle_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    expect = 10 * math.log(1.3 / 0.5e-3)          # ns, tau ln(step / band)
    assert f["t_up_ns"] == pytest.approx(expect, abs=0.5)
    assert f["t_down_ns"] == pytest.approx(expect, abs=0.5)
    assert f["t_settle_ns"] == pytest.approx(expect, abs=0.5)


def test_settle_needs_two_held_phases(tmp_path):
    t, p2e, out = settle_wave()
    p2e[t > 3e-6] = 0
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    r = run_post("settle_post.py", tmp_path)
    assert r.returncode != 0 and "held" in r.stderr


def test_settle_missing_data(tmp_path):
    r = run_post("settle_post.py", tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr


# ---- hold: windows from P1E and P1, crossings inside and outside
def test_hold_margins():
    wins = [(10e-9, 170e-9), (364e-9, 524e-9)]
    m = hold_post.margins(np.array([200e-9, 168e-9, 300e-9]), wins)
    assert m[0] == pytest.approx(30e-9)
    assert m[1] == pytest.approx(-2e-9)
    assert m[2] == pytest.approx(64e-9)


def test_hold_windows_from_waves():
    t = np.linspace(0, 2 * T, 20001)
    p1e = np.where(((t % T) > 5e-9) & ((t % T) < 160e-9), 3.3, 0.0)
    p1 = np.where(((t % T) > 8e-9) & ((t % T) < 162e-9), 3.3, 0.0)
    w = hold_post.windows(t, p1e, p1, 3.3)
    assert len(w) == 2
    assert w[0][0] == pytest.approx(5e-9, abs=0.1e-9)
    assert w[0][1] == pytest.approx(163e-9, abs=0.1e-9)


# ---- levels: OUT follows the charge-transfer recursion y[n] = p y[n-1] + (1 - p) v from 1.1 V
def levels_wave(p=1 / 3):
    codes = stair.stream(levels_post.SETTLE, levels_post.SAMPLES)
    n_end = levels_post.FIRST + len(codes) + 1
    t = np.linspace(0, n_end * T, n_end * 40 + 1)
    out = np.full_like(t, 1.1)
    y = 1.1
    for n, k in enumerate(codes):
        y = p * y + (1 - p) * (1.65 + (k - 7) / 7 * 0.999)        # span 1.998 V
        a = (levels_post.FIRST + n) * T
        out[t >= a] = y
    return t, out


def test_levels_known(tmp_path):
    t, out = levels_wave()
    write_wrdata(tmp_path / "levels.dat", {"time": t, "v(out)": out})
    r = run_post("levels_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["level_0_v"] == pytest.approx(0.651, abs=1e-6)
    assert f["level_14_v"] == pytest.approx(2.649, abs=1e-6)
    assert f["p_max"] == pytest.approx(1 / 3, abs=1e-3)
    assert f["span_err_mv"] == pytest.approx(-2.0, abs=1e-3)


def test_levels_no_transfer(tmp_path):
    t, out = levels_wave()
    a = (levels_post.FIRST + 5) * T
    out[(t >= a) & (t < a + T)] += 0.05        # a level that jumps against the recursion
    write_wrdata(tmp_path / "levels.dat", {"time": t, "v(out)": out})
    r = run_post("levels_post.py", tmp_path)
    assert r.returncode != 0
    assert "charge transfer" in r.stderr


def test_levels_short_run(tmp_path):
    t, out = levels_wave()
    keep = t < 30 * T
    write_wrdata(tmp_path / "levels.dat", {"time": t[keep], "v(out)": out[keep]})
    r = run_post("levels_post.py", tmp_path)
    assert r.returncode != 0
    assert "ends before" in r.stderr


def test_stair_stream():
    assert [stair.rotation(k) for k in (0, 1, 2, 7, 14)] == [1, 14, 7, 2, 1]
    assert len(stair.stream(1, 3)) == 15 * 4
    assert stair.spans(1, 3)[1] == (1, 5, 3)
    assert len(stair.stream(0, 2)) == 15 * 2
    assert stair.spans(0, 2)[1] == (1, 2, 2)
    assert stair.main(["--samples", "1", "--spans"]) == 1
    assert stair.main(["--settle", "-1", "--spans"]) == 1


# ---- tone: a sine of known amplitude plus a step-like residual
def test_tone_fit():
    t = (tone_post.FIRST + np.arange(160 * 16) / 16) * T
    v = 1.65 + 0.5 * np.sin(2 * math.pi * tone_post.F0 * t + 0.3)
    (a, b, c), resid = tone_post.fit(t, v)
    assert math.hypot(a, b) == pytest.approx(0.5, rel=1e-9)
    assert c == pytest.approx(1.65, rel=1e-9)
    assert np.max(np.abs(resid)) < 1e-9


def test_tone_ideal_gain_near_one():
    assert tone_post.ideal_gain(tone_post.F0) == pytest.approx(1.006, abs=0.01)


# ---- ron: nine levels with known resistances
def test_ron_known():
    n_end = ron_post.RESET + ron_post.PERIODS * ron_post.LEVELS + 1
    t = np.linspace(0, n_end * T, n_end * 200 + 1)
    vout = np.full_like(t, 0.65)
    vbus = np.full_like(t, 0.65)
    for k in range(9):
        a = (ron_post.RESET + ron_post.PERIODS * k) * T
        sel = t >= a
        vout[sel] = 0.65 + 0.25 * k
        vbus[sel] = vout[sel] + 50e-6 * (150 + 5 * k)
    r = ron_post.rons(t, vout, vbus)
    assert r == pytest.approx([150 + 5 * k for k in range(9)], rel=1e-6)


# ---- stim: the held phases and the shifted edges
def test_stim_schedule():
    codes = [0, 0, 14, 14, 0]
    starts, held = stim.schedule(codes, 2e-6)
    assert held == [7, 9]
    assert starts[7] == pytest.approx(7 * T)
    assert starts[8] == pytest.approx(7 * T + T / 2 + 2e-6)
    assert starts[10] == pytest.approx(8 * T + 2 * (T / 2 + 2e-6))


def test_stim_held_end_param():
    # t_held_end is CLK's fall that ends the last held phi2 (the settle deck runs half a period past it)
    def param(text, name):
        for ln in text.splitlines():
            if ln.startswith(f".param {name} = "):
                return float(ln.split("=")[1])
        raise AssertionError(f"no .param {name}")
    inc, _ = stim.texts([0, 0, 14, 14, 0], 2e-6, "test")
    assert param(inc, "t_held_end") == pytest.approx(8 * T + 2 * (T / 2 + 2e-6), rel=1e-9)
    assert param(inc, "t_stim_end") == pytest.approx(param(inc, "t_held_end") + T, rel=1e-9)
    # the other order: the held phase first, then a long tail
    inc, _ = stim.texts([0, 14, 14, 14, 14], 2e-6, "test")
    assert param(inc, "t_held_end") == pytest.approx(6 * T + T / 2 + 2e-6, rel=1e-9)
    # no code change, no held phase: the end of the stimulus
    inc, _ = stim.texts([3, 3, 3], 2e-6, "test")
    assert param(inc, "t_held_end") == param(inc, "t_stim_end")


def test_stim_rejects_bad_codes(tmp_path):
    bad = tmp_path / "bad.codes"
    bad.write_text("0\n15\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "py", "stim.py"), str(bad), str(tmp_path / "x")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "out of range" in r.stderr
    assert not (tmp_path / "x.dsrc").exists()


# ---- startup: OUT from VCMI through the recursion to code 11's level after RST release
def startup_wave(final=1.65 + 4 / 7 + 0.016):
    n_end = 24
    t = np.linspace(0, n_end * T, n_end * 40 + 1)
    out = np.full_like(t, 1.1)
    y = 1.1
    for n in range(5, n_end):
        y = y / 3 + 2 / 3 * final
        out[t >= (n + 0.1) * T] = y
    return t, out


def test_startup_known(tmp_path):
    t, out = startup_wave()
    write_wrdata(tmp_path / "startup.dat", {"time": t, "v(out)": out, "v(xdut.xcore.xbsp.g)": out + 2.5,
                                             "v(xdut.xcore.xbsn.g)": out + 2.0})
    r = run_post("startup_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    # 1.14 V from VCMI to the level: 1.6 mV off after 6 transfers, 0.5 mV after 7; the sample of period 4 + i
    # follows i transfers, so periods 4..10 are off and OUT stays within 1 mV from the 7th sample on
    assert f["settled_periods"] == 7
    assert f["reset_out_err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["vgate_max_v"] == pytest.approx(1.65 + 4 / 7 + 0.016 + 2.5, abs=1e-4)   # printed to 0.1 mV


def test_startup_dead_stage(tmp_path):
    t = np.linspace(0, 24 * T, 24 * 40 + 1)
    flat = np.full_like(t, 1.1)
    write_wrdata(tmp_path / "startup.dat", {"time": t, "v(out)": flat, "v(xdut.xcore.xbsp.g)": flat,
                                             "v(xdut.xcore.xbsn.g)": flat})
    r = run_post("startup_post.py", tmp_path)
    assert r.returncode != 0
    assert "does not convert" in r.stderr


def test_wrdata_nan(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    v = np.ones_like(t)
    v[4] = np.nan
    write_wrdata(tmp_path / "levels.dat", {"time": t, "v(out)": v})
    r = run_post("levels_post.py", tmp_path)
    assert r.returncode != 0
    assert "not a finite number" in r.stderr


# ---- idd: the supplies' currents, negative into their + nodes, averaged from period 14 to 44
def test_idd_known(tmp_path):
    t = np.linspace(0, 44 * T, 44 * 100 + 1)
    i_vdd = np.where((t % T) < T / 2, -0.4e-3, -0.6e-3)      # mean -0.5 mA over whole periods
    i_vdd[t < 14 * T] = -5e-3                                # start-up current, outside the window
    i_vddd = np.full_like(t, -2e-6)
    aout = np.full_like(t, idd_post.expected_aout(idd_post.stream()))
    write_wrdata(tmp_path / "idd.dat", {"time": t, "i(vdd)": i_vdd, "i(vddd)": i_vddd, "v(aout)": aout})
    r = run_post("idd_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["idd_ma"] == pytest.approx(0.502, abs=2e-4)
    assert f["iddd_ma"] == pytest.approx(0.002, abs=1e-5)


def test_idd_expected_aout():
    """The deck's stream (tone_m1dbfs_1k_short) toggles 8 and 9 there: its mean level lies between theirs."""
    want = idd_post.expected_aout(idd_post.stream())
    assert 1.65 + 1 / 7 < want < 1.65 + 2 / 7
    assert idd_post.expected_aout([7] * 40) == pytest.approx(1.65)
    with pytest.raises(ValueError, match="fewer than"):
        idd_post.expected_aout([7] * 30)


@pytest.mark.parametrize("offset", [-0.55, 0.06, -0.06])
def test_idd_stage_that_does_not_convert(tmp_path, offset):
    """Review R16: a stage that does not convert draws less current and would pass idd; AOUT's mean must be within
    50 mV of the level its codes give (at VCMI, 0.55 V away, or just past 50 mV either way it fails)."""
    t = np.linspace(0, 44 * T, 44 * 100 + 1)
    i_vdd = np.where((t % T) < T / 2, -0.4e-3, -0.6e-3)
    aout = np.full_like(t, idd_post.expected_aout(idd_post.stream()) + offset)
    write_wrdata(tmp_path / "idd.dat", {"time": t, "i(vdd)": i_vdd, "i(vddd)": np.full_like(t, -2e-6), "v(aout)": aout})
    r = run_post("idd_post.py", tmp_path)
    assert r.returncode != 0 and r.stdout == "" and "the stage does not convert" in r.stderr


def test_idd_short_run(tmp_path):
    t = np.linspace(0, 30 * T, 3001)
    write_wrdata(tmp_path / "idd.dat", {"time": t, "i(vdd)": -np.ones_like(t) * 1e-3, "i(vddd)": np.zeros_like(t),
                                        "v(aout)": np.zeros_like(t)})
    r = run_post("idd_post.py", tmp_path)
    assert r.returncode != 0
    assert "before period 44" in r.stderr


# ---- rcf: noise density squared over 4kTR
def test_rcf_known(tmp_path):
    r_ohm = 40e3
    vn = math.sqrt(4 * 1.380649e-23 * 300.15 * r_ohm)
    (tmp_path / "run.log").write_text(f"r_est_ohm = {r_ohm}\nvn_1khz_nv = {vn * 1e9}\n")
    r = run_post("rcf_post.py", tmp_path)          # SIGNOFF_TEMP = 27
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["noise_ratio"] == pytest.approx(1.0, abs=1e-3)


def test_rcf_missing(tmp_path):
    (tmp_path / "run.log").write_text("r_est_ohm = 40000\n")
    r = run_post("rcf_post.py", tmp_path)
    assert r.returncode != 0
    assert "lacks" in r.stderr
