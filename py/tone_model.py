#!/usr/bin/env python3
"""tone_model: the stage's OUT against the real-number model's on 400 codes of the -1 dBFS 990.53 Hz stream, at one
corner; outside CI (make tone-model, record in doc/tone_model.md).

The window is tests/cases/tone_m1dbfs_1k_short.codes, codes 100..499 of tests/cases/tone_m1dbfs_1k.codes. It runs
in PARTS parts of CODES codes, each from reset after WARM codes of warm-up (the codes of the long stream before the
part's first code; p^12 = 2e-6 of the reset's offset is left), the same stream for the stage and for the model:

  stage  benches/tone_model.sp (the levels bench's control, reltol 5e-5, .save v(out)) with signoff's header and netlist, one
         ngspice process a part, JOBS at a time, in SIGNOFF_DIR/a .. d. The code presented n periods after the
         4 reset periods is transferred in period 5 + n, so the stage's OUT after code n's transfer is OUT in the
         middle of phase 1 of period FIRST + n = 6 + n (benches/levels_post.py's FIRST), at (6 + n + 0.25) T.
  model  its parameters from py/model_bench.block_runs at the same corner (its four block runs and the corner's
         characterisation model/char/CORNER.json) with the noise off (the transistor run has none); py/model_run.run_model on each
         part's stream, whose line n follows code n's transfer (its 4 reset periods are not written). The model
         also runs the whole stream in one piece (WARM + 400 codes): model_split_uv, the largest difference of
         its parts from it over the window, says whether the parts stand for the long run (in the model): the
         reset's offset left after the warm-up, and rv_dwa's pointer, which starts at 0 in every part (with
         unequal units it picks other units than the run in one piece would; stage and model start it alike).

Figures, from d[n] = stage OUT - model OUT over the 400 codes of the window, in mV: diff_mean_mv (the common
offset), diff_rms_mv and diff_max_mv (rms and largest |d|), ac_rms_mv and ac_max_mv (the same of d less its mean),
gain_err_pct (the slope of d against the model's OUT less its mean, in % of it), part_X_mean_mv (each part's mean
d), out_pp_v (the stage's swing over the window), model_split_uv, n_codes. A missing, short or flat run, data
that are not numbers, or a stream that is not the window fails (exit 1).

    python3 py/tone_model.py bench                           signoff's command bench (signoff/tone_model.toml)
    python3 py/tone_model.py figures DIR [--shift K]         the figures again from a bench's folder (its
                                                             part folders' tone_model.dat and model_out.npz);
                                                             --shift K samples the stage K periods late (a check
                                                             that the alignment is the one that fits)
    python3 py/tone_model.py record [--corner C] [--out F]   the bench through signoff, then the record
"""
import argparse
import datetime
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "py"))

FS = 2.8224e6
T = 1 / FS
LONG = ROOT / "tests" / "cases" / "tone_m1dbfs_1k.codes"
SHORT = ROOT / "tests" / "cases" / "tone_m1dbfs_1k_short.codes"
OFFSET = 100                    # the short file is codes OFFSET .. OFFSET + 399 of the long one
WINDOW = 400
WARM = 12
CODES = 100
PARTS = (("a", 0), ("b", 100), ("c", 200), ("d", 300))    # folder and first window code
FIRST = 6                       # period whose phase 1 shows OUT after code 0's transfer
RUN_PERIODS = FIRST + WARM + CODES  # benches/tone_model.sp's .tran: the last sample is a quarter into its last period
JOBS = 2
FLAT_V = 10e-3
DECK = ROOT / "benches" / "tone_model.sp"
NEEDS = (ROOT / "build" / "rv_dwa" / "rv_dwa.so", ROOT / "build" / "cases" / "tgrid.inc")
CONFIG = "signoff/tone_model.toml"
BENCH = "tone_model"
FIGS = "tone_model_figures.txt"
OUT_DIR = "build/tone_model"
RECORD = "doc/tone_model.md"


class ToneModelError(ValueError):
    pass


# ---------------------------------------------------------------- streams
def streams(long_codes, short_codes):
    """Each part's stream {name: WARM + CODES codes}: the WARM codes of the long stream before the part's first
    window code, then its CODES window codes. The short file must be the long one's codes OFFSET .. OFFSET+399."""
    long_codes, short_codes = list(long_codes), list(short_codes)
    if len(short_codes) != WINDOW:
        raise ToneModelError(f"the window has {len(short_codes)} codes, not {WINDOW}")
    if long_codes[OFFSET:OFFSET + WINDOW] != short_codes:
        raise ToneModelError(f"the window's codes are not codes {OFFSET}..{OFFSET + WINDOW - 1} of the long stream")
    out = {}
    for name, first in PARTS:
        a = OFFSET + first - WARM
        out[name] = long_codes[a:OFFSET + first + CODES]
    return out


def whole_stream(long_codes):
    """The window in one piece after the same WARM codes of warm-up."""
    return list(long_codes)[OFFSET - WARM:OFFSET + WINDOW]


# ---------------------------------------------------------------- samples
def stage_samples(t, out, name="run", shift=0):
    """The stage's OUT after the transfers of codes WARM .. WARM + CODES - 1 of a part's stream: phase 1's middle of
    periods FIRST + n (shift periods later: a check of the alignment only)."""
    t, out = np.asarray(t, float), np.asarray(out, float)
    if t.ndim != 1 or t.shape != out.shape or len(t) < 2:
        raise ToneModelError(f"part {name}: time and OUT are not two columns of one length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(out)):
        raise ToneModelError(f"part {name}: time or OUT is not a finite number")
    if not np.all(np.diff(t) > 0):
        raise ToneModelError(f"part {name}: time does not rise")
    at = (FIRST + shift + np.arange(WARM, WARM + CODES) + 0.25) * T
    if t[-1] < at[-1]:
        raise ToneModelError(f"part {name} ends at {t[-1]:.5g} s, before its last sample at {at[-1]:.5g} s (a short "
                             "run)")
    v = np.interp(at, t, out)
    if np.ptp(v) < FLAT_V:
        raise ToneModelError(f"part {name}: OUT is flat over the window (swing {np.ptp(v) * 1e3:.3f} mV): the stage "
                             "does not convert")
    return v


def model_samples(out, name="run"):
    """The model's OUT after the transfers of codes WARM .. WARM + CODES - 1 (its line n follows code n)."""
    out = np.asarray(out, float)
    if out.ndim != 1 or len(out) != WARM + CODES:
        raise ToneModelError(f"part {name}: the model wrote {out.size} periods, not {WARM + CODES}")
    if not np.all(np.isfinite(out)):
        raise ToneModelError(f"part {name}: the model's OUT is not a finite number")
    return out[WARM:]


# ---------------------------------------------------------------- figures
def figures(stage, model, whole=None):
    """stage, model: {part: its CODES samples} (stage_samples, model_samples) for every part; whole: the model's
    window from the run in one piece (WINDOW values) or None. Returns the figures (see the docstring)."""
    for what, d in (("stage", stage), ("model", model)):
        missing = [n for n, _ in PARTS if n not in d]
        if missing:
            raise ToneModelError(f"the {what} has no part {', '.join(missing)}")
        for n, _ in PARTS:
            if np.asarray(d[n]).shape != (CODES,):
                raise ToneModelError(f"the {what}'s part {n} has {np.asarray(d[n]).size} samples, not {CODES}")
    s = np.concatenate([np.asarray(stage[n], float) for n, _ in PARTS])
    m = np.concatenate([np.asarray(model[n], float) for n, _ in PARTS])
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(m))):
        raise ToneModelError("a sample is not a finite number")
    d = s - m
    mean = float(np.mean(d))
    ac = d - mean
    mc = m - np.mean(m)
    f = {"n_codes": len(d), "diff_mean_mv": mean * 1e3, "diff_rms_mv": float(np.sqrt(np.mean(d ** 2))) * 1e3,
         "diff_max_mv": float(np.max(np.abs(d))) * 1e3, "ac_rms_mv": float(np.sqrt(np.mean(ac ** 2))) * 1e3,
         "ac_max_mv": float(np.max(np.abs(ac))) * 1e3,
         "gain_err_pct": float(np.dot(ac, mc) / np.dot(mc, mc)) * 100 if np.dot(mc, mc) > 0 else float("nan"),
         "out_pp_v": float(np.ptp(s))}
    for i, (n, _) in enumerate(PARTS):
        f[f"part_{n}_mean_mv"] = float(np.mean(d[i * CODES:(i + 1) * CODES])) * 1e3
    if whole is not None:
        whole = np.asarray(whole, float)
        if whole.shape != (WINDOW,):
            raise ToneModelError(f"the model's run in one piece gives {whole.size} window samples, not {WINDOW}")
        f["model_split_uv"] = float(np.max(np.abs(m - whole))) * 1e6
    return f


def report(f):
    fmt = {"n_codes": "{:d}", "out_pp_v": "{:.5f}", "model_split_uv": "{:.3f}", "gain_err_pct": "{:.4f}"}
    return "\n".join(f"{k} = {fmt.get(k, '{:.4f}').format(v)}" for k, v in f.items())


# ---------------------------------------------------------------- bench
def _model_side(env, work, parts, long_codes):
    """The model's block runs and its runs on every part and on the whole stream; saved in work/model_out.npz."""
    import model_bench  # noqa: E402
    import model_run  # noqa: E402
    import json
    p, _, _ = model_bench.block_runs(env, work / "blocks", "0")
    # the transistor run has no noise: the model's noise off
    p["noise"] = 0
    (work / "model_params.json").write_text(json.dumps(p, indent=1) + "\n")
    arrays = {}
    for name, codes in parts.items():
        _, out, _ = model_run.run_model(p, codes, work / "model")
        arrays[name] = np.asarray(out, float)
    _, out, _ = model_run.run_model(p, whole_stream(long_codes), work / "model")
    arrays["whole"] = np.asarray(out, float)
    np.savez(work / "model_out.npz", **arrays)
    return arrays


def folder_figures(work, shift=0):
    """The figures from a bench's folder: a/tone_model.dat .. d/tone_model.dat and model_out.npz (the stage's
    samples shift periods later: a check of the alignment only)."""
    from wrdata import read_wrdata  # noqa: E402
    work = Path(work)
    stage, model = {}, {}
    try:
        npz = np.load(work / "model_out.npz")
    except (OSError, ValueError) as e:
        raise ToneModelError(f"cannot read the model's output {work / 'model_out.npz'}: {e}")
    for name, _ in PARTS:
        d = read_wrdata(str(work / name / "tone_model.dat"))
        if "time" not in d or "v(out)" not in d:
            raise ToneModelError(f"part {name}: tone_model.dat has no time or v(out) column")
        stage[name] = stage_samples(d["time"], d["v(out)"], name, shift)
        if name not in npz:
            raise ToneModelError(f"the model's output has no part {name}")
        model[name] = model_samples(npz[name], name)
    whole = None
    if "whole" in npz:
        w = np.asarray(npz["whole"], float)
        if len(w) != WARM + WINDOW:
            raise ToneModelError(f"the model's run in one piece wrote {len(w)} periods, not {WARM + WINDOW}")
        whole = w[WARM:]
    return figures(stage, model, whole)


def bench():
    from cmdbench import BenchError, deck_text, read_env, run_many, spiceinit, stdcells  # noqa: E402
    from dsrc import CodeError, dsrc_text, read_codes  # noqa: E402
    env = read_env()
    for f in NEEDS:
        if not f.is_file():
            raise BenchError(f"{f.relative_to(ROOT)} is missing (make dwa stim)")
    try:
        long_codes = read_codes(str(LONG))
        parts = streams(long_codes, read_codes(str(SHORT)))
    except CodeError as e:
        raise BenchError(str(e))
    work = Path(env["SIGNOFF_DIR"])
    (work / "model_out.npz").unlink(missing_ok=True)
    _model_side(env, work, parts, long_codes)
    init, lib = spiceinit(), stdcells()
    jobs = []
    for name, first in PARTS:
        folder = work / name
        folder.mkdir(exist_ok=True)
        (folder / "tone_model.dat").unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(init)
        (folder / "tone_model_codes.dsrc").write_text(
            dsrc_text(parts[name], origin=f"{LONG.name}, codes {OFFSET + first - WARM}..{OFFSET + first + CODES - 1}"))
        (folder / "tone_model.sp").write_text(deck_text(env, DECK, f"* tone_model, part {name} "
                                                        f"({env['SIGNOFF_CORNER']})", includes=[lib]))
        jobs.append((folder, "tone_model.sp", "tone_model.log"))
    for i in range(0, len(jobs), JOBS):
        run_many(jobs[i:i + JOBS])
    text = report(folder_figures(work))
    (work / FIGS).write_text(text + "\n")
    print(text)


# ---------------------------------------------------------------- record
def git_commit():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return (r.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def read_figures(text):
    """{name: value} of `name = value` lines; ToneModelError on any other non-blank line or a missing figure."""
    out = {}
    for ln in text.splitlines():
        if not ln.strip():
            continue
        k, sep, v = ln.partition(" = ")
        try:
            if not sep or not k.strip():
                raise ValueError
            out[k.strip()] = float(v)
        except ValueError:
            raise ToneModelError(f"unreadable figure line: {ln!r}") from None
    need = ["diff_mean_mv", "diff_rms_mv", "diff_max_mv", "ac_rms_mv", "ac_max_mv"]
    missing = [k for k in need if k not in out]
    if missing:
        raise ToneModelError(f"no figure {', '.join(missing)}")
    return out


ABOUT = {"n_codes": "codes compared", "diff_mean_mv": "mean of stage - model (the common offset), mV",
         "diff_rms_mv": "rms of stage - model, mV", "diff_max_mv": "largest absolute stage - model, mV",
         "ac_rms_mv": "rms after removing the mean, mV", "ac_max_mv": "largest after removing the mean, mV",
         "gain_err_pct": "slope of the difference against the model's OUT (less its mean), %",
         "out_pp_v": "the stage's OUT swing over the window, V",
         "model_split_uv": "the model's four parts against its run in one piece, largest difference, uV"}


def record(corner, out):
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = git_commit()
    run_dir = f"{OUT_DIR}/{corner}"
    cmd = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", str(JOBS), "--out", run_dir]
    t0 = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        code, text = done.returncode, done.stdout + done.stderr
    except OSError as e:
        code, text = None, f"cannot run signoff: {e}"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - t0
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    finished = datetime.datetime.now(datetime.timezone.utc)
    figs, verdict = {}, None
    found = sorted((ROOT / run_dir).rglob(FIGS))
    if len(found) != 1:
        verdict = f"FAIL: {len(found)} figure files {FIGS} under {run_dir}, not one"
    else:
        try:
            figs = read_figures(found[0].read_text())
        except (ToneModelError, OSError) as e:
            verdict = f"FAIL: {e}"
    if verdict is None:
        verdict = "DONE" if code == 0 else f"FAIL: signoff exited {code}"
    lines = [f"<!-- Generated by py/tone_model.py record (make tone-model); do not edit. -->",
             "# The stage against the model on the -1 dBFS tone", "",
             f"Command: `{' '.join(cmd)}` (exit {code}); corner {corner}; commit {commit}; "
             f"{started:%Y-%m-%d %H:%M} to {finished:%H:%M} UTC; {wall:.0f} s wall, {cpu:.0f} s of CPU (signoff, "
             "ngspice and Icarus together).", "",
             f"The 400 codes of tests/cases/{SHORT.name} (codes {OFFSET}..{OFFSET + WINDOW - 1} of "
             f"tests/cases/{LONG.name}) in {len(PARTS)} parts of {CODES} codes, each from reset after {WARM} codes of "
             f"warm-up, {JOBS} ngspice processes at a time: benches/tone_model.sp (the levels bench's control, reltol 5e-5) against "
             "model/rv_model.sv with its parameters from py/model_bench.py's four block runs at the same corner and "
             "model/char/CORNER.json, its noise off. Compared: the stage's OUT in the middle of phase 1 after each code's transfer "
             "against the model's OUT after the same transfer.", "", f"**{verdict}**", ""]
    if figs:
        lines += ["| figure | value | meaning |", "|---|---|---|"]
        lines += [f"| {k} | {v:g} | {ABOUT.get(k, 'the mean of stage - model over this part, mV')} |"
                  for k, v in figs.items()]
        lines += [""]
    tail = [ln for ln in text.splitlines() if ln.strip()][-15:]
    lines += ["The last lines signoff printed:", "", "```", *(tail or ["(none)"]), "```", ""]
    Path(out).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if verdict == "DONE" else 1


# ---------------------------------------------------------------- command line
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("bench")
    p = sub.add_parser("figures")
    p.add_argument("dir")
    p.add_argument("--shift", type=int, default=0, help="sample the stage this many periods late (a check)")
    p = sub.add_parser("record")
    p.add_argument("--corner", default="tt")
    p.add_argument("--out", default=str(ROOT / RECORD))
    a = ap.parse_args(argv)
    from cmdbench import BenchError  # noqa: E402
    from model_run import ModelError  # noqa: E402
    try:
        if a.cmd == "bench":
            bench()
            return 0
        if a.cmd == "figures":
            print(report(folder_figures(a.dir, a.shift)))
            return 0
        return record(a.corner, a.out)
    except (BenchError, ModelError, ValueError, OSError) as e:
        print(f"tone_model: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
