"""Known-answer tests of py/rvmeas.py on synthetic data."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "py"))
import rvmeas  # noqa: E402


# ---- settle_time ---------------------------------------------------------------------------
def test_settle_exponential():
    tau, t0 = 10e-9, 50e-9
    t = np.linspace(0, 400e-9, 40001)
    v = np.where(t < t0, 0.0, 1.0 - np.exp(-(t - t0) / tau))
    ts = rvmeas.settle_time(t, v, t0, 1.0, tol=0.5e-3)
    assert ts == pytest.approx(tau * math.log(1 / 0.5e-3), rel=1e-3)


def test_settle_piecewise_exact():
    t = np.arange(6.0)
    v = np.array([0, 0, 2e-3, 0, 0, 0])
    assert rvmeas.settle_time(t, v, 0.0, 0.0, tol=0.5e-3) == pytest.approx(2.75)
    # from below the band: -2 mV at t = 2 crosses -0.5 mV at 2.75 as well
    assert rvmeas.settle_time(t, -v, 0.0, 0.0, tol=0.5e-3) == pytest.approx(2.75)


def test_settle_already_inside_and_edge_interpolation():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.0, 1.0, 1.0])
    assert rvmeas.settle_time(t, v, 0.5, 1.0) == 0.0
    # outside at t_edge = 0.5 (interpolated 1.002), inside from the crossing at 0.875
    v2 = np.array([1.004, 1.0, 1.0])
    assert rvmeas.settle_time(t, v2, 0.5, 1.0, tol=0.5e-3) == pytest.approx(0.375)


def test_settle_errors():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        rvmeas.settle_time(t, t, 0.0, 0.0)          # still moving at the end
    with pytest.raises(ValueError):
        rvmeas.settle_time(t, 0 * t, 2.0, 0.0)      # edge after the data: empty window
    with pytest.raises(ValueError):
        rvmeas.settle_time([], [], 0.0, 0.0)


# ---- ron_var_pct ---------------------------------------------------------------------------
def test_ron_var():
    assert rvmeas.ron_var_pct([100.0, 110.0, 125.0]) == pytest.approx(25.0)
    assert rvmeas.ron_var_pct([300.0]) == 0.0
    for bad in ([], [100.0, 0.0], [-5.0, 10.0], [float("nan"), 1.0]):
        with pytest.raises(ValueError):
            rvmeas.ron_var_pct(bad)


# ---- phase_margin --------------------------------------------------------------------------
def _loop(f, a0, poles):
    s = 2j * np.pi * np.asarray(f)
    T = a0 * np.ones_like(s)
    for p in poles:
        T = T / (1 + s / (2 * np.pi * p))
    return T


def _exact(a0, poles):
    lo, hi = 1e-3, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(_loop([mid], a0, poles)[0]) > 1:
            lo = mid
        else:
            hi = mid
    fc = math.sqrt(lo * hi)
    pm = 180 - sum(math.degrees(math.atan(fc / p)) for p in poles)
    return pm, fc


@pytest.mark.parametrize("a0,poles", [(1e4, [100.0, 10e6]), (3e4, [50.0, 4e6, 30e6]), (1e4, [100.0, 1e6, 1e6])])
def test_phase_margin(a0, poles):
    f = np.logspace(0, 10, 501)
    pm, fc = rvmeas.phase_margin(f, _loop(f, a0, poles))
    pm_x, fc_x = _exact(a0, poles)
    assert pm == pytest.approx(pm_x, abs=0.5)
    assert fc == pytest.approx(fc_x, rel=0.01)


def test_phase_margin_unwraps_past_minus_180():
    # three poles well inside the loop's bandwidth: the phase passes -180 before crossover, PM < 0
    f = np.logspace(0, 10, 501)
    poles = [10.0, 1e3, 1e4]
    pm, _ = rvmeas.phase_margin(f, _loop(f, 1e6, poles))
    pm_x, _ = _exact(1e6, poles)
    assert pm_x < -20
    assert pm == pytest.approx(pm_x, abs=0.5)


def test_phase_margin_errors():
    f = np.logspace(0, 8, 100)
    with pytest.raises(ValueError):
        rvmeas.phase_margin(f, _loop(f, 0.5, [100.0]))       # never above 1
    with pytest.raises(ValueError):
        rvmeas.phase_margin(f, -_loop(f, 1e4, [100.0, 1e7]))  # -T: phase 180 at low frequency


# ---- integrate_noise -----------------------------------------------------------------------
def test_integrate_noise_white():
    f = np.logspace(0, 6, 301)               # the grid has no point at 20 Hz or 20 kHz
    vd = np.full_like(f, 10e-9)
    assert rvmeas.integrate_noise(f, vd) == pytest.approx(10e-9 * math.sqrt(20e3 - 20), rel=1e-9)


def test_integrate_noise_linear_power():
    f = np.linspace(7.0, 30e3, 977)
    a = 1e-17
    vd = np.sqrt(a * f)                       # v^2 = a f: trapezoid is exact
    assert rvmeas.integrate_noise(f, vd, 20, 20e3) == pytest.approx(math.sqrt(a * (20e3**2 - 20**2) / 2), rel=1e-9)


def test_integrate_noise_errors():
    f = np.linspace(100, 1e5, 100)
    with pytest.raises(ValueError):
        rvmeas.integrate_noise(f, np.ones_like(f))            # f1 = 20 below the data
    with pytest.raises(ValueError):
        rvmeas.integrate_noise(f, np.ones_like(f), 1e3, 500)  # f2 < f1


# ---- sampled_noise_terms: the noise budget of doc/design.md ------------------------------------
@pytest.mark.parametrize("temp,expect", [(398.0, (6.2, 10.5, 8.4)), (300.0, (5.4, 9.1, 7.3))])
def test_sampled_noise_budget(temp, expect):
    osr = 2.8224e6 / 40e3
    r = rvmeas.sampled_noise_terms(2.12e-12, 100e-15, 1.06e-12, 4e-12, temp, osr)
    got = (r.phi1 * 1e6, r.phi2_switch * 1e6, r.phi2_opamp * 1e6)
    for g, e in zip(got, expect):
        assert g == pytest.approx(e, abs=0.05)
    assert r.total == pytest.approx(math.sqrt(r.phi1**2 + r.phi2_switch**2 + r.phi2_opamp**2))
    # the .noise value, when given, replaces 1.6 kT/Cc
    v2 = 1.6 * rvmeas.K_BOLTZMANN * temp / 4e-12
    r2 = rvmeas.sampled_noise_terms(2.12e-12, 100e-15, 1.06e-12, None, temp, osr, v2_ch_allfreq=v2)
    assert r2.phi2_opamp == pytest.approx(r.phi2_opamp)
    r3 = rvmeas.sampled_noise_terms(2.12e-12, 100e-15, 1.06e-12, None, temp, osr, v2_ch_allfreq=4 * v2)
    assert r3.phi2_opamp == pytest.approx(2 * r.phi2_opamp)


def test_sampled_noise_errors():
    with pytest.raises(ValueError):
        rvmeas.sampled_noise_terms(0.0, 0.0, 1e-12, 4e-12, 300, 70)
    with pytest.raises(ValueError):
        rvmeas.sampled_noise_terms(2e-12, 0.0, 1e-12, None, 300, 70)   # no Cc and no v2


# ---- mean_current --------------------------------------------------------------------------
def test_mean_current():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    i = np.array([0.0, 0.0, 2.0, 2.0])
    assert rvmeas.mean_current(t, i, 0.5) == pytest.approx(3.0 / 2.5)
    tt = np.linspace(0, 10e-6, 100001)
    ii = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * tt / 1e-6)    # whole periods after 2 us
    assert rvmeas.mean_current(tt, ii, 2e-6) == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(ValueError):
        rvmeas.mean_current(t, i, 3.0)


# ---- sndr_db -------------------------------------------------------------------------------
def _tone(n, fs, cycles, amp, sigma, harm):
    rng = np.random.default_rng(1234)
    k = np.arange(n)
    x = amp * np.sin(2 * np.pi * cycles * k / n + 0.3)
    for order, a in harm:
        x += a * np.sin(2 * np.pi * order * cycles * k / n + 1.1)
    return x + sigma * rng.standard_normal(n)


def test_sndr_known_noise_and_harmonic():
    fs, n, cycles = 2.8224e6, 1 << 16, 23           # 990.5 Hz
    amp, sigma, a3 = 1.0, 5.9e-4, 1e-4
    x = _tone(n, fs, cycles, amp, sigma, [(3, a3)])
    p_sig = amp**2 / 2
    p_noise = sigma**2 * (20e3 - 20) / (fs / 2)      # white noise in band
    expect = 10 * math.log10(p_sig / (p_noise + a3**2 / 2))
    assert rvmeas.sndr_db(x, fs, cycles * fs / n) == pytest.approx(expect, abs=0.5)


def test_sndr_harmonic_out_of_band_not_counted():
    fs, n, cycles = 96e3, 1 << 14, 1601              # 9.38 kHz; 3rd harmonic at 28 kHz
    amp, sigma = 0.5, 1e-4
    x = _tone(n, fs, cycles, amp, sigma, [(3, 1e-2)])
    expect = 10 * math.log10((amp**2 / 2) / (sigma**2 * (20e3 - 20) / (fs / 2)))
    assert rvmeas.sndr_db(x, fs, cycles * fs / n) == pytest.approx(expect, abs=0.5)


def test_sndr_errors():
    with pytest.raises(ValueError):
        rvmeas.sndr_db(np.zeros(10), 48e3, 1e3)
    with pytest.raises(ValueError):
        rvmeas.sndr_db(np.ones(1024) * np.nan, 48e3, 1e3)
    with pytest.raises(ValueError):
        rvmeas.sndr_db(np.random.default_rng(0).standard_normal(4096), 48e3, 30e3)   # tone out of band
