#!/usr/bin/env python3
"""levels_accuracy: the levels bench's numerical error (review R14), its simulator control against reltol 1e-5 on
a short deck at one corner; outside CI (make levels-accuracy, record in doc/levels_accuracy.md).

The short deck is benches/levels.sp with three edits: the code stream tests/cases/levels_check.codes (codes 0, 0,
14, 14, 7, 7: a full-scale step up and a half-scale step down, each code held 2 periods as in the bench), a run of
PERIODS periods, and in the reference deck reltol = 1e-5 on the .option line. Everything else (shunts, gmin, trap,
KLU, the time-step grid, xtrtol) is the bench's own, so the check follows the bench when its control changes.

The two runs are compared at OUT's phi1 samples (the middle of phi1 of periods 5 to 11: the reset level and the
level after each of the six transfers) and at the three settled levels that benches/levels_post.py would take
from them (py/stair.py's end_level). A difference above LIMIT_V, a run that is missing, short or not a number
fails.

    python3 py/levels_accuracy.py decks OUTDIR                write OUTDIR/levels_check.sp and OUTDIR/levels_ref.sp
    python3 py/levels_accuracy.py samples                     post-script of both decks: the phi1 samples
    python3 py/levels_accuracy.py compare BENCH.dat REF.dat   per-level differences; exit 1 above LIMIT_V
    python3 py/levels_accuracy.py record [--corner C]         decks, both runs at once through signoff, compare,
                                                              record (the record's first line names this script)
"""
import argparse
import datetime
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "py"))
from dsrc import T  # noqa: E402
from stair import end_level  # noqa: E402
from wrdata import read_run, read_wrdata  # noqa: E402

BENCH = ROOT / "benches" / "levels.sp"
CASE = "levels_check"
CODES = (0, 0, 14, 14, 7, 7)          # tests/cases/levels_check.codes
FIRST = 6                             # period whose phi1 shows the level after the first code's transfer
PERIODS = FIRST + len(CODES)          # the last sample is in phi1 of period FIRST + 5
REF_RELTOL = "1e-5"
LIMIT_V = 40e-6
CONFIG = "signoff/levels_accuracy.toml"
BENCHES = ("levels_check", "levels_ref")
OUT_DIR = "build/levels_accuracy"
RECORD = "doc/levels_accuracy.md"


class CheckError(ValueError):
    pass


# ---------------------------------------------------------------- decks
def _sub_once(pattern, repl, text, what):
    new, n = re.subn(pattern, repl, text, flags=re.M)
    if n != 1:
        raise CheckError(f"{BENCH.name}: {what} found {n} times, not once")
    return new


def decks(text):
    """(check deck, reference deck) from the levels bench's text."""
    text = _sub_once(r"\$ROOT/build/cases/levels_stair\.dsrc", f"$ROOT/build/cases/{CASE}.dsrc", text,
                     "the code stream levels_stair.dsrc")
    text = _sub_once(r"^(\.tran\s+\S+\s+)\{\d+\*T\}", rf"\g<1>{{{PERIODS}*T}}", text, "the .tran line")
    title = f"* levels accuracy check: {BENCH.relative_to(ROOT)} on tests/cases/{CASE}.codes, {PERIODS} periods"
    body = text.split("\n", 1)[1]
    check = f"{title}, the bench's control\n{body}"
    ref = _sub_once(r"^(\.option\b.*\breltol=)\S+", rf"\g<1>{REF_RELTOL}", body, "reltol on the .option line")
    return check, f"{title}, reltol {REF_RELTOL}\n{ref}"


def control(text):
    """The bench's .option line."""
    m = re.search(r"^\.option\b.*$", text, re.M)
    if not m:
        raise CheckError(f"{BENCH.name} has no .option line")
    return m.group(0).strip()


def write_decks(outdir):
    text = BENCH.read_text()
    check, ref = decks(text)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / "levels_check.sp").write_text(check)
    (outdir / "levels_ref.sp").write_text(ref)
    return control(text)


# ---------------------------------------------------------------- samples and comparison
def sample_times():
    """The middle of phi1 of periods FIRST - 1 .. FIRST + 5: the reset level, then the level after each code."""
    return [(p, (p + 0.25) * T) for p in range(FIRST - 1, FIRST + len(CODES))]


def samples(d, name="run"):
    """{period: OUT in its phi1} of one run's wrdata table."""
    if "time" not in d or "v(out)" not in d:
        raise CheckError(f"{name}: no time or v(out) column")
    t, out = d["time"], d["v(out)"]
    last = sample_times()[-1][1]
    if t[-1] < last:
        raise CheckError(f"{name} ends at {t[-1]:.4g} s, before its last sample at {last:.4g} s (a short run)")
    return {p: float(np.interp(at, t, out)) for p, at in sample_times()}


def settled(s):
    """{code position: settled level} from the samples: each code's level before its first transfer and its own
    two (as benches/levels_post.py)."""
    out = {}
    for j in range(0, len(CODES), 2):
        p = FIRST + j
        out[j] = end_level(s[p - 1], s[p], s[p + 1])[0]
    return out


def compare(bench, ref):
    """(rows, worst): rows of (what, bench V, ref V, difference V) and the largest |difference|."""
    sb, sr = samples(bench, "the bench's run"), samples(ref, "the reference run")
    rows = []
    for p, _ in sample_times():
        what = "reset level" if p < FIRST else f"after code {CODES[p - FIRST]} ({p - FIRST + 1} of {len(CODES)})"
        rows.append((f"phi1 of period {p}, {what}", sb[p], sr[p], sb[p] - sr[p]))
    lb, lr = settled(sb), settled(sr)
    for j in lb:
        rows.append((f"settled level of code {CODES[j]}", lb[j], lr[j], lb[j] - lr[j]))
    worst = max(abs(r[3]) for r in rows)
    return rows, worst


def table(rows):
    lines = ["| where | bench (V) | reltol 1e-5 (V) | difference (uV) |", "|---|---|---|---|"]
    lines += [f"| {w} | {b:.6f} | {r:.6f} | {d * 1e6:+.1f} |" for w, b, r, d in rows]
    return lines


def judge(rows, worst):
    if worst > LIMIT_V:
        bad = [w for w, _, _, d in rows if abs(d) > LIMIT_V]
        where = max(rows, key=lambda r: abs(r[3]))[0]
        return f"FAIL: {len(bad)} of {len(rows)} differ by more than {LIMIT_V * 1e6:.0f} uV (worst " \
               f"{worst * 1e6:.1f} uV, {where})"
    return f"PASS: every level within {LIMIT_V * 1e6:.0f} uV of the reltol 1e-5 run (worst {worst * 1e6:.1f} uV)"


# ---------------------------------------------------------------- record
def git_commit():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return (r.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def record(corner, out):
    started = datetime.datetime.now(datetime.timezone.utc)
    lines = ["<!-- Generated by py/levels_accuracy.py (make levels-accuracy); do not edit. -->",
             "# Accuracy of the levels bench's simulator control", ""]
    run_dir = f"{OUT_DIR}/{corner}"
    cmd = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "-j", "2", "--out", run_dir]
    verdict, rows, signoff_lines, code = None, [], [], None
    try:
        opt = write_decks(ROOT / OUT_DIR)
    except (CheckError, OSError) as e:
        opt, verdict = "(unknown)", f"FAIL: the decks could not be written: {e}"
    cpu = 0.0
    if verdict is None:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        code = done.returncode
        signoff_lines = [ln for ln in (done.stdout + done.stderr).splitlines() if ln.strip()][-12:]
        try:
            bench = read_wrdata(str(ROOT / run_dir / "spec" / BENCHES[0] / corner / "levels.dat"))
            ref = read_wrdata(str(ROOT / run_dir / "spec" / BENCHES[1] / corner / "levels.dat"))
            rows, worst = compare(bench, ref)
            verdict = judge(rows, worst)
        except ValueError as e:
            verdict = f"FAIL: {e}"
    finished = datetime.datetime.now(datetime.timezone.utc)
    lines += [f"Commit {git_commit()}, corner {corner}, {started:%Y-%m-%d %H:%M} to {finished:%H:%M} UTC, "
              f"{cpu:.0f} s of CPU for both runs.", "",
              f"Command: `{' '.join(cmd)}`" + (f" (exit {code})" if code is not None else " (not run)"), "",
              f"The bench's control (benches/levels.sp): `{opt}`; the reference run: the same with "
              f"reltol={REF_RELTOL}. The deck: benches/levels.sp on tests/cases/{CASE}.codes "
              f"(codes {', '.join(map(str, CODES))}), {PERIODS} periods. Limit: {LIMIT_V * 1e6:.0f} uV at every "
              "level.", "", f"**{verdict}**", ""]
    if rows:
        lines += table(rows) + [""]
    lines += ["The last lines signoff printed:", "", "```", *(signoff_lines or ["(none)"]), "```", ""]
    Path(out).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if verdict.startswith("PASS") and code == 0 else 1


# ---------------------------------------------------------------- command line
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("decks")
    p.add_argument("outdir")
    sub.add_parser("samples")
    p = sub.add_parser("compare")
    p.add_argument("bench")
    p.add_argument("ref")
    p = sub.add_parser("record")
    p.add_argument("--corner", default="tt")
    p.add_argument("--out", default=str(ROOT / RECORD))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "decks":
            print(f"the bench's control: {write_decks(a.outdir)}")
            return 0
        if a.cmd == "samples":
            for p, v in samples(read_run("levels.dat"), "levels.dat").items():
                print(f"phi1_{p}_v = {v:.7f}")
            return 0
        if a.cmd == "compare":
            rows, worst = compare(read_wrdata(a.bench), read_wrdata(a.ref))
            for w, b, r, d in rows:
                print(f"{w}: {b:.6f} V against {r:.6f} V, {d * 1e6:+.1f} uV")
            verdict = judge(rows, worst)
            print(verdict)
            return 0 if verdict.startswith("PASS") else 1
        return record(a.corner, a.out)
    except (ValueError, OSError) as e:
        print(f"levels_accuracy: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
