#!/usr/bin/env python3
"""datasheet_plots: the datasheet's figures from a sign-off run, as small PNGs (600 x 400 px) in doc/.

    python3 py/datasheet_plots.py RUN_DIR --commit SHA --date DATE [--out-dir doc] [--settle-run DIR]
                                  [--workdir build/datasheet] [--jobs 2]

- model_spectrum.png: the real-number model's AOUT spectrum (4-term Blackman-Harris window, dBFS: a full-scale
  sine, (VREFP - VREFN)/2 peak, reads 0 dBFS) on tests/cases/tone_m1dbfs_1k.codes (-1 dBFS), with the model's
  parameters from RUN_DIR/spec/model/tt/model_params.json (the model bench writes it); the band edge 20 kHz
  marked, the SNDR (py/sndr.py) in the title.
- model_sndr_amplitude.png and model_sweep.md: SNDR against amplitude (py/model_run.py's sweep, -90 to 0 dBFS) on
  the same parameters, and DR = SNDR(-60 dBFS) + 60 dB; 0 dBFS overloads the modulator and is marked so.
- settle.png: OUT in the two held transfers after a full-scale code step (0 to 14, 14 to 0) and its distance from
  the held value, from the settle bench's settle.dat (RUN_DIR/spec/settle/tt/, or --settle-run DIR's), with the
  settling time of benches/settle_post.py's measure.
Each PNG carries tEXt chunks: Software (this script), Source (the run folder and files), Commit, Date, Caption;
py/datasheet.py reads them. matplotlib is imported only to draw (make datasheet needs it; CI does not).
Fails (exit 1, a message) on a missing run folder, parameter file or settle.dat, a bad parameter file, a model
run that fails, or a settle.dat without its two held transfers.
"""
import argparse
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import model_run as mr  # noqa: E402
import sndr as sndr_mod  # noqa: E402
from dsrc import read_codes  # noqa: E402
from rvmeas import settle_time  # noqa: E402
from wrdata import read_wrdata  # noqa: E402

TONE = ROOT / "tests" / "cases" / "tone_m1dbfs_1k.codes"
TONE_CYCLES = 23
BAND_EDGE = 20e3
SETTLE_TOL = 0.5e-3            # the settle row's band (V)
SIZE_IN, DPI = (6.0, 4.0), 100
MAX_BYTES = 60_000


class PlotError(ValueError):
    pass


def params_file(run_dir):
    p = Path(run_dir) / "spec" / "model" / "tt" / "model_params.json"
    if not p.is_file():
        raise PlotError(f"{p}: no such file (the model bench at tt writes it; run it in this folder)")
    return p


def spectrum_dbfs(x, full_scale):
    """(bin index, level in dBFS) of a record under the periodic 4-term Blackman-Harris window: each bin's
    amplitude 2 |X| / sum(w), so that a coherent sine of peak amplitude A reads 20 log10(A / full_scale) at its bin."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 64 or not np.all(np.isfinite(x)):
        raise PlotError("spectrum: need a finite 1-D record of at least 64 samples")
    if not full_scale > 0:
        raise PlotError(f"spectrum: full scale {full_scale!r} must be positive")
    w = sndr_mod.blackman_harris(len(x), 4)
    mag = 2 * np.abs(np.fft.rfft((x - x.mean()) * w)) / w.sum()
    return np.arange(len(mag)), 20 * np.log10(np.maximum(mag, 1e-20) / full_scale)


def _settle_post():
    spec = importlib.util.spec_from_file_location("settle_post", ROOT / "benches" / "settle_post.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def settle_file(run_dir, settle_run=None):
    base = Path(settle_run) if settle_run else Path(run_dir)
    p = base / "spec" / "settle" / "tt" / "settle.dat"
    if not p.is_file():
        raise PlotError(f"{p}: no such file (the settle bench's waveform at tt; give --settle-run DIR of a "
                        "`signoff sim signoff/ramvox.toml settle --corner tt --out DIR`)")
    return p


def settle_traces(path, vdd):
    """[(name, t_ns from P2E rising, OUT (V), OUT - held value (mV), settling time ns)] of the two held transfers."""
    sp = _settle_post()
    d = read_wrdata(str(path))
    for n in ("time", "v(out)", "v(xdut.p2e)"):
        if n not in d:
            raise PlotError(f"{path}: no vector {n}")
    t, out, p2e = d["time"], d["v(out)"], d["v(xdut.p2e)"]
    phases = sp.held_phases(t, p2e, vdd)
    if len(phases) != 2:
        raise PlotError(f"{path}: {len(phases)} held transfer phases, expected 2")
    res = []
    for name, (t0, t_end) in zip(("0 to 14", "14 to 0"), phases):
        keep = (t >= t0 - 20e-9) & (t <= t_end)
        tw, ow = t[keep], out[keep]
        v_ref = float(np.interp(t_end, t, out))
        m = t <= t_end
        ts = settle_time(np.append(t[m], t_end), np.append(out[m], v_ref), t0, v_ref, SETTLE_TOL) * 1e9
        res.append((name, (tw - t0) * 1e9, ow, (ow - v_ref) * 1e3, ts))
    return res


def corner_vdd(name):
    """VDD of a corner of the locked limits file (settle_post's P2E levels need it)."""
    import tomllib
    with open(ROOT / "signoff" / "ramvox.limits.toml", "rb") as fh:
        corners = {c["name"]: c for c in tomllib.load(fh).get("corner", [])}
    if name not in corners:
        raise PlotError(f"signoff/ramvox.limits.toml: no corner {name}")
    return float(corners[name]["vdd"])


def _save(fig, path, meta):
    fig.savefig(path, dpi=DPI, metadata=meta)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")


def _meta(args, source, caption):
    return {"Software": "py/datasheet_plots.py", "Source": source, "Commit": args.commit, "Date": args.date,
            "Caption": caption}


def main(argv=None):
    ap = argparse.ArgumentParser(description="the datasheet's plots from a sign-off run")
    ap.add_argument("run_dir")
    ap.add_argument("--commit", required=True)
    ap.add_argument("--date", required=True)
    ap.add_argument("--out-dir", default=str(ROOT / "doc"))
    ap.add_argument("--settle-run", help="a folder of a settle bench run at tt, when RUN_DIR holds none")
    ap.add_argument("--workdir", default=str(ROOT / "build" / "datasheet"))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        if not Path(a.run_dir).is_dir():
            raise PlotError(f"{a.run_dir}: no such run folder")
        try:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
        except ImportError:
            raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
        out = Path(a.out_dir)
        out.mkdir(parents=True, exist_ok=True)
        pfile = params_file(a.run_dir)
        p = mr.load_params(pfile)
        sfile = settle_file(a.run_dir, a.settle_run)
        run_words = f"run {a.run_dir}, commit {a.commit}, {a.date}"

        # spectrum
        codes = read_codes(str(TONE))
        _, _, aout = mr.run_model(p, codes, a.workdir)
        r = sndr_mod.sndr(aout, p["fs_hz"], TONE_CYCLES * p["fs_hz"] / len(codes))
        k, db = spectrum_dbfs(aout, (p["vrefp"] - p["vrefn"]) / 2)
        f = k * p["fs_hz"] / len(aout)
        fig, ax = plt.subplots(figsize=SIZE_IN)
        ax.semilogx(f[1:], db[1:], lw=0.5, color="tab:blue")
        ax.axvline(BAND_EDGE, color="tab:red", lw=1, ls="--", label="band edge 20 kHz")
        ax.set_xlim(10, p["fs_hz"] / 2)
        ax.set_ylim(-180, 10)
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("AOUT (dBFS)")
        ax.set_title(f"model AOUT, -1 dBFS {r.f_sig:.1f} Hz: SNDR {r.sndr_db:.2f} dB (py/sndr.py: bins 172 Hz-20 kHz)", fontsize=9)
        ax.legend(loc="lower left", fontsize=8)
        ax.grid(True, which="major", lw=0.3)
        fig.tight_layout()
        cap = (f"The real-number model's AOUT spectrum at -1 dBFS ({TONE.name}, 2^16 periods, Blackman-Harris), "
               f"parameters {pfile} ({run_words}); SNDR {r.sndr_db:.2f} dB.")
        _save(fig, out / "model_spectrum.png", _meta(a, f"{pfile} through py/model_run.py run_model", cap))
        plt.close(fig)

        # sweep
        rows, dr = mr.sweep(p, a.workdir, jobs=a.jobs)
        ok = [x for x in rows if x["overload_lsb"] <= 7.5]
        over = [x for x in rows if x["overload_lsb"] > 7.5]
        fig, ax = plt.subplots(figsize=SIZE_IN)
        ax.plot([x["dbfs"] for x in ok], [x["sndr_db"] for x in ok], "o-", ms=4)
        if over:
            ax.plot([x["dbfs"] for x in over], [max(x["sndr_db"], -10) for x in over], "x", color="tab:red",
                    label="modulator overloads")
            ax.legend(loc="upper left", fontsize=8)
        ax.set_xlabel("amplitude (dBFS)")
        ax.set_ylabel("SNDR (dB)")
        ax.set_ylim(-10, 110)
        ax.set_title(f"model SNDR against amplitude: DR = SNDR(-60 dBFS) + 60 = {dr:.2f} dB", fontsize=9)
        ax.grid(True, lw=0.3)
        fig.tight_layout()
        cap = f"The model's SNDR against amplitude (py/model_run.py sweep), parameters {pfile} ({run_words}); DR {dr:.2f} dB."
        _save(fig, out / "model_sndr_amplitude.png", _meta(a, f"{pfile} through py/model_run.py sweep", cap))
        plt.close(fig)
        lines = ["<!-- generated by py/datasheet_plots.py; do not edit (make datasheet) -->", "",
                 f"SNDR of the model's AOUT against amplitude (`py/model_run.py` sweep, the modulator's 990.53 Hz tone, "
                 f"2^16 periods; py/sndr.py's figure, over the bins from 172 Hz to 20 kHz less the tone's: the sndr rows "
                 f"add back the continuous noise's power in the bins it leaves out, doc/model.md), parameters `{pfile}` "
                 f"({run_words}):", "",
                 "| dBFS | " + " | ".join(f"{x['dbfs']:g}" for x in rows) + " |",
                 "|---" * (len(rows) + 1) + "|",
                 "| SNDR (dB) | " + " | ".join(f"{x['sndr_db']:.2f}" + (" (overload)" if x["overload_lsb"] > 7.5 else "")
                                             for x in rows) + " |", "",
                 f"DR = SNDR(-60 dBFS) + 60 = {dr:.2f} dB."]
        (out / "model_sweep.md").write_text("\n".join(lines) + "\n")

        # settling
        vdd = corner_vdd("tt")
        traces = settle_traces(sfile, vdd)
        fig, axes = plt.subplots(2, 2, figsize=SIZE_IN, sharex=True)
        for col, (name, t, v, err, ts) in enumerate(traces):
            axes[0][col].plot(t, v, lw=0.8)
            axes[0][col].set_title(f"code {name}: settles in {ts:.1f} ns", fontsize=9)
            axes[1][col].plot(t, err, lw=0.8)
            axes[1][col].axhspan(-SETTLE_TOL * 1e3, SETTLE_TOL * 1e3, color="tab:green", alpha=0.3)
            axes[1][col].axvline(ts, color="tab:red", lw=0.8, ls="--")
            axes[1][col].set_ylim(-5, 5)
            axes[1][col].set_xlim(-20, 400)
            axes[1][col].set_xlabel("time from P2E rising (ns)")
            for ax in axes[:, col]:
                ax.grid(True, lw=0.3)
        axes[0][0].set_ylabel("OUT (V)")
        axes[1][0].set_ylabel("OUT - held (mV)")
        fig.tight_layout()
        cap = (f"OUT in the held transfers after a full-scale code step, tt (settle bench, {sfile}; the band is "
               f"+-0.5 mV of the value held 2 us). " + (f"From the separate run {a.settle_run}, not from {a.run_dir}."
                                                        if a.settle_run else f"From the {run_words}."))
        _save(fig, out / "settle.png", _meta(a, f"{sfile} (benches/settle.sp)", cap))
        plt.close(fig)
    except (PlotError, mr.ParamError, mr.ModelError, ValueError, OSError) as e:
        print(f"datasheet_plots: error: {e}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: wrote model_spectrum.png, model_sndr_amplitude.png, model_sweep.md, settle.png in {a.out_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
