#!/usr/bin/env python3
"""model_run: runs the real-number model of the Ramvox stage (model/rv_model.sv, model/tb_rv_model.sv with
rtl/rv_dwa.sv) in Icarus Verilog, and takes its settled levels and its SNDR.

    python3 py/model_run.py run PARAMS.json CODES OUT.txt [--workdir DIR]
    python3 py/model_run.py levels PARAMS.json [--workdir DIR] [--periods N]
    python3 py/model_run.py sndr PARAMS.json CODES [--workdir DIR] [--cycles 23]
    python3 py/model_run.py sweep PARAMS.json [--workdir DIR] [--csv build/model/sweep.csv] [--jobs 2]

Parameters come from a JSON file of fixed keys (PARAM_KEYS, SI units); keys starting with '_' are notes and
are ignored. A missing key, an unknown key, a non-numeric or non-finite value, or a list of the wrong length
or order is refused with a clear error (ParamError). The runner writes the values as a flat `name value`
text file (17 significant digits); the bench reads it with $fscanf and echoes every value into its output,
and the runner checks that each echo is the same double it sent. A failed compile or run, a missing or
truncated output, a period out of sequence or a non-finite number raises ModelError.
"""
import argparse
import csv
import hashlib
import json
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
import sndr as sndr_mod  # noqa: E402

SOURCES = [os.path.join(ROOT, "model", "rv_model.sv"), os.path.join(ROOT, "model", "tb_rv_model.sv"),
           os.path.join(ROOT, "rtl", "rv_dwa.sv")]
N_UNITS = 14
N_CODES = 15
MAX_TABLE = 64            # rv_model.NT
ROTATION = 14             # periods of one DWA rotation
SETTLE_TOL = 1e-7         # p^N below this before the averaging window
SWEEP_DBFS = (-90, -80, -70, -60, -50, -40, -30, -20, -10, -1, 0)

# key -> kind; the order is the bench's (model/tb_rv_model.sv, load_params)
PARAM_KEYS = {
    "corner": "str", "seed": "int",
    "temp_c": "real", "fs_hz": "pos", "vrefp": "real", "vrefn": "real", "vcmi": "real",
    "cu_f": "units", "ch_f": "pos", "cb_f": "nonneg", "q_sw_c": "real", "q_rise_c": "real", "q_fall_c": "real",
    "xdc_out_v": "table", "xdc_x_v": "table",
    "gbw_hz": "pos", "beta": "pos", "sr_pos_v_s": "pos", "sr_neg_v_s": "pos",
    "ron_out_v": "table", "ron_ohm": "table", "qx_out_v": "table", "qx_c": "table", "c_ron_f": "nonneg",
    "t_settle_s": "pos", "v2_ch_opamp": "nonneg", "rcf_r_ohm": "pos", "rcf_c_f": "nonneg", "cload_f": "nonneg",
    "noise": "flag", "noise_seed": "int",
    # the runner's own: the continuous noise at AOUT, one-sided density against frequency (not sent to the bench)
    "cn_f_hz": "runner", "cn_psd_v2_hz": "runner",
}


class ParamError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


def _is_num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _real(name, v):
    if not _is_num(v):
        raise ParamError(f"parameter {name}: not a number: {v!r}")
    v = float(v)
    if not math.isfinite(v):
        raise ParamError(f"parameter {name}: not finite: {v!r}")
    return v


def check_params(p, where="parameters"):
    """Validate a parameter dict; return a clean copy (floats, ints, lists of floats). Raises ParamError."""
    if not isinstance(p, dict):
        raise ParamError(f"{where}: expected a JSON object, got {type(p).__name__}")
    keys = {k for k in p if not (isinstance(k, str) and k.startswith("_"))}
    missing = [k for k in PARAM_KEYS if k not in keys]
    unknown = sorted(k for k in keys if k not in PARAM_KEYS)
    if missing:
        raise ParamError(f"{where}: missing key(s): {', '.join(missing)}")
    if unknown:
        raise ParamError(f"{where}: unknown key(s): {', '.join(unknown)}")
    out = {}
    for k, kind in PARAM_KEYS.items():
        v = p[k]
        if kind == "str":
            if not isinstance(v, str) or not v:
                raise ParamError(f"{where}: parameter {k}: expected a non-empty string, got {v!r}")
            out[k] = v
        elif kind == "int":
            if isinstance(v, bool) or not isinstance(v, int):
                raise ParamError(f"{where}: parameter {k}: expected an integer, got {v!r}")
            if not 0 <= v < 2 ** 63:
                raise ParamError(f"{where}: parameter {k}: {v} outside 0..2^63-1")
            out[k] = v
        elif kind == "flag":
            if isinstance(v, bool) or v not in (0, 1):
                raise ParamError(f"{where}: parameter {k}: expected 0 or 1, got {v!r}")
            out[k] = int(v)
        elif kind in ("units", "table", "runner"):
            if not isinstance(v, list):
                raise ParamError(f"{where}: parameter {k}: expected a list, got {v!r}")
            out[k] = [_real(f"{k}[{i}]", x) for i, x in enumerate(v)]
        else:
            x = _real(k, v)
            if kind == "pos" and not x > 0:
                raise ParamError(f"{where}: parameter {k}: must be > 0, got {x!r}")
            if kind == "nonneg" and not x >= 0:
                raise ParamError(f"{where}: parameter {k}: must be >= 0, got {x!r}")
            out[k] = x
    if len(out["cu_f"]) != N_UNITS or not all(c > 0 for c in out["cu_f"]):
        raise ParamError(f"{where}: parameter cu_f: expected {N_UNITS} capacitances > 0, got {p['cu_f']!r}")
    for xk, yk, lo in (("xdc_out_v", "xdc_x_v", 2), ("ron_out_v", "ron_ohm", 1), ("qx_out_v", "qx_c", 1),
                       ("cn_f_hz", "cn_psd_v2_hz", 2)):
        xs, ys = out[xk], out[yk]
        top = MAX_TABLE if PARAM_KEYS[xk] == "table" else 100000
        if not lo <= len(xs) <= top:
            raise ParamError(f"{where}: parameter {xk}: needs {lo}..{top} points, got {len(xs)}")
        if len(ys) != len(xs):
            raise ParamError(f"{where}: parameters {xk} and {yk}: lengths differ ({len(xs)} and {len(ys)})")
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise ParamError(f"{where}: parameter {xk}: must be strictly increasing")
    if any(r < 0 for r in out["ron_ohm"]):
        raise ParamError(f"{where}: parameter ron_ohm: resistances must be >= 0")
    if not out["cn_f_hz"][0] > 0 or any(s < 0 for s in out["cn_psd_v2_hz"]):
        raise ParamError(f"{where}: parameters cn_f_hz, cn_psd_v2_hz: frequencies must be > 0 and densities >= 0")
    if not out["vrefp"] > out["vrefn"]:
        raise ParamError(f"{where}: vrefp must be above vrefn")
    if not out["temp_c"] > -273.15:
        raise ParamError(f"{where}: temp_c below absolute zero")
    if not out["beta"] <= 1:
        raise ParamError(f"{where}: parameter beta: must be in (0, 1]")
    if not out["rcf_c_f"] + out["cload_f"] > 0:
        raise ParamError(f"{where}: rcf_c_f + cload_f must be > 0")
    return out


def _refuse_constant(c):
    raise ParamError(f"non-finite constant {c} in the parameter file")


def load_params(path):
    """Read and validate a parameter JSON file."""
    try:
        with open(path) as fh:
            raw = json.load(fh, parse_constant=_refuse_constant)
    except FileNotFoundError:
        raise ParamError(f"{path}: no such parameter file") from None
    except json.JSONDecodeError as e:
        raise ParamError(f"{path}: not valid JSON: {e}") from None
    return check_params(raw, where=str(path))


def as_params(params):
    """A parameter dict (checked) or a path to a JSON file (loaded and checked)."""
    if isinstance(params, (str, os.PathLike)):
        return load_params(params)
    return check_params(params)


def param_lines(p):
    """The flat file the bench reads: (name, text) in the bench's order."""
    lines = []

    def real(k, v):
        lines.append((k, f"{v:.17e}"))

    for k, kind in PARAM_KEYS.items():
        if kind in ("str", "runner") or k == "seed":
            continue
        if k == "xdc_out_v":
            lines.append(("n_xdc", str(len(p[k]))))
        if k == "ron_out_v":
            lines.append(("n_ron", str(len(p[k]))))
        if k == "qx_out_v":
            lines.append(("n_qx", str(len(p[k]))))
        if kind in ("units", "table"):
            for v in p[k]:
                real(k, v)
        elif kind in ("flag", "int"):
            lines.append((k, str(p[k])))
        else:
            real(k, p[k])
    return lines


def pole(p):
    """The DCT pole p = CH / (CH + SumC)."""
    return p["ch_f"] / (p["ch_f"] + sum(p["cu_f"]))


def settle_periods(p):
    """Periods after which p^N < SETTLE_TOL."""
    return max(1, math.ceil(math.log(SETTLE_TOL) / math.log(pole(p))))


def compile_model(workdir):
    """iverilog the model into workdir/rv_model.vvp, once per workdir (again when a source changes)."""
    os.makedirs(workdir, exist_ok=True)
    for s in SOURCES:
        if not os.path.isfile(s):
            raise ModelError(f"model source missing: {s}")
    h = hashlib.sha256()
    for s in SOURCES:
        with open(s, "rb") as fh:
            h.update(fh.read())
    digest = h.hexdigest()
    vvp = os.path.join(workdir, "rv_model.vvp")
    stamp = os.path.join(workdir, "rv_model.sha256")
    if os.path.isfile(vvp) and os.path.isfile(stamp) and open(stamp).read().strip() == digest:
        return vvp
    tmp = vvp + ".tmp"
    try:
        r = subprocess.run(["iverilog", "-g2012", "-o", tmp] + SOURCES, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog not found on PATH (Icarus Verilog is needed for the model)") from None
    if r.returncode != 0 or not os.path.isfile(tmp):
        raise ModelError(f"iverilog failed (exit {r.returncode}):\n{r.stderr.strip()}")
    os.replace(tmp, vvp)
    with open(stamp, "w") as fh:
        fh.write(digest + "\n")
    return vvp


def check_codes(codes):
    c = np.asarray(codes)
    if c.ndim != 1 or len(c) == 0:
        raise ValueError("codes: need a non-empty 1-D sequence")
    if c.dtype.kind not in "iu":
        if c.dtype.kind == "f" and np.all(np.isfinite(c)) and np.all(c == np.round(c)):
            c = c.astype(np.int64)
        else:
            raise ValueError("codes: must be integers")
    if np.any(c < 0) or np.any(c > 14):
        raise ValueError("codes: outside 0..14")
    return c.astype(np.int64)


def read_codes(path):
    """A code file (py/dsrc.py's reader: one code 0..14 a line, '#' and blank lines skipped) as an array."""
    import dsrc
    return np.array(dsrc.read_codes(path), dtype=np.int64)


def parse_output(path, codes, sent):
    """Read the bench's output; check the echoed parameters, the period count and sequence, finite numbers."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: the model wrote no output")
    echo = []
    rows = []
    done = None
    with open(path) as fh:
        for i, line in enumerate(fh, 1):
            s = line.split()
            if not s:
                raise ModelError(f"{path} line {i}: blank line")
            if s[0] == "#":
                if len(s) == 4 and s[1] == "param":
                    echo.append((s[2], s[3]))
                elif len(s) == 4 and s[1] == "done":
                    done = int(s[2])
                continue
            if len(s) != 4:
                raise ModelError(f"{path} line {i}: expected `n code OUT AOUT`, got {line.strip()!r}")
            rows.append(s)
    if len(echo) != len(sent):
        raise ModelError(f"{path}: the model echoed {len(echo)} parameters, {len(sent)} were sent")
    for (ne, ve), (ns, vs) in zip(echo, sent):
        if ne != ns or (float(ve) != float(vs)):
            raise ModelError(f"{path}: parameter {ns} sent {vs}, the model read {ne} {ve}")
    n = len(codes)
    if done is None or len(rows) != n or done != n:
        raise ModelError(f"{path}: truncated run: {len(rows)} periods written (end mark {done}), {n} codes given")
    try:
        arr = np.array([[float(x) for x in r] for r in rows])
    except ValueError as e:
        raise ModelError(f"{path}: unparsed number: {e}") from None
    if not np.all(np.isfinite(arr)):
        raise ModelError(f"{path}: NaN or inf in the output")
    if np.any(arr[:, 0] != np.arange(n)):
        raise ModelError(f"{path}: periods out of sequence")
    if np.any(arr[:, 1] != codes):
        raise ModelError(f"{path}: the codes the model ran differ from those given")
    return arr[:, 1].astype(np.int64), arr[:, 2], arr[:, 3]


def continuous_noise(p, n):
    """The continuous noise at AOUT for n periods: Gaussian, seeded from noise_seed, shaped so that its one-sided
    density is cn_psd_v2_hz at cn_f_hz (log-log between the points, nothing outside them); zeros with noise = 0.
    With X[k] the record's DFT, E|X[k]|^2 = n fs S(f_k) / 2 for 0 < k < n/2."""
    if not p["noise"]:
        return np.zeros(n)
    fs = p["fs_hz"]
    f = np.arange(n // 2 + 1) * fs / n
    fx, sx = np.log(p["cn_f_hz"]), np.asarray(p["cn_psd_v2_hz"])
    s = np.zeros_like(f)
    inside = (f >= p["cn_f_hz"][0]) & (f <= p["cn_f_hz"][-1])
    s[inside] = np.exp(np.interp(np.log(f[inside]), fx, np.log(np.maximum(sx, 1e-300))))
    rng = np.random.default_rng(p["noise_seed"] + 1)
    g = (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))) / math.sqrt(2)
    x = np.fft.irfft(g * np.sqrt(n * fs * s / 2), n)
    return x


def run_model(params, codes, workdir, keep=False):
    """Run the model on a code sequence. params: a dict or a JSON path. Returns (code, out, aout) arrays,
    one entry a period (the 4 reset periods before the first code are not written)."""
    p = as_params(params)
    codes = check_codes(codes)
    vvp = compile_model(workdir)
    run_dir = tempfile.mkdtemp(prefix="run_", dir=workdir)
    ppath = os.path.join(run_dir, "params.txt")
    cpath = os.path.join(run_dir, "codes.txt")
    opath = os.path.join(run_dir, "out.txt")
    npath = os.path.join(run_dir, "cnoise.txt")
    sent = param_lines(p)
    with open(ppath, "w") as fh:
        fh.write("".join(f"{k} {v}\n" for k, v in sent))
    with open(cpath, "w") as fh:
        fh.write("# py/model_run.py\n" + "\n".join(str(int(k)) for k in codes) + "\n")
    with open(npath, "w") as fh:
        fh.write("".join(f"{v:.9e}\n" for v in continuous_noise(p, len(codes))))
    try:
        r = subprocess.run(["vvp", "-n", vvp, f"+params={ppath}", f"+codes={cpath}", f"+cnoise={npath}",
                            f"+out={opath}"],
                           capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp not found on PATH (Icarus Verilog is needed for the model)") from None
    if r.returncode != 0:
        raise ModelError(f"vvp failed (exit {r.returncode}), run folder {run_dir}:\n{(r.stdout + r.stderr).strip()}")
    res = parse_output(opath, codes, sent)
    if not keep:
        for f in (ppath, cpath, npath, opath):
            os.remove(f)
        os.rmdir(run_dir)
    return res


def model_levels(params, workdir, periods=None):
    """The 15 settled levels: each static code k = 0..14 in turn (one run), `periods` periods each (default:
    settle_periods + 14); each level is the mean OUT over its last 14 periods (one DWA rotation)."""
    p = as_params(params)
    need = settle_periods(p) + ROTATION
    if periods is None:
        periods = need
    if periods < need:
        raise ValueError(f"model_levels: {periods} periods a code do not settle the pole p = {pole(p):.4f} "
                         f"(need {need}: p^N < {SETTLE_TOL:g} and one rotation)")
    codes = np.repeat(np.arange(N_CODES), periods)
    _, out, _ = run_model(p, codes, workdir)
    return out.reshape(N_CODES, periods)[:, -ROTATION:].mean(axis=1)


def ideal_levels(p):
    """Vlev(k) = VREFN + k/14 (VREFP - VREFN)."""
    p = as_params(p)
    return p["vrefn"] + np.arange(N_CODES) / 14.0 * (p["vrefp"] - p["vrefn"])


def tone_codes(dbfs, n=None, cycles=None):
    """The modulator's stream for a coherent tone at dbfs (py/modulator.py tone_words, modulate).
    Returns (codes, overload_lsb)."""
    import modulator
    n = modulator.TONE_N if n is None else n
    cycles = modulator.TONE_CYCLES if cycles is None else cycles
    codes, v = modulator.modulate(modulator.tone_words(n=n, dbfs=dbfs, cycles=cycles))
    return codes, modulator.overload_lsb(v)


def model_sndr(params, codes, workdir, cycles=23):
    """(sndr_db, amplitude in V) of AOUT for a coherent stream of `cycles` tone cycles in len(codes)."""
    p = as_params(params)
    _, _, aout = run_model(p, codes, workdir)
    f_sig = cycles * p["fs_hz"] / len(codes)
    r = sndr_mod.sndr(aout, p["fs_hz"], f_sig)
    return r.sndr_db, r.amp


def sweep(params, workdir, amps=SWEEP_DBFS, jobs=1):
    """SNDR against amplitude; returns (rows, dr_db), DR = SNDR(-60 dBFS) + 60 dB. jobs: vvp runs at once."""
    import modulator
    from concurrent.futures import ThreadPoolExecutor
    p = as_params(params)
    compile_model(workdir)
    streams = [(float(a),) + tone_codes(float(a)) for a in amps]

    def one(item):
        a, codes, ovl = item
        s, amp = model_sndr(p, codes, workdir, modulator.TONE_CYCLES)
        return {"dbfs": a, "sndr_db": s, "amp_v": amp, "overload_lsb": ovl}

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as ex:
        rows = list(ex.map(one, streams))
    at60 = [r for r in rows if r["dbfs"] == -60]
    dr = at60[0]["sndr_db"] + 60.0 if at60 else float("nan")
    return rows, dr


def main(argv=None):
    ap = argparse.ArgumentParser(description="real-number model of the Ramvox stage (Icarus Verilog)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    wd = os.path.join(ROOT, "build", "model")
    r = sub.add_parser("run", help="run a code file, write n code OUT AOUT")
    r.add_argument("params")
    r.add_argument("codes")
    r.add_argument("out")
    r.add_argument("--workdir", default=wd)
    lv = sub.add_parser("levels", help="print the 15 settled levels")
    lv.add_argument("params")
    lv.add_argument("--workdir", default=wd)
    lv.add_argument("--periods", type=int)
    sn = sub.add_parser("sndr", help="SNDR of AOUT for a coherent code stream")
    sn.add_argument("params")
    sn.add_argument("codes")
    sn.add_argument("--workdir", default=wd)
    sn.add_argument("--cycles", type=int, default=23)
    sw = sub.add_parser("sweep", help="SNDR against amplitude and the dynamic range")
    sw.add_argument("params")
    sw.add_argument("--workdir", default=wd)
    sw.add_argument("--csv", default=os.path.join(wd, "sweep.csv"))
    sw.add_argument("--jobs", type=int, default=2, help="vvp runs at once (default 2)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            code, out, aout = run_model(a.params, read_codes(a.codes), a.workdir)
            with open(a.out, "w") as fh:
                fh.write(f"# py/model_run.py run {a.params} {a.codes}: n code OUT AOUT\n")
                for i in range(len(code)):
                    fh.write(f"{i} {code[i]} {out[i]:.9e} {aout[i]:.9e}\n")
            print(f"periods = {len(code)}")
        elif a.cmd == "levels":
            p = load_params(a.params)
            lev = model_levels(p, a.workdir, a.periods)
            ideal = ideal_levels(p)
            print("code level_v err_mv")
            for k in range(N_CODES):
                print(f"{k} {lev[k]:.9f} {(lev[k] - ideal[k]) * 1e3:+.6f}")
        elif a.cmd == "sndr":
            s, amp = model_sndr(a.params, read_codes(a.codes), a.workdir, a.cycles)
            print(f"sndr_db = {s:.3f}")
            print(f"amp_v = {amp:.6f}")
        else:
            rows, dr = sweep(a.params, a.workdir, jobs=a.jobs)
            os.makedirs(os.path.dirname(os.path.abspath(a.csv)), exist_ok=True)
            with open(a.csv, "w", newline="") as fh:
                fh.write(f"# py/model_run.py sweep {a.params}: AOUT SNDR of the modulator's 990.53 Hz tone, "
                         f"2^16 periods; dr_db = SNDR(-60 dBFS) + 60 = {dr:.3f}\n")
                w = csv.DictWriter(fh, fieldnames=["dbfs", "sndr_db", "amp_v", "overload_lsb"])
                w.writeheader()
                for row in rows:
                    w.writerow({k: (f"{v:.4f}" if k != "amp_v" else f"{v:.6e}") for k, v in row.items()})
            print(f"{'dBFS':>6} {'SNDR dB':>9} {'amp V':>12} {'max |v| LSB':>12}")
            for row in rows:
                flag = "  overload" if row["overload_lsb"] > 7.5 else ""
                print(f"{row['dbfs']:6.0f} {row['sndr_db']:9.2f} {row['amp_v']:12.6e} {row['overload_lsb']:12.3f}{flag}")
            print(f"dr_db = {dr:.2f}")
            print(f"csv = {a.csv}")
    except (ParamError, ModelError, ValueError, OSError) as e:
        print(f"model_run: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
