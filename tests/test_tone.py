"""Known-answer tests of the converts row's command bench: the split of the tone (py/tone_bench.py), the fit over
four parts (benches/tone_post.py) and the deck writer they use (py/cmdbench.py)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cmdbench  # noqa: E402
import tone_bench  # noqa: E402
import tone_post  # noqa: E402

T = 1 / 2.8224e6


def part(first_code, amp, phase=0.3, dc=1.65, periods=60, shift=0.0, step=2e-9):
    """One run's AOUT in its own time: the cycle's sine, delayed so that its code first_code is at period 6."""
    t = np.arange(0, periods * T + step, step)
    v = dc + amp * np.sin(2 * math.pi * tone_post.F0 * (t + first_code * T) + phase) + shift
    return {"time": t, "v(aout)": v}


def expected_amp(err_pct):
    return 10 ** (-1 / 20) * tone_post.ideal_gain(tone_post.F0) * (1 + err_pct / 100)


def parts(amp, **kw):
    """Every part's run, each from its first code; kw {name: {...}} passes keywords to one part."""
    return {name: part(code0, amp, **kw.get(name, {})) for name, code0 in tone_post.PARTS}


def test_four_parts_give_the_sine():
    amp = expected_amp(0.5)
    f = tone_post.figures(parts(amp))
    assert f["tone_amp_v"] == pytest.approx(amp, rel=1e-5)
    assert f["amp_err_pct"] == pytest.approx(0.5, abs=1e-3)
    assert f["tone_dc_v"] == pytest.approx(1.65, abs=1e-6)
    assert f["join_uv"] < 1
    assert f["resid_db"] < -80


@pytest.mark.parametrize("late", ["b", "d"])
def test_part_on_the_wrong_time_is_seen(late):
    # one part's stream taken 8 codes late: where it and the part before show the same two codes, it shows others
    amp = expected_amp(0.0)
    runs = parts(amp)
    code0 = dict(tone_post.PARTS)[late]
    runs[late] = part(code0 + 8, amp)
    with pytest.raises(ValueError, match="differ"):
        tone_post.figures(runs)


@pytest.mark.parametrize("order", ["ab", "ba", "cd", "dc"])
def test_join_fails_above_100uv_either_way(order):
    # a 150 uV shift on the whole of part a (or d) is seen only at its one join; on b (or c) at both of its joins
    amp = expected_amp(0.0)
    runs = parts(amp)
    runs[order[0]]["v(aout)"] = runs[order[0]]["v(aout)"] + 150e-6
    with pytest.raises(ValueError, match="differ by 150"):
        tone_post.figures(runs)


def test_join_below_100uv_passes_and_is_printed():
    amp = expected_amp(0.0)
    f = tone_post.figures(parts(amp, c={"shift": 60e-6}))
    assert f["join_uv"] == pytest.approx(60, abs=0.5)


def test_short_part_fails():
    amp = expected_amp(0.0)
    with pytest.raises(ValueError, match="part b ends"):
        tone_post.figures(parts(amp, b={"periods": 57}))


def test_cli_missing_and_garbled(tmp_path):
    script = os.path.join(ROOT, "benches", "tone_post.py")
    files = [str(tmp_path / f"{name}.dat") for name, _ in tone_post.PARTS]
    r = subprocess.run([sys.executable, script, *files], capture_output=True, text=True)
    assert r.returncode == 1 and "tone_post: error" in r.stderr
    (tmp_path / "a.dat").write_text("time v(aout)\n0 nan\n1e-9 1.6\n")
    for name, _ in tone_post.PARTS[1:]:
        (tmp_path / f"{name}.dat").write_text("time v(aout)\n0 1.6\n1e-9 x\n")
    r = subprocess.run([sys.executable, script, *files], capture_output=True, text=True)
    assert r.returncode == 1 and "tone_post: error" in r.stderr
    r = subprocess.run([sys.executable, script, str(tmp_path / "a.dat")], capture_output=True, text=True)
    assert r.returncode == 1 and "usage" in r.stderr


def test_streams_cut_the_case():
    codes = list(range(15)) * 14
    s = tone_bench.streams(codes)
    assert s["a"] == codes[0:54] and s["b"] == codes[40:94] and s["d"] == codes[120:174]
    with pytest.raises(cmdbench.BenchError, match="needs codes 120..173"):
        tone_bench.streams(codes[:150])


def test_deck_runs_as_long_as_a_part():
    # benches/tone.sp's .tran ends where the post-script's window and overlap end
    with open(tone_bench.DECK) as fh:
        tran = [ln.split() for ln in fh if ln.lower().startswith(".tran")]
    assert len(tran) == 1 and tran[0][2] == f"{{{tone_post.RUN_PERIODS}*T}}"


def test_deck_written_out():
    # the deck includes the generated time-step grid; make it as `make stim` does when a clean clone has none yet
    grid = os.path.join(ROOT, "build", "cases", "tgrid.inc")
    if not os.path.isfile(grid):
        os.makedirs(os.path.dirname(grid), exist_ok=True)
        subprocess.run([sys.executable, os.path.join(ROOT, "py", "tgrid.py"), grid], check=True)
    env = {"SIGNOFF_HEADER": "/x/header.spice", "SIGNOFF_NETLIST": "/x/cells.spice"}
    text = cmdbench.deck_text(env, tone_bench.DECK, "* title")
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /x/header.spice", ".include /x/cells.spice"]
    assert "$ROOT" not in text
    assert any(ln.startswith("XDUT ") for ln in lines)          # stage.inc written out
    assert any(ln.startswith(".subckt ramvox ") for ln in lines)  # and spice/ramvox.sp inside it
    assert sum(1 for ln in lines if ln.strip().lower() == ".end") == 1 and lines[-1] == ".end"


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(cmdbench.BenchError, match="SIGNOFF_CORNER is not set"):
        tone_bench.main()


@pytest.mark.parametrize("amp_part", [0.0, 0.4])
def test_flat_aout_fails(amp_part):
    """Review R16: a stage that does not convert (AOUT flat, or a tone under half the expected) fails with a message,
    not a -100 % figure and a residual of nothing."""
    with pytest.raises(ValueError, match="does not convert"):
        tone_post.figures(parts(expected_amp(0.0) * amp_part))
