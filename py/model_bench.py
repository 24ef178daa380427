#!/usr/bin/env python3
"""model_bench: the real-number model's block runs, its parameters, and the sndr row's figure (model.sndr_db).

Run by signoff once per corner and mismatch sample from the project root (SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_SEED set). Five short ngspice runs, one after
the other, each with signoff's header (the corner and the seed's mismatch) and netlist, in SIGNOFF_DIR/blocks:

  benches/model_caps.sp   AC: each drawn unit's capacitance to B (rv_caparray's extraction, the seed's draw), B's
                          total load, copies of CH and the op-amp's Cc at their schematic sizes, and rv_rcf's
                          resistance and loaded pole
  benches/model_opamp.sp  DC: the op-amp's input X against OUT over 0.65 .. 2.65 V with rv_bias (offset and
                          finite gain)
  benches/model_step.sp   transient: the op-amp with rv_bias in the transfer phase's feedback (CH and Cin) and load
                          (rv_rcf, 1 pF, the wire estimates), the units' charge for a 2 V plate step arriving at X
                          in 1 ns: OUT steps 1.33 V up, then down; slew rate from 20 % to 80 %, settling time
                          constant from the
                          fast exponential tail (20 mV to 0.3 mV from the end value)
  benches/model_ron.sp    transient: both rv_bsw (extracted) at OUT = 0.65, 1.65 and 2.65 V, 50 uA through each
  benches/model_swq.sp    transient: the core (rv_array with its drawn units, both rv_bsw, rv_ota with rv_bias,
                          rv_rcf) with every reference at VCMI, code 0, the phases from rv_clkgen (CLK and RST through the kit's buffers): OUT's
                          settled level at the end of phase 2 gives the switches' charge in a transfer (q_sw), and
                          its phase-1 level the part that S_X puts on X as it opens (q_x, which CH alone takes)

The parameters (py/model_run.py's keys) go to SIGNOFF_DIR/model_params.json; the model (model/rv_model.sv in
Icarus) then converts the modulator's -1 dBFS 990.53 Hz stream of 2^16 codes (tests/cases/tone_m1dbfs_1k.codes)
with its sampled noise seeded from the corner and seed, and rvmeas.sndr_db takes the SNDR of AOUT.

Prints `name = value`: sndr_db and the block figures. Any failed run, a missing value or a figure outside its
plausible range (a dead block) fails the bench (exit 1). Known-answer tests: tests/test_model_bench.py.
"""
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "py"))
from cmdbench import BenchError, deck_text, need, read_env, run_ngspice, spiceinit, stdcells, values  # noqa: E402
from stair import end_level  # noqa: E402
from wrdata import read_wrdata  # noqa: E402

UNITS = 14
VREFP, VREFN, VCMI = 2.65, 0.65, 1.1
FS = 2.8224e6
T = 1 / FS
CLOAD = 1e-12
DECKS = ("model_caps", "model_opamp", "model_step", "model_ron", "model_swq")
TONE = ROOT / "tests" / "cases" / "tone_m1dbfs_1k.codes"
TONE_CYCLES = 23
# the tone's test current and the times of the ron and swq runs (their decks)
I_TEST = 50e-6
TAIL_HI, TAIL_LO = 20e-3, 0.3e-3
RON_AT = 2 * T + 278e-9                        # mid-P2 of the second period with phases
SWQ_TRANSFERS = 3                              # transfers 1, 2, 3 of the core run (benches/model_swq.sp)


def _subckt(text, name):
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return m.group(0)


def _size(body, inst, what):
    m = re.search(rf"^{inst}\s.*\bcap_cmim\b.*$", body, re.M | re.I)
    if not m:
        raise BenchError(f"no cap_cmim {inst} in {what}")
    line = m.group(0)
    try:
        w = re.search(r"\bw=([0-9.]+)u\b", line).group(1)
        l_ = re.search(r"\bl=([0-9.]+)u\b", line).group(1)
    except AttributeError:
        raise BenchError(f"{what}: cannot read w and l (in um) of: {line}")
    return float(w), float(l_)


def _cap(text, name, what):
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)f\s*$", text, re.M | re.I)
    if not m:
        raise BenchError(f"no capacitor {name} in {what}")
    return float(m.group(1)) * 1e-15


def sizes(netlist_text, ramvox_text):
    """CH's and Cc's drawn sizes from the netlist, and the wire estimates of X, B and the buses."""
    arr = _subckt(netlist_text, "rv_array")
    ota = _subckt(netlist_text, "rv_ota")
    ch = _size(arr, "XCH", "rv_array")
    cc = _size(ota, "XCC", "rv_ota")
    return {"ch_w": ch[0], "ch_l": ch[1], "cc_w": cc[0], "cc_l": cc[1], "cwb": _cap(arr, "CWB", "rv_array"),
            "cwx": _cap(ramvox_text, "CWX", "spice/ramvox.sp"),
            "cwbus": _cap(ramvox_text, "CWBP", "spice/ramvox.sp")}


def step_figures(t, out, t_up=400e-9, t_down=800e-9, t_end=1200e-9):
    """Slew rate (20 % to 80 % of the step) and settling time constant (the tail between 10 mV and 50 uV from the
    step's end value, log-linear fit) of the up step at t_up and the down step at t_down."""
    t, out = np.asarray(t, float), np.asarray(out, float)
    res = {}
    for name, a, b in (("pos", t_up, t_down), ("neg", t_down, t_end)):
        if t[-1] < b * (1 - 1e-6):
            raise BenchError(f"the step run ends at {t[-1]:g} s, before {b:g} s")
        before = out[(t > a - 20e-9) & (t < a)]
        if len(before) < 2:
            raise BenchError(f"too few points before the {name} step")
        v0 = float(np.mean(before))
        v1 = float(np.interp(b - 1e-9, t, out))
        dv = v1 - v0
        if abs(dv) < 0.5:
            raise BenchError(f"OUT stepped {dv:.3f} V at {a:g} s, not about 1.33 V: the op-amp does not respond")
        m = (t >= a) & (t <= b)
        tt, vv = t[m], (out[m] - v0) / dv
        i20 = np.argmax(vv >= 0.2)
        i80 = np.argmax(vv >= 0.8)
        if not (vv[i20] >= 0.2 and vv[i80] >= 0.8 and i80 > i20):
            raise BenchError(f"the {name} step never reaches 80 %")
        t20 = np.interp(0.2, vv[i20 - 1:i20 + 1], tt[i20 - 1:i20 + 1])
        t80 = np.interp(0.8, vv[i80 - 1:i80 + 1], tt[i80 - 1:i80 + 1])
        res[f"sr_{name}"] = 0.6 * abs(dv) / (t80 - t20)
        err = np.abs(out[m] - v1)
        # the fast settling: from the last time the error was above 20 mV down to 0.3 mV; below that the filter's
        # slow tail (rv_rcf's current through the op-amp's finite loop gain, about 0.1 mV) takes over
        above = np.flatnonzero(err >= TAIL_HI)
        if len(above) == 0:
            raise BenchError(f"the {name} step never leaves the 20 mV band")
        start = above[-1] + 1
        below = np.flatnonzero(err[start:] <= TAIL_LO)
        if len(below) == 0:
            raise BenchError(f"the {name} step never settles to 0.3 mV")
        run = np.arange(start, start + below[0])
        if len(run) < 5:
            raise BenchError(f"the {name} step's fast tail has {len(run)} points between 20 and 0.3 mV")
        slope = np.polyfit(tt[run], np.log(err[run]), 1)[0]
        if not slope < 0:
            raise BenchError(f"the {name} step's tail does not decay")
        res[f"tau_{name}"] = -1 / slope
        res[f"step_{name}"] = dv
    return res


def ron_figures(d, at=RON_AT):
    """Ron of BS_P and BS_N at OUT = 0.65, 1.65, 2.65 V: (bus - OUT) / 50 uA at mid-P2."""
    out = {}
    for tag, level in (("a", 0.65), ("b", 1.65), ("c", 2.65)):
        vo = float(np.interp(at, d["time"], d[f"v(o{tag})"]))
        if abs(vo - level) > 1e-3:
            raise BenchError(f"OUT copy {tag} is {vo:.4f} V at {at:g} s, not {level} V")
        rp = (float(np.interp(at, d["time"], d[f"v(bp{tag})"])) - vo) / I_TEST
        rn = (float(np.interp(at, d["time"], d[f"v(bn{tag})"])) - vo) / I_TEST
        for r, sw in ((rp, "BS_P"), (rn, "BS_N")):
            if not 10 < r < 5e3:
                raise BenchError(f"{sw} at OUT = {level} V: Ron {r:.4g} Ohm (the switch is not on at mid-P2)")
        out[level] = max(rp, rn)
    return out


def swq_levels(t, out, p2e, vdd):
    """From the core run: OUT at the end of phase 2 (3 ns before P2E falls) and in the
    middle of phase 1 after transfers 1 .. 3. Returns (v2, v1, p): the settled phase-2 and phase-1 levels, each
    extrapolated by the DCT recursion (py/stair.py, as the levels bench does), and its pole p."""
    t, out, p2e = (np.asarray(a, float) for a in (t, out, p2e))
    hi = p2e > vdd / 2
    falls = t[1:][hi[:-1] & ~hi[1:]]
    falls = falls[falls > 1.5 * T]
    if len(falls) < SWQ_TRANSFERS:
        raise BenchError(f"P2E falls {len(falls)} times after the first transfer, not {SWQ_TRANSFERS}")
    p1 = [(k + 1.25) * T for k in range(1, SWQ_TRANSFERS + 1)]
    if t[-1] < p1[-1]:
        raise BenchError(f"the core's run ends at {t[-1]:g} s, before its last sample at {p1[-1]:g} s")
    y2 = np.interp(falls[:SWQ_TRANSFERS] - 3e-9, t, out)
    y1 = np.interp(p1, t, out)
    if np.ptp(out[t > 0.5 * T]) < 1e-4 or np.any(np.abs(y1 - VCMI) > 0.1):
        raise BenchError(f"OUT in the core run: {y1} V at the phase-1 samples, not near VCMI {VCMI} V")
    try:
        v2, p = end_level(*y2)
        v1 = end_level(*y1)[0]
    except ValueError as e:
        raise BenchError(f"the core run: {e}") from None
    if p is None:
        raise BenchError("the core run: OUT did not move in transfers 1 to 3, so the recursion's pole is not seen")
    return v2, v1, p


def params_from(caps, xdc, step, ron, q_sw, q_x, env, seed):
    cu = [caps[f"cu_f_{k}"] for k in range(UNITS)]
    cin = sum(cu)
    return {
        "corner": env["SIGNOFF_CORNER"], "seed": int(seed), "temp_c": env["temp"], "fs_hz": FS,
        "vrefp": VREFP, "vrefn": VREFN, "vcmi": VCMI,
        "cu_f": cu, "ch_f": caps["ch_f"], "cb_f": caps["cbt_f"] - cin + caps["cwb"], "q_sw_c": q_sw, "q_x_c": q_x,
        # the select edges' charge at the sampling instant (review R7) is not measured yet: signoff/pending R7
        "q_rise_c": 0.0, "q_fall_c": 0.0,
        "xdc_out_v": list(xdc[0]), "xdc_x_v": list(xdc[1]),
        # the phi2 loop's crossover from the step's tail: tau = 1 / (2 pi beta GBW) with beta folded in
        "gbw_hz": 1 / (2 * math.pi * max(step["tau_pos"], step["tau_neg"])), "beta": 1.0,
        "sr_pos_v_s": step["sr_pos"], "sr_neg_v_s": step["sr_neg"],
        "ron_out_v": sorted(ron), "ron_ohm": [ron[v] for v in sorted(ron)], "c_ron_f": cin,
        # P2 rise to P2E fall at tt (rv_clkgen, benches/clk.sp): the time the transfer has
        "t_settle_s": 359.6e-9 - 193.1e-9,
        "cc_f": caps["cc_f"],
        "rcf_r_ohm": caps["rcf_r_ohm"], "rcf_c_f": 1 / (2 * math.pi * caps["rcf_pole_hz"] * caps["rcf_r_ohm"]) - CLOAD,
        "cload_f": CLOAD, "noise": 1, "noise_seed": 1000 * int(seed) + sum(map(ord, env["SIGNOFF_CORNER"])),
    }


def block_runs(env, folder, seed, core=True):
    """The block runs in FOLDER; returns the model's parameters and the step figures. core=False leaves out the
    core run (benches/model_swq.sp) and sets q_sw and q_x to 0."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    sz = sizes(netlist, (ROOT / "spice" / "ramvox.sp").read_text())
    lib = stdcells()
    logs = {}
    for name in DECKS if core else DECKS[:-1]:
        inc = folder / f"{name}_sizes.inc"
        cin_guess = UNITS * 153e-15
        inc.write_text(f".param ch_w={sz['ch_w']}u ch_l={sz['ch_l']}u cc_w={sz['cc_w']}u cc_l={sz['cc_l']}u\n"
                       f".param cwx={sz['cwx']} cwb={sz['cwb']} cwbus={sz['cwbus']}\n"
                       f".param cin={logs.get('cin', cin_guess)} cin_w={logs.get('cin_w', 37.4)}u "
                       f"cin_l={logs.get('cin_w', 37.4)}u\n")
        for f in folder.glob(f"{name}*.dat"):
            f.unlink()
        (folder / f"{name}.sp").write_text(deck_text(env, ROOT / "benches" / f"{name}.sp",
                                                     f"* {name} ({env['SIGNOFF_CORNER']}, seed {seed})",
                                                     includes=[inc, lib] if name == "model_swq" else [inc]))
        text = run_ngspice(folder, f"{name}.sp", f"{name}.log")
        if name == "model_caps":
            caps = values(text, name)
            for k in [f"cu_f_{k}" for k in range(UNITS)] + ["ch_f", "cc_f", "cbt_f", "rcf_r_ohm", "rcf_pole_hz"]:
                need(caps, k, name)
            caps["cwb"] = sz["cwb"]
            cin = sum(caps[f"cu_f_{k}"] for k in range(UNITS))
            # one square cap_cmim of Cin at 1.5 fF/um2 for the step run's feedback
            logs["cin"], logs["cin_w"] = cin, round(math.sqrt(cin / 1.5e-15), 2)
    d = read_wrdata(str(folder / "model_xdc.dat"))
    xdc = (np.asarray(d["v(od)"]), np.asarray(d["v(xd)"]))
    if np.any(np.abs(xdc[1] - VCMI) > 0.05):
        raise BenchError(f"the op-amp's X lies {np.max(np.abs(xdc[1] - VCMI)) * 1e3:.1f} mV from VCMI: it does not "
                         "hold its input")
    d = read_wrdata(str(folder / "model_step.dat"))
    step = step_figures(d["time"], d["v(out)"])
    ron = ron_figures(read_wrdata(str(folder / "model_ron.dat")))
    q_sw = q_x = 0.0
    if core:
        d = read_wrdata(str(folder / "model_swq.dat"))
        v2, v1, _ = swq_levels(d["time"], d["v(out)"], d["v(p2e)"], env["vdd"])
        # every level at VCMI: phase 2 ends at VCMI - q_sw / SumC + (Xdc - VCMI), phase 1 lies -q_x / CH from it
        cin = logs["cin"]
        vos = float(np.interp(v2, *xdc)) - VCMI
        q_sw = -(v2 - VCMI - vos) * cin
        q_x = -(v1 - v2) * caps["ch_f"]
    p = params_from(caps, xdc, step, ron, q_sw, q_x, env, seed)
    if not 0.5e-12 < p["rcf_c_f"] < 50e-12:
        raise BenchError(f"rv_rcf's capacitance comes out {p['rcf_c_f']:g} F")
    return p, step


def figures(p, step):
    cu = np.asarray(p["cu_f"])
    x165 = float(np.interp(1.65, p["xdc_out_v"], p["xdc_x_v"]))
    gain = (p["xdc_out_v"][-1] - p["xdc_out_v"][0]) / (p["xdc_x_v"][0] - p["xdc_x_v"][-1])
    return {"cu_mean_ff": 1e15 * float(np.mean(cu)), "cu_dev_max_pct": 100 * float(np.max(np.abs(cu / np.mean(cu) - 1))),
            "ch_ff": 1e15 * p["ch_f"], "cb_ff": 1e15 * p["cb_f"], "q_sw_fc": 1e15 * p["q_sw_c"], "q_x_fc": 1e15 * p["q_x_c"],
            "vos_mv": 1e3 * (x165 - VCMI), "a0_avg_db": 20 * math.log10(abs(gain)) if gain else float("nan"),
            "sr_pos_v_us": step["sr_pos"] * 1e-6, "sr_neg_v_us": step["sr_neg"] * 1e-6,
            "tau_ns": 1e9 * max(step["tau_pos"], step["tau_neg"]), "ron_max_ohm": max(p["ron_ohm"]),
            "rc_pole_khz": 1e-3 / (2 * math.pi * p["rcf_r_ohm"] * (p["rcf_c_f"] + p["cload_f"]))}


def main():
    env = read_env()
    seed = os.environ.get("SIGNOFF_SEED", "").strip() or "0"
    if not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED {seed!r} is not a whole number")
    work = Path(env["SIGNOFF_DIR"])
    # a mismatch sample leaves out the core run: the switches' charge moves every level alike, which SNDR does
    # not see, and the core costs 45 s of CPU a run against 6 s for the other four
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    p, step = block_runs(env, work / "blocks", seed, core="_mismatch" not in header)
    (work / "model_params.json").write_text(json.dumps(p, indent=1) + "\n")
    import model_run                       # noqa: E402  (needs iverilog only from here on)
    import rvmeas                          # noqa: E402
    from dsrc import read_codes            # noqa: E402
    codes = read_codes(str(TONE))
    _, out, aout = model_run.run_model(p, codes, work / "model")
    n = len(codes)
    figs = figures(p, step)
    figs["sndr_db"] = rvmeas.sndr_db(aout, FS, TONE_CYCLES * FS / n)
    figs["out_pp_v"] = float(np.ptp(out[n // 4:]))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as e:
        print(f"model_bench: error: {e}", file=sys.stderr)
        sys.exit(1)
