"""Known-answer tests of py/tone_model.py: the parts' streams, the samples of the stage and of the model, the
figures on known arrays, the alignment (one period off gives a large error), missing, short or garbled data, and
the record's verdict when signoff fails."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "py"))

import model_run  # noqa: E402
import tone_model as tm  # noqa: E402
from dsrc import read_codes  # noqa: E402

T = tm.T
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.json"


def long_codes():
    return read_codes(str(tm.LONG))


def short_codes():
    return read_codes(str(tm.SHORT))


def stage_wave(values, step=2e-9, shift=0, extra=0):
    """A stage OUT whose phase 1 of period FIRST + n (+ shift) holds values[n] (the level after code n's transfer)
    and whose phase 2 moves linearly to the next value: (time, OUT) from t = 0 to RUN_PERIODS + extra periods."""
    values = np.asarray(values, float)
    t = np.arange(0, (tm.RUN_PERIODS + extra) * T + step, step)
    per = np.floor(t / T).astype(int)
    n = per - tm.FIRST - shift
    frac = t / T - per
    held = values[np.clip(n, 0, len(values) - 1)]
    nxt = values[np.clip(n + 1, 0, len(values) - 1)]
    ramp = np.clip((frac - 0.5) / 0.5, 0, 1)
    return t, held + (nxt - held) * ramp


def tone_levels(offset=0.0, phase=0.0):
    """WARM + CODES levels of a slow tone with a fast code-rate ripple, like the modulator's OUT."""
    n = np.arange(tm.WARM + tm.CODES)
    return 1.65 + 0.3 * np.sin(2 * np.pi * n / 700 + phase) + 0.05 * (-1) ** n + offset


def write_dat(path, t, v):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fh.write(" time v(out)\n")
        for a, b in zip(t, v):
            fh.write(f" {a:.12e} {b:.12e}\n")


def bench_folder(tmp_path, model, stage_off=0.0, skip=()):
    """A bench folder with every part's tone_model.dat (one period longer than the deck's, for the late reading)
    and model_out.npz; the stage is the model plus stage_off."""
    arrays = {}
    for i, (name, _) in enumerate(tm.PARTS):
        arrays[name] = model[i]
        if name not in skip:
            t, v = stage_wave(model[i] + stage_off, step=10e-9, extra=1)
            write_dat(tmp_path / name / "tone_model.dat", t, v)
    np.savez(tmp_path / "model_out.npz", **arrays)
    return tmp_path


# ---------------------------------------------------------------- streams
def test_streams_are_the_window_after_its_warm_up():
    lc, sc = long_codes(), short_codes()
    parts = tm.streams(lc, sc)
    assert [n for n, _ in tm.PARTS] == list(parts)
    for i, (name, first) in enumerate(tm.PARTS):
        assert len(parts[name]) == tm.WARM + tm.CODES
        assert parts[name][tm.WARM:] == sc[first:first + tm.CODES]
        assert parts[name][:tm.WARM] == lc[tm.OFFSET + first - tm.WARM:tm.OFFSET + first]
    # the four windows are the 400 codes, in order, once each
    assert sum((parts[n][tm.WARM:] for n, _ in tm.PARTS), []) == sc
    assert tm.whole_stream(lc)[tm.WARM:] == sc and len(tm.whole_stream(lc)) == tm.WARM + tm.WINDOW


def test_streams_refuse_another_window():
    lc, sc = long_codes(), short_codes()
    with pytest.raises(tm.ToneModelError, match="not codes 100"):
        tm.streams(lc, lc[101:501])
    with pytest.raises(tm.ToneModelError, match="399 codes"):
        tm.streams(lc, sc[:-1])
    with pytest.raises(tm.ToneModelError, match="not codes"):
        tm.streams(lc[:300], sc)


def test_deck_runs_long_enough_and_saves_only_out():
    text = tm.DECK.read_text()
    m = re.search(r"^\.tran\s+\S+\s+\{(\d+)\*T\}\s*$", text, re.M)
    assert m and int(m.group(1)) == tm.RUN_PERIODS
    assert re.findall(r"^\.save\s+(.*)$", text, re.M) == ["v(out)"]
    assert 'input_file="tone_model_codes.dsrc"' in text
    # the levels bench's control (benches/levels.sp), whose accuracy the model is held to; the tone row's own deck
    # runs looser (reltol 1e-3)
    tone = (ROOT / "benches" / "levels.sp").read_text()
    for pat in (r"^\.option\b.*$", r"^set xtrtol=\S+$", r"^\.include \$ROOT/build/cases/tgrid\.inc$"):
        assert re.search(pat, text, re.M).group(0) == re.search(pat, tone, re.M).group(0)


# ---------------------------------------------------------------- samples
def test_stage_samples_read_phase_1_after_each_transfer():
    lv = tone_levels()
    t, v = stage_wave(lv)
    s = tm.stage_samples(t, v)
    assert s == pytest.approx(lv[tm.WARM:], abs=1e-12)
    # a stage one period late, read one period late
    t, v = stage_wave(lv, shift=1, extra=1)
    assert tm.stage_samples(t, v, shift=1) == pytest.approx(lv[tm.WARM:], abs=1e-12)


def test_stage_samples_refuse_short_flat_or_garbled_runs():
    lv = tone_levels()
    t, v = stage_wave(lv)
    keep = t < (tm.RUN_PERIODS - 1) * T
    with pytest.raises(tm.ToneModelError, match="short run"):
        tm.stage_samples(t[keep], v[keep], "a")
    with pytest.raises(tm.ToneModelError, match="flat"):
        tm.stage_samples(t, np.full_like(t, 1.65), "a")
    with pytest.raises(tm.ToneModelError, match="does not rise"):
        tm.stage_samples(t[::-1], v[::-1], "a")
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(tm.ToneModelError, match="finite"):
        tm.stage_samples(t, bad, "a")
    with pytest.raises(tm.ToneModelError, match="one length"):
        tm.stage_samples(t, v[:-1], "a")


def test_model_samples_need_every_period():
    lv = tone_levels()
    assert tm.model_samples(lv) == pytest.approx(lv[tm.WARM:])
    with pytest.raises(tm.ToneModelError, match="111 periods"):
        tm.model_samples(lv[:-1], "b")
    bad = lv.copy()
    bad[50] = np.inf
    with pytest.raises(tm.ToneModelError, match="finite"):
        tm.model_samples(bad, "b")


# ---------------------------------------------------------------- figures on known arrays
def parts_of(arr):
    return {n: arr[i * tm.CODES:(i + 1) * tm.CODES] for i, (n, _) in enumerate(tm.PARTS)}


def test_figures_known_offset_and_ripple():
    m = 1.65 + 0.4 * np.sin(np.arange(tm.WINDOW) / 40)
    # a 2 mV offset and a +-0.5 mV alternation
    d = 2e-3 + 0.5e-3 * (-1) ** np.arange(tm.WINDOW)
    f = tm.figures(parts_of(m + d), parts_of(m))
    assert f["n_codes"] == 400
    assert f["diff_mean_mv"] == pytest.approx(2.0)
    assert f["diff_rms_mv"] == pytest.approx(np.sqrt(4 + 0.25))
    assert f["diff_max_mv"] == pytest.approx(2.5)
    assert f["ac_rms_mv"] == pytest.approx(0.5)
    assert f["ac_max_mv"] == pytest.approx(0.5)
    for n, _ in tm.PARTS:
        assert f[f"part_{n}_mean_mv"] == pytest.approx(2.0)
    assert "model_split_uv" not in f


def test_figures_gain_error_and_one_part_off():
    m = 1.65 + 0.4 * np.sin(np.arange(tm.WINDOW) / 40)
    f = tm.figures(parts_of(1.65 + (m - 1.65) * 1.01), parts_of(m))
    assert f["gain_err_pct"] == pytest.approx(1.0, rel=1e-3)
    assert f["diff_mean_mv"] == pytest.approx(1e3 * 0.01 * np.mean(m - 1.65), abs=1e-9)
    s = m.copy()
    s[200:300] += 1e-3
    f = tm.figures(parts_of(s), parts_of(m))
    assert f["part_c_mean_mv"] == pytest.approx(1.0)
    assert f["part_a_mean_mv"] == f["part_b_mean_mv"] == f["part_d_mean_mv"] == pytest.approx(0.0)
    assert f["diff_mean_mv"] == pytest.approx(0.25)
    assert f["ac_max_mv"] == pytest.approx(0.75)


def test_figures_both_orders():
    m = 1.65 + 0.4 * np.sin(np.arange(tm.WINDOW) / 40)
    s = m + 1e-3 + 0.2e-3 * np.cos(np.arange(tm.WINDOW))
    f, g = tm.figures(parts_of(s), parts_of(m)), tm.figures(parts_of(m), parts_of(s))
    assert g["diff_mean_mv"] == pytest.approx(-f["diff_mean_mv"])
    for k in ("diff_rms_mv", "diff_max_mv", "ac_rms_mv", "ac_max_mv"):
        assert g[k] == pytest.approx(f[k])
    # the parts' order in the dict does not matter
    rev = dict(reversed(list(parts_of(s).items())))
    assert tm.figures(rev, parts_of(m)) == f


def test_figures_refuse_missing_or_short_parts():
    m = parts_of(np.linspace(1, 2, tm.WINDOW))
    short = dict(m)
    short["b"] = short["b"][:-1]
    with pytest.raises(tm.ToneModelError, match="part b has 99 samples"):
        tm.figures(short, m)
    gone = {k: v for k, v in m.items() if k != "d"}
    with pytest.raises(tm.ToneModelError, match="model has no part d"):
        tm.figures(m, gone)
    with pytest.raises(tm.ToneModelError, match="in one piece"):
        tm.figures(m, m, np.zeros(tm.WINDOW - 1))


# ---------------------------------------------------------------- the model's alignment, end to end on a folder
def equal_units():
    """The nominal parameters with the sampled noise off and 14 equal units (their mean)."""
    p = model_run.as_params(str(NOMINAL))
    p["noise"] = 0
    p["cu_f"] = [float(np.mean(p["cu_f"]))] * len(p["cu_f"])
    return p


@pytest.fixture(scope="module")
def model_parts(tmp_path_factory):
    """The model (nominal parameters, equal units, noise off) on every part's stream."""
    work = tmp_path_factory.mktemp("model")
    parts = tm.streams(long_codes(), short_codes())
    return [np.asarray(model_run.run_model(equal_units(), parts[n], work)[1]) for n, _ in tm.PARTS]


def test_folder_figures_match_and_alignment_off_by_one_fails(tmp_path, model_parts):
    folder = bench_folder(tmp_path, model_parts, stage_off=1.5e-3)
    f = tm.folder_figures(folder)
    assert f["diff_mean_mv"] == pytest.approx(1.5, abs=1e-6)
    assert f["ac_rms_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["ac_max_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["out_pp_v"] > 0.3
    # the stage read one period early or late: tens of mV
    for shift in (-1, 1):
        g = tm.folder_figures(folder, shift=shift)
        assert g["ac_rms_mv"] > 20
        assert g["diff_max_mv"] > 50


def test_folder_figures_missing_or_short_data(tmp_path, model_parts):
    folder = bench_folder(tmp_path / "one", model_parts, skip=("c",))
    with pytest.raises(ValueError, match="no such file"):
        tm.folder_figures(folder)
    folder = bench_folder(tmp_path / "two", model_parts)
    np.savez(folder / "model_out.npz", a=model_parts[0], b=model_parts[1], c=model_parts[2])
    with pytest.raises(tm.ToneModelError, match="no part d"):
        tm.folder_figures(folder)
    np.savez(folder / "model_out.npz", a=model_parts[0], b=model_parts[1][:-3], c=model_parts[2], d=model_parts[3])
    with pytest.raises(tm.ToneModelError, match="109 periods"):
        tm.folder_figures(folder)
    (folder / "model_out.npz").unlink()
    with pytest.raises(tm.ToneModelError, match="model's output"):
        tm.folder_figures(folder)
    folder = bench_folder(tmp_path / "three", model_parts)
    lines = (folder / "b" / "tone_model.dat").read_text().splitlines()
    (folder / "b" / "tone_model.dat").write_text("\n".join(lines[:len(lines) - 100]) + "\n")
    with pytest.raises(tm.ToneModelError, match="short run"):
        tm.folder_figures(folder)
    lines[40] = " 1.0e-7 garbled"
    (folder / "b" / "tone_model.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="columns|not a number"):
        tm.folder_figures(folder)


def test_model_in_parts_stands_for_the_whole_run(model_parts, tmp_path):
    whole = np.asarray(model_run.run_model(equal_units(), tm.whole_stream(long_codes()), tmp_path)[1])[tm.WARM:]
    m = {n: tm.model_samples(model_parts[i]) for i, (n, _) in enumerate(tm.PARTS)}
    # equal units: only the reset's offset, decayed over the warm-up, is left
    assert tm.figures(m, m, whole)["model_split_uv"] < 1
    # the nominal units (0.5 % apart): rv_dwa's pointer, from 0 in every part, picks other units than in one piece
    p = equal_units()
    p["cu_f"] = model_run.as_params(str(NOMINAL))["cu_f"]
    parts = tm.streams(long_codes(), short_codes())
    mm = {n: tm.model_samples(model_run.run_model(p, parts[n], tmp_path)[1]) for n, _ in tm.PARTS}
    whole = np.asarray(model_run.run_model(p, tm.whole_stream(long_codes()), tmp_path)[1])[tm.WARM:]
    assert tm.figures(mm, mm, whole)["model_split_uv"] > 50


# ---------------------------------------------------------------- the record
def test_read_figures():
    f = tm.read_figures("diff_mean_mv = 1.0\ndiff_rms_mv = 2\n\ndiff_max_mv = 3\nac_rms_mv = 4\nac_max_mv = 5\n")
    assert f["ac_max_mv"] == 5.0
    with pytest.raises(tm.ToneModelError, match="unreadable"):
        tm.read_figures("diff_mean_mv = 1.0\nsomething else\n")
    with pytest.raises(tm.ToneModelError, match="unreadable"):
        tm.read_figures("diff_mean_mv = one\n")
    with pytest.raises(tm.ToneModelError, match="no figure ac_rms_mv, ac_max_mv"):
        tm.read_figures("diff_mean_mv = 1\ndiff_rms_mv = 2\ndiff_max_mv = 3\n")


def fake_signoff(monkeypatch, tmp_path, code, figures_text=None):
    monkeypatch.setattr(tm, "ROOT", tmp_path)
    real = subprocess.run

    def run(cmd, **kw):
        if cmd[0] != "signoff":
            return real(cmd, **kw)
        if figures_text is not None:
            d = tmp_path / cmd[cmd.index("--out") + 1] / "spec" / "tone_model" / "tt"
            d.mkdir(parents=True)
            (d / tm.FIGS).write_text(figures_text)
        return subprocess.CompletedProcess(cmd, code, stdout="signoff says\nSIGNOFF X\n", stderr="")
    monkeypatch.setattr(tm.subprocess, "run", run)


def test_record_writes_a_failure(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, tmp_path, 1)
    out = tmp_path / "rec.md"
    assert tm.record("tt", out) == 1
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by py/tone_model.py")
    assert "**FAIL: 0 figure files" in text and "(exit 1)" in text and "SIGNOFF X" in text


def test_record_writes_the_figures(monkeypatch, tmp_path):
    figs = "n_codes = 400\ndiff_mean_mv = 0.5\ndiff_rms_mv = 0.6\ndiff_max_mv = 0.9\nac_rms_mv = 0.2\nac_max_mv = 0.4\n"
    fake_signoff(monkeypatch, tmp_path, 0, figs)
    out = tmp_path / "rec.md"
    assert tm.record("tt", out) == 0
    text = out.read_text()
    assert "**DONE**" in text and "| ac_max_mv | 0.4 |" in text and "--corner tt -j 2" in text
    # figures there but signoff failed: still a failure
    (tmp_path / "x").mkdir()
    fake_signoff(monkeypatch, tmp_path / "x", 1, figs)
    assert tm.record("tt", out) == 1
    assert "**FAIL: signoff exited 1**" in out.read_text()


def test_command_line_fails_clearly_on_a_missing_folder(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "py" / "tone_model.py"), "figures", str(tmp_path / "none")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "tone_model: error:" in r.stderr


def test_bench_needs_signoff(monkeypatch):
    for k in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    r = subprocess.run([sys.executable, str(ROOT / "py" / "tone_model.py"), "bench"], capture_output=True, text=True,
                       env={k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})
    assert r.returncode == 1 and "is not set" in r.stderr
