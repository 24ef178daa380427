#!/usr/bin/env python3
"""levels_bench: the levels bench (figures levels.span_err_mv, err_mv, table_sndr_db and char_dev_uv), transistors
against the model.

Run by signoff once per corner from the project root (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, ... set):

  1. the stage: benches/levels.sp with signoff's header and netlist, the kit's standard cells (the logic drivers)
     and its $ROOT includes written out, in SIGNOFF_DIR/stage, one ngspice process beside the model's runs of
     step 2; its 15 settled levels (benches/levels_post.py: each code of tests/cases/levels_stair.codes held two
     periods, extrapolated by the DCT recursion), span_v and span_err_mv;
  2. the model at the same corner: its four block runs (py/model_bench.py) in SIGNOFF_DIR/blocks and the corner's
     characterisation run afresh (model_bench.char_runs: the core's switch charge and S_X's charge on X against
     OUT, the noise bench's .noise) in SIGNOFF_DIR/char, then model/rv_model.sv without its noise (the transistor
     run has none) on the same code stream after one period of code 0
     (so that code 0 too has a level before its first transfer), its levels taken the same way from OUT after
     each code's transfer (the model's OUT is its phase-1 value, where the stage's is sampled);
  3. err_mv: the largest |transistor level - model level| over the 15 codes, and err_code, the code where it is;
  4. table_sndr_db: the SNDR that the stage's own 15 levels allow, as a table driven by the -1 dBFS stream of 2^16
     codes (tests/cases/tone_m1dbfs_1k.codes, py/level_table.py through py/sndr.py), with bend_uv, their largest
     distance from their least-squares straight line (bend_min_uv, bend_max_uv its two ends); the same of the
     model's levels as model_table_sndr_db and model_bend_uv;
  5. char_dev_uv: the largest difference between the fresh characterisation and model/char/CORNER.json, which the
     sndr rows' model runs read (model_bench.char_dev_uv, in uV at OUT); a missing or malformed file leaves the
     figure out (its row then fails) and says why on stderr. The characterisation's own figures: q_sw_fc,
     q_x_vcmi_fc, q_x_min_fc, q_x_max_fc, vn_cont_uv.

Needs build/rv_dwa/rv_dwa.so, build/cases/tgrid.inc and build/cases/levels_stair.dsrc (make dwa stim cases).
Any failed run or missing value fails the bench (exit 1). Known-answer tests: tests/test_model_bench.py.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "py"))
sys.path.insert(0, str(ROOT / "benches"))
import level_table  # noqa: E402
import levels_post  # noqa: E402
import model_bench  # noqa: E402
from cmdbench import BenchError, deck_text, read_env, run_ngspice, spiceinit, stdcells  # noqa: E402
from dsrc import CodeError, read_codes  # noqa: E402
from wrdata import read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "levels.sp"
CASE = ROOT / "tests" / "cases" / "levels_stair.codes"
TONE = ROOT / "tests" / "cases" / "tone_m1dbfs_1k.codes"
NEEDS = (ROOT / "build" / "rv_dwa" / "rv_dwa.so", ROOT / "build" / "cases" / "tgrid.inc",
         ROOT / "build" / "cases" / "levels_stair.dsrc")


def model_levels(out):
    """levels_post.settled_levels of the model's OUT, whose line n + 1 follows code n of the stream (line 0 is the
    period of code 0 put before it)."""
    def sample(n):
        if not 0 <= n + 1 < len(out):
            raise ValueError(f"the model's run has no period {n + 1}")
        return float(out[n + 1])
    return levels_post.settled_levels(sample)


def compare(trans, model):
    """(err_mv, err_code): the largest |transistor - model| over the codes, in mV, and its code."""
    if sorted(trans) != sorted(model) or not trans:
        raise ValueError(f"codes differ: transistors {sorted(trans)}, model {sorted(model)}")
    code = max(trans, key=lambda k: abs(trans[k] - model[k]))
    return abs(trans[code] - model[code]) * 1e3, code


def table_figures(levels, tone, prefix=""):
    """`name = value` lines: the SNDR of the table of levels ({code: V}) driven by the tone's codes, and its bend."""
    lev = [levels[k] for k in range(level_table.N_CODES)]
    b = level_table.bend(lev) * 1e6
    return "\n".join([f"{prefix}table_sndr_db = {level_table.table_sndr(lev, tone):.4f}",
                      f"{prefix}bend_uv = {np.max(np.abs(b)):.3f}",
                      f"{prefix}bend_min_uv = {b.min():.3f}", f"{prefix}bend_max_uv = {b.max():.3f}"])


def main():
    env = read_env()
    for f in NEEDS:
        if not f.is_file():
            raise BenchError(f"{f.relative_to(ROOT)} is missing (make dwa stim cases)")
    work = Path(env["SIGNOFF_DIR"])
    stage = work / "stage"
    stage.mkdir(exist_ok=True)
    (stage / "levels.dat").unlink(missing_ok=True)
    (stage / ".spiceinit").write_text(spiceinit())
    (stage / "levels.sp").write_text(deck_text(env, DECK, f"* levels ({env['SIGNOFF_CORNER']})", includes=[stdcells()]))
    try:
        tone = np.array(read_codes(str(TONE)), dtype=np.int64)
        codes = read_codes(str(CASE))
    except CodeError as e:
        raise BenchError(str(e))
    # the stage's run and the model's runs side by side (two processes): they share no file
    with ThreadPoolExecutor(max_workers=1) as ex:
        staged = ex.submit(run_ngspice, stage, "levels.sp", "levels.log")
        b = model_bench.blocks(env, work / "blocks", "0")
        char = model_bench.char_runs(env, work / "char", b)
        staged.result()
    d = read_wrdata(str(stage / "levels.dat"))
    trans, pmax = levels_post.transistor_levels(d["time"], d["v(out)"])
    print(levels_post.report(trans, pmax))
    print(table_figures(trans, tone))

    p = model_bench.params_from(b, char, env, "0")
    for name, v in (("q_sw_fc", char["q_sw_c"]), ("q_x_vcmi_fc", char["q_x_vcmi_c"]), ("q_x_min_fc", min(char["qx_c"])),
                    ("q_x_max_fc", max(char["qx_c"]))):
        print(f"{name} = {v * 1e15:.4f}")
    print(f"vn_cont_uv = {char['vn_cont_uv']:.3f}")
    try:
        kept = model_bench.load_char(env["SIGNOFF_CORNER"])
        print(f"char_dev_uv = {model_bench.char_dev_uv(char, kept, b['cin'], b['caps']['ch_f']):.4f}")
    except BenchError as e:
        print(f"levels_bench: no char_dev_uv: {e}", file=sys.stderr)
    # the transistor run has no noise: the model's noise off
    p["noise"] = 0
    import model_run  # noqa: E402
    _, out, _ = model_run.run_model(p, [0] + list(codes), work / "model")
    model, _ = model_levels(out)
    for k, v in model.items():
        print(f"model_level_{k}_v = {v:.6f}")
    print(table_figures(model, tone, "model_"))
    err, code = compare(trans, model)
    print(f"err_mv = {err:.4f}")
    print(f"err_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as e:
        print(f"levels_bench: error: {e}", file=sys.stderr)
        sys.exit(1)
