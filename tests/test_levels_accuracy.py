"""Known answers of py/levels_accuracy.py: the phi1 samples and settled levels of two runs of the short levels deck,
their differences against the 40 uV limit, the two decks it derives from benches/levels.sp, and its record."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import dsrc  # noqa: E402
import levels_accuracy as la  # noqa: E402
from posthelp import SPOIL_MESSAGE, spoil, write_wrdata  # noqa: E402

T = dsrc.T


def wave(shift=0.0, p=1 / 3, reset=0.8):
    """OUT of the short deck: the reset level, then y[n] = p y[n-1] + (1 - p) v(code) from period FIRST on, each
    level held a whole period; every level moved by SHIFT."""
    n_end = la.PERIODS + 1
    t = np.linspace(0, n_end * T, n_end * 40 + 1)
    out = np.full_like(t, reset)
    y = reset
    for n, k in enumerate(la.CODES):
        y = p * y + (1 - p) * (0.65 + k / 7)
        out[t >= (la.FIRST + n) * T] = y
    return {"time": t, "v(out)": out + shift}


def test_codes_file_is_the_deck_stream():
    assert dsrc.read_codes(os.path.join(ROOT, "tests", "cases", la.CASE + ".codes")) == list(la.CODES)


def test_equal_runs_pass():
    rows, worst = la.compare(wave(), wave())
    assert worst == 0
    assert len(rows) == 7 + 3
    assert la.judge(rows, worst).startswith("PASS")


def test_known_settled_levels():
    s = la.samples(wave())
    lv = la.settled(s)
    assert lv[0] == pytest.approx(0.65, abs=1e-9)
    assert lv[2] == pytest.approx(2.65, abs=1e-9)
    assert lv[4] == pytest.approx(1.65, abs=1e-9)


@pytest.mark.parametrize("shift, ok", [(30e-6, True), (-39e-6, True), (41e-6, False), (-50e-6, False)])
def test_limit_either_way(shift, ok):
    rows, worst = la.compare(wave(shift), wave())
    assert worst == pytest.approx(abs(shift), rel=1e-6)
    assert all(d == pytest.approx(shift, rel=1e-6) for *_, d in rows)
    assert la.judge(rows, worst).startswith("PASS" if ok else "FAIL")


def test_one_level_off_fails_and_is_named():
    d = wave()
    at = (la.FIRST + 3 + 0.25) * T                 # the second level of code 14
    d["v(out)"][np.abs(d["time"] - at) < 0.3 * T] += 60e-6
    rows, worst = la.compare(d, wave())
    verdict = la.judge(rows, worst)
    assert verdict.startswith("FAIL") and "settled level of code 14" in verdict
    assert dict((w, x) for w, _, _, x in rows)["phi1 of period 9, after code 14 (4 of 6)"] == pytest.approx(60e-6)


def test_short_run_fails():
    d = wave()
    keep = d["time"] < (la.FIRST + 5) * T
    with pytest.raises(la.CheckError, match="short run"):
        la.compare({k: v[keep] for k, v in d.items()}, wave())


def run_cli(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "levels_accuracy.py"), *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_compare(tmp_path):
    write_wrdata(tmp_path / "a.dat", wave(20e-6))
    write_wrdata(tmp_path / "b.dat", wave())
    r = run_cli("compare", str(tmp_path / "a.dat"), str(tmp_path / "b.dat"))
    assert r.returncode == 0, r.stderr
    assert "+20.0 uV" in r.stdout and "PASS" in r.stdout
    write_wrdata(tmp_path / "a.dat", wave(-45e-6))
    r = run_cli("compare", str(tmp_path / "a.dat"), str(tmp_path / "b.dat"))
    assert r.returncode == 1 and "FAIL" in r.stdout


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_cli_spoiled_run_fails(tmp_path, how):
    write_wrdata(tmp_path / "a.dat", wave())
    write_wrdata(tmp_path / "b.dat", wave())
    spoil(tmp_path / "b.dat", how)
    r = run_cli("compare", str(tmp_path / "a.dat"), str(tmp_path / "b.dat"))
    assert r.returncode == 1
    assert SPOIL_MESSAGE[how] in r.stderr


def test_samples_post(tmp_path):
    write_wrdata(tmp_path / "levels.dat", wave())
    r = subprocess.run([sys.executable, os.path.join(ROOT, "py", "levels_accuracy.py"), "samples"], cwd=ROOT,
                       capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert r.returncode == 0, r.stderr
    assert "phi1_5_v = 0.8000000" in r.stdout and r.stdout.count(" = ") == 7


def test_decks_follow_the_bench():
    text = open(os.path.join(ROOT, "benches", "levels.sp")).read()
    check, ref = la.decks(text)
    body = text.split("\n", 1)[1]
    assert check.split("\n", 1)[1] == body.replace("levels_stair.dsrc", "levels_check.dsrc").replace(
        "{36*T}", "{12*T}")
    opt = la.control(text)
    assert opt in check and "reltol=" in opt
    ref_opt = [ln for ln in ref.splitlines() if ln.startswith(".option")]
    assert ref_opt == [la.control(check).replace(opt.split("reltol=")[1].split()[0], "1e-5", 1)]
    assert [a for a, b in zip(check.splitlines()[1:], ref.splitlines()[1:]) if a != b] == [opt]


@pytest.mark.parametrize("cut", ["levels_stair.dsrc", ".tran", "reltol="])
def test_decks_refuse_a_changed_bench(cut):
    text = open(os.path.join(ROOT, "benches", "levels.sp")).read().replace(cut, "xx")
    with pytest.raises(la.CheckError):
        la.decks(text)


def test_record_of_a_run_that_made_nothing(tmp_path, monkeypatch):
    """signoff leaves no levels.dat: the record says FAIL and the script exits 1."""
    monkeypatch.setattr(la, "OUT_DIR", os.path.relpath(tmp_path / "runs", ROOT))

    class Done:
        returncode = 1
        stdout = "levels_check tt: ngspice: Timestep too small\n"
        stderr = ""
    real = subprocess.run
    monkeypatch.setattr(la.subprocess, "run",
                        lambda cmd, **kw: Done() if cmd[0] == "signoff" else real(cmd, **kw))
    out = tmp_path / "record.md"
    assert la.record("tt", out) == 1
    text = out.read_text()
    assert text.splitlines()[0] == "<!-- Generated by py/levels_accuracy.py (make levels-accuracy); do not edit. -->"
    assert "**FAIL" in text and "no such file" in text and "(exit 1)" in text and "Timestep too small" in text
    assert "corner tt" in text and "signoff sim signoff/levels_accuracy.toml levels_check levels_ref" in text
