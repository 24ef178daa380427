#!/usr/bin/env python3
"""tone_bench: the converts row's command bench (figure tone.amp_err_pct).

Run by signoff once per corner from the project root (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, ... set). The
-1 dBFS tone at fs/160 is one cycle of 160 periods, too long for one run inside CI's time, so it is split in four
parts that run at once, one ngspice process each, in SIGNOFF_DIR/a .. SIGNOFF_DIR/d:

  1. each part's code stream (benches/tone_post.py: part a codes 0..53, b 40..93, c 80..133, d 120..173 of
     tests/cases/tone_m1dbfs_17k_short.codes) as tone_codes.dsrc in its folder (py/dsrc.py's timing);
  2. benches/tone.sp with signoff's header and netlist, the kit's standard cells (the logic drivers) and its $ROOT
     includes written out, as tone.sp;
  3. the four runs; any ngspice error, a non-zero exit or a missing tone.dat fails the bench;
  4. benches/tone_post.py's figures from the four tone.dat files, printed as `name = value`.

Needs build/rv_dwa/rv_dwa.so and build/cases/tgrid.inc (make dwa stim). Known-answer tests: tests/test_tone.py.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "py"))
sys.path.insert(0, str(ROOT / "benches"))
import tone_post  # noqa: E402
from cmdbench import BenchError, deck_text, read_env, run_many, spiceinit, stdcells  # noqa: E402
from dsrc import CodeError, dsrc_text, read_codes  # noqa: E402
from wrdata import read_wrdata  # noqa: E402

CASE = ROOT / "tests" / "cases" / "tone_m1dbfs_17k_short.codes"
DECK = ROOT / "benches" / "tone.sp"
NEEDS = (ROOT / "build" / "rv_dwa" / "rv_dwa.so", ROOT / "build" / "cases" / "tgrid.inc")


def streams(codes):
    """Each part's codes: {folder: codes[first : first + tone_post.CODES]}."""
    out = {}
    for name, first in tone_post.PARTS:
        part = codes[first:first + tone_post.CODES]
        if len(part) != tone_post.CODES:
            raise BenchError(f"{CASE.name} has {len(codes)} codes; part {name} needs codes {first}.."
                             f"{first + tone_post.CODES - 1}")
        out[name] = part
    return out


def main():
    env = read_env()
    for f in NEEDS:
        if not f.is_file():
            raise BenchError(f"{f.relative_to(ROOT)} is missing (make dwa stim)")
    try:
        parts = streams(read_codes(str(CASE)))
    except CodeError as e:
        raise BenchError(str(e))
    init = spiceinit()
    lib = stdcells()
    jobs = []
    for name, code_list in parts.items():
        folder = Path(env["SIGNOFF_DIR"]) / name
        folder.mkdir(exist_ok=True)
        (folder / "tone.dat").unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(init)
        (folder / "tone_codes.dsrc").write_text(dsrc_text(code_list, origin=f"{CASE.name}, part {name}"))
        (folder / "tone.sp").write_text(deck_text(env, DECK, f"* tone, part {name} ({env['SIGNOFF_CORNER']})",
                                                  includes=[lib]))
        jobs.append((folder, "tone.sp", "tone.log"))
    run_many(jobs)
    runs = {}
    for name, _ in tone_post.PARTS:
        runs[name] = read_wrdata(str(Path(env["SIGNOFF_DIR"]) / name / "tone.dat"))
    print(tone_post.report(tone_post.figures(runs)))

if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as e:
        print(f"tone_bench: error: {e}", file=sys.stderr)
        sys.exit(1)
