"""Known-answer tests of benches/pm_post.py (review R5) on a synthetic pm.dat as benches/pm.sp writes it
(`wrdata pm.dat t1 t2`: frequency, then each complex loop gain as two columns, real and imaginary).

Each loop gain is T(f) = (fc / f) exp(j theta(f)) with theta = -90 deg - s log10(f / 10 Hz): |T| falls through 1
exactly at fc, and both |T| (log-log) and the phase (against log f) are straight lines, so the script's
interpolation is exact. By hand, PM = 180 + theta(fc) = 90 - s log10(fc / 10 Hz):
  fc = 20 MHz, s = 5: log10(2e6) = 6.30103, PM = 90 - 31.505 = 58.495 deg
  fc = 10 MHz, s = 3: log10(1e6) = 6,       PM = 90 - 18     = 72.000 deg
"""
import numpy as np
import pytest

from posthelp import SPOIL_MESSAGE, figures, run_post, spoil, write_columns

F = np.logspace(1, 9, 8 * 40 + 1)          # the deck's sweep: ac dec 40 10 1e9


def loop_gain(fc, slope):
    theta = np.radians(-90.0 - slope * np.log10(F / 10.0))
    return fc / F * np.exp(1j * theta)


def write(tmp_path, t1, t2, f=F):
    cols = [("frequency", f)]
    for name, tk in (("t1", t1), ("t2", t2)):
        cols += [(name, np.real(tk)), (name, np.imag(tk))]
    write_columns(tmp_path / "pm.dat", cols)


@pytest.mark.parametrize("order", ["t1 worse", "t2 worse"])
def test_pm_known_both_orders(tmp_path, order):
    low, high = loop_gain(20e6, 5.0), loop_gain(10e6, 3.0)
    t1, t2 = (low, high) if order == "t1 worse" else (high, low)
    write(tmp_path, t1, t2)
    r = run_post("pm_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    k_low, k_high = ("1", "2") if order == "t1 worse" else ("2", "1")
    assert f[f"pm{k_low}_deg"] == pytest.approx(58.495, abs=1e-3)
    assert f[f"fc{k_low}_mhz"] == pytest.approx(20.0, abs=1e-3)
    assert f[f"pm{k_high}_deg"] == pytest.approx(72.0, abs=1e-3)
    assert f[f"fc{k_high}_mhz"] == pytest.approx(10.0, abs=1e-3)
    assert f["pm_deg"] == pytest.approx(58.495, abs=1e-3)


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_pm_spoiled_file(tmp_path, how):
    write(tmp_path, loop_gain(20e6, 5.0), loop_gain(10e6, 3.0))
    spoil(tmp_path / "pm.dat", how)
    r = run_post("pm_post.py", tmp_path)
    assert r.returncode != 0 and SPOIL_MESSAGE[how] in r.stderr and r.stdout == ""


def test_pm_flat(tmp_path):
    write(tmp_path, loop_gain(20e6, 5.0), np.full(len(F), 1e3 + 0j))
    r = run_post("pm_post.py", tmp_path)
    assert r.returncode != 0 and "|t2| is flat" in r.stderr and r.stdout == ""


def test_pm_no_crossing(tmp_path):
    # a loop gain that stays above 1 over the whole sweep: no margin can be taken
    write(tmp_path, loop_gain(20e6, 5.0), loop_gain(5e9, 3.0))
    r = run_post("pm_post.py", tmp_path)
    assert r.returncode != 0 and "t2: phase_margin: |T| never crosses 1" in r.stderr and r.stdout == ""


def test_pm_short_sweep(tmp_path):
    keep = F <= 1e8
    write(tmp_path, loop_gain(20e6, 5.0)[keep], loop_gain(10e6, 3.0)[keep], F[keep])
    r = run_post("pm_post.py", tmp_path)
    assert r.returncode != 0 and "not the deck's 10 to 1e+09 Hz" in r.stderr


def test_pm_real_or_missing_gain(tmp_path):
    write_columns(tmp_path / "pm.dat", [("frequency", F), ("t1", np.abs(loop_gain(20e6, 5.0))),
                                        ("t2", np.real(loop_gain(1e7, 3.0))), ("t2", np.imag(loop_gain(1e7, 3.0)))])
    r = run_post("pm_post.py", tmp_path)
    assert r.returncode != 0 and "t1 is real" in r.stderr
    write_columns(tmp_path / "pm.dat", [("frequency", F), ("t1", np.real(loop_gain(2e7, 5.0))),
                                        ("t1", np.imag(loop_gain(2e7, 5.0)))])
    r = run_post("pm_post.py", tmp_path)
    assert r.returncode != 0 and "pm.dat lacks t2" in r.stderr
