"""Review R5 for the post-scripts whose known answers are in tests/test_posts.py (idd, levels, startup, rcf): a
missing, garbled, truncated, NaN or flat input fails with a message and a non-zero exit, and prints no figure.
(The clock, phase-margin, stress, stress_stage, hold and ron scripts have theirs in tests/test_post_*.py.)"""
import math

import numpy as np
import pytest

from posthelp import SPOIL_MESSAGE, run_post, spoil, write_wrdata

T = 1 / 2.8224e6


def idd_data(tmp_path):
    t = np.linspace(0, 44 * T, 44 * 100 + 1)
    write_wrdata(tmp_path / "idd.dat", {"time": t, "i(vdd)": np.where((t % T) < T / 2, -0.4e-3, -0.6e-3),
                                        "i(vddd)": np.full_like(t, -2e-6), "v(aout)": np.zeros_like(t)})
    return "idd_post.py", tmp_path / "idd.dat"


def levels_data(tmp_path):
    t = np.linspace(0, 70 * T, 70 * 40 + 1)
    out = 1.1 + 0.5 * np.sin(t / T)
    write_wrdata(tmp_path / "levels.dat", {"time": t, "v(out)": out})
    return "levels_post.py", tmp_path / "levels.dat"


def startup_data(tmp_path):
    t = np.linspace(0, 24 * T, 24 * 40 + 1)
    out = np.where(t < 5 * T, 1.1, 1.65 + 4 / 7)
    write_wrdata(tmp_path / "startup.dat", {"time": t, "v(out)": out, "v(xdut.xcore.xbsp.g)": out + 2.5,
                                             "v(xdut.xcore.xbsn.g)": out + 2.0})
    return "startup_post.py", tmp_path / "startup.dat"


MAKERS = {"idd": idd_data, "levels": levels_data, "startup": startup_data}


@pytest.mark.parametrize("bench", sorted(MAKERS))
@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_spoiled_wrdata(tmp_path, bench, how):
    script, path = MAKERS[bench](tmp_path)
    spoil(path, how)
    r = run_post(script, tmp_path)
    assert r.returncode != 0 and SPOIL_MESSAGE[how] in r.stderr and r.stdout == ""


@pytest.mark.parametrize("bench, vector, msg", [("idd", "i(vdd)", "i(vdd) is flat"),
                                                ("levels", "v(out)", "OUT is flat"),
                                                ("startup", "v(out)", "does not convert")])
def test_flat(tmp_path, bench, vector, msg):
    script, path = MAKERS[bench](tmp_path)
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    cols = {n: data[:, i] for i, n in enumerate(names)}
    cols[vector] = np.full(len(data), cols[vector][0])
    write_wrdata(path, cols)
    r = run_post(script, tmp_path)
    assert r.returncode != 0 and msg in r.stderr and r.stdout == ""


RCF_OK = f"r_est_ohm = 40000\nvn_1khz_nv = {math.sqrt(4 * 1.380649e-23 * 300.15 * 40e3) * 1e9}\n"


@pytest.mark.parametrize("log, env, msg", [
    (None, {}, "No such file"),
    ("r_est_ohm = 40000\nvn_1khz_nv = nan\n", {}, "vn_1khz_nv = nan is not a positive finite number"),
    ("r_est_ohm = 4e4x\nvn_1khz_nv = 25.7\n", {}, "r_est_ohm = '4e4x' is not a number"),
    ("r_est_ohm = 0\nvn_1khz_nv = 25.7\n", {}, "r_est_ohm = 0 is not a positive finite number"),
    (RCF_OK, {"SIGNOFF_TEMP": "warm"}, "SIGNOFF_TEMP = 'warm' is not a number"),
])
def test_rcf_bad_values(tmp_path, log, env, msg):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    r = run_post("rcf_post.py", tmp_path, env=env)
    assert r.returncode != 0 and msg in r.stderr and r.stdout == ""
