"""Known-answer tests of benches/settle_post.py's end-of-transfer figure (review R13): OUT's distance from its held
value at the end of a normal phi2, on synthetic waves with normal and held P2E pulses and a slow tail."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import settle_post  # noqa: E402
from posthelp import figures  # noqa: E402
from posthelp import run_post as posthelp_run  # noqa: E402

VDD = 3.3
W_NORMAL = 170e-9          # P2E high time of a normal transfer phase
T_PERIOD = 354.3e-9


def write_wrdata(path, cols):
    with open(path, "w") as fh:
        fh.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def run_post(folder):
    return posthelp_run("settle_post.py", folder, env={"SIGNOFF_VDD": str(VDD)})


def wave(tail_up=300e-6, tail_dn=-200e-6, tau_fast=10e-9, tau_slow=400e-9, normal=True, tau_dn=None, steps=None):
    """Normal phi2 pulses every period, two held ones (2 us) with full-scale steps; after each step OUT is
    v1 + (v0 - v1 - a) exp(-t/tau) + a exp(-t/tau_slow), tau = tau_fast up and tau_dn (default tau_fast) down.
    steps: the (up, down) steps of OUT (1.3 V each by default)."""
    t = np.arange(0, 9e-6, 0.25e-9)
    p2e = np.zeros_like(t)
    out = np.full_like(t, 0.65)
    up, dn = steps or (1.3, -1.3)
    held = ((2e-6, 0.65, 0.65 + up, tail_up, tau_fast),
            (5.5e-6, 0.65 + up, 0.65 + up + dn, tail_dn, tau_fast if tau_dn is None else tau_dn))
    if normal:
        for k in range(int(9e-6 / T_PERIOD)):
            t0 = k * T_PERIOD + 20e-9
            if any(h[0] - T_PERIOD < t0 < h[0] + 2.2e-6 for h in held):
                continue
            p2e[(t >= t0) & (t < t0 + W_NORMAL)] = VDD
    for t0, v0, v1, a, tau in held:
        p2e[(t >= t0) & (t < t0 + 2e-6)] = VDD
        s = t >= t0
        x = t[s] - t0
        out[s] = v1 + (v0 - v1 - a) * np.exp(-x / tau) + a * np.exp(-x / tau_slow)
    return t, p2e, out


def expected_uv(a, tau_slow=400e-9):
    """|OUT(t0 + w) - OUT(end of held phase)| for the wave above (the fast part is gone by then)."""
    w = W_NORMAL - 1.25e-9              # from the vdd/2 crossing to 1 ns before the fall, on the 0.25 ns grid
    t_ref = 2e-6 - 1.25e-9
    return abs(a) * abs(math.exp(-w / tau_slow) - math.exp(-t_ref / tau_slow)) * 1e6


def test_p2end_known_tail(tmp_path):
    t, p2e, out = wave()
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["p2_normal_ns"] == pytest.approx(W_NORMAL * 1e9 - 1, abs=0.5)
    assert f["p2end_up_uv"] == pytest.approx(expected_uv(300e-6), rel=0.02)
    assert f["p2end_down_uv"] == pytest.approx(expected_uv(200e-6), rel=0.02)
    assert f["p2end_err_uv"] == pytest.approx(max(f["p2end_up_uv"], f["p2end_down_uv"]))
    # the settle figures are still there
    assert {"t_up_ns", "t_down_ns", "t_settle_ns"} <= set(f)


def test_p2end_worse_is_down(tmp_path):
    """Worst-of in the other order: the larger tail on the down step."""
    t, p2e, out = wave(tail_up=-100e-6, tail_dn=400e-6)
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["p2end_down_uv"] > f["p2end_up_uv"]
    assert f["p2end_err_uv"] == pytest.approx(expected_uv(400e-6), rel=0.02)


def test_p2end_no_tail_is_small(tmp_path):
    t, p2e, out = wave(tail_up=0.0, tail_dn=0.0)
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    f = figures(run_post(tmp_path).stdout)
    assert f["p2end_err_uv"] < 0.5


def test_p2end_needs_normal_phases(tmp_path):
    """Only held phases: the settle figures are printed, the end-of-transfer ones are not (a row on them fails)."""
    t, p2e, out = wave(normal=False)
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert "t_settle_ns" in f and "p2end_err_uv" not in f
    assert "no normal phi2" in r.stderr


def test_normal_p2_median():
    t = np.arange(0, 2e-6, 0.5e-9)
    p2e = np.zeros_like(t)
    # three normal pulses and one that the run ends inside (not counted)
    for t0, w in ((100e-9, 160e-9), (500e-9, 170e-9), (900e-9, 180e-9), (1300e-9, 1.5e-6)):
        p2e[(t >= t0) & (t < t0 + w)] = VDD
    assert settle_post.normal_p2(t, p2e, VDD) == pytest.approx(170e-9 - 1e-9, abs=1e-9)


def settle_ns(step, tau):
    """Time for |step| exp(-t/tau) to fall to 0.5 mV (no slow tail), counted from the vdd/2 crossing."""
    return tau * math.log(abs(step) / 0.5e-3) * 1e9


@pytest.mark.parametrize("tau_up, tau_dn", [(10e-9, 25e-9), (25e-9, 10e-9)])
def test_settle_worse_of_unequal_steps(tmp_path, tau_up, tau_dn):
    """Review R16: unequal up and down settling, in both orders; t_settle_ns is the worse (a min would fail one)."""
    t, p2e, out = wave(tail_up=0.0, tail_dn=0.0, tau_fast=tau_up, tau_dn=tau_dn)
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["t_up_ns"] == pytest.approx(settle_ns(1.3, tau_up), abs=0.5)
    assert f["t_down_ns"] == pytest.approx(settle_ns(1.3, tau_dn), abs=0.5)
    assert f["t_settle_ns"] == pytest.approx(settle_ns(1.3, max(tau_up, tau_dn)), abs=0.5)
    assert f["t_up_step_v"] == pytest.approx(1.3, abs=1e-3) and f["t_down_step_v"] == pytest.approx(-1.3, abs=1e-3)


@pytest.mark.parametrize("steps, which", [((0.0, 0.0), "+0.0000 V"),            # a dead stage: OUT flat
                                          ((1.0, -1.0), "+1.0000 V"),           # 75 % of 1.333 V up
                                          ((1.3, -1.0), "-1.0000 V"),           # the same down only
                                          ((-1.3, 1.3), "-1.3000 V")])          # the wrong way
def test_transfer_must_move_out(tmp_path, steps, which):
    """Review R16: a held transfer that moves OUT by less than 80 % of its expected 1.333 V (a flat OUT sits in
    its band at once and read 0 ns) fails with a message and prints no figure."""
    t, p2e, out = wave(tail_up=0.0, tail_dn=0.0, steps=steps)
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    r = run_post(tmp_path)
    assert r.returncode != 0 and r.stdout == ""
    assert f"moves OUT by {which}" in r.stderr and "does not transfer" in r.stderr


def test_expected_steps():
    assert settle_post.expected_steps([0, 0, 14, 14, 0]) == pytest.approx([4 / 3, -4 / 3])
    assert settle_post.expected_steps([7, 7]) == []


@pytest.mark.parametrize("value, msg", [(None, "SIGNOFF_VDD is not set"), ("", "SIGNOFF_VDD is not set"),
                                        ("3.3V", "is not a number"), ("0", "is not a positive supply")])
def test_needs_signoff_vdd(tmp_path, value, msg):
    """Review R16: a missing or bad SIGNOFF_VDD fails; the script no longer takes P2E's measured top for it."""
    t, p2e, out = wave()
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    if value is None:
        r = posthelp_run("settle_post.py", tmp_path, drop=("SIGNOFF_VDD",))
    else:
        r = posthelp_run("settle_post.py", tmp_path, env={"SIGNOFF_VDD": value})
    assert r.returncode != 0 and r.stdout == "" and msg in r.stderr


def test_slew_known_ramp():
    """Review R21: the slew of the stage's own transfer. OUT kicks 30 % the wrong way, then ramps 1.3 V at
    50 V/us, then holds: 60 % of 1.3 V over the 20-80 % time of the ramp, the kick crossings ignored."""
    t = np.arange(0, 2e-6, 0.1e-9)
    v = np.full_like(t, 0.65)
    kick = (t >= 100e-9) & (t < 110e-9)
    v[kick] = 0.65 + 0.4                       # crosses 20 % early and falls back
    ramp = t >= 110e-9
    v[ramp] = np.minimum(0.65 + 50e6 * (t[ramp] - 110e-9), 1.95)
    assert settle_post.slew(t, v, 100e-9, 1.9e-6) == pytest.approx(50.0, rel=2e-3)
    assert settle_post.slew(t, 2.6 - v, 100e-9, 1.9e-6) == pytest.approx(50.0, rel=2e-3)


@pytest.mark.parametrize("tau_up, tau_dn", [(10e-9, 25e-9), (25e-9, 10e-9)])
def test_slew_is_the_smaller(tmp_path, tau_up, tau_dn):
    t, p2e, out = wave(tail_up=0.0, tail_dn=0.0, tau_fast=tau_up, tau_dn=tau_dn)
    write_wrdata(tmp_path / "settle.dat", {"time": t, "v(out)": out, "v(xdut.p2e)": p2e})
    f = figures(run_post(tmp_path).stdout)
    # an exponential's 20-80 % slope: 0.6 step / (tau ln 4)
    assert f["sr_up_vus"] == pytest.approx(0.6 * 1.3 / (tau_up * math.log(4)) * 1e-6, rel=0.02)
    assert f["sr_down_vus"] == pytest.approx(0.6 * 1.3 / (tau_dn * math.log(4)) * 1e-6, rel=0.02)
    assert f["sr_vus"] == pytest.approx(min(f["sr_up_vus"], f["sr_down_vus"]))
