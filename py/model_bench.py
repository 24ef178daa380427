#!/usr/bin/env python3
"""model_bench: the real-number model's block runs, its parameters, and the sndr row's figure (model.sndr_db).

Run by signoff once per corner and mismatch sample from the project root (SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_SEED set). Four short ngspice runs, one after
the other, each with signoff's header (the corner and the seed's mismatch) and netlist, in SIGNOFF_DIR/blocks:

  benches/model_caps.sp   AC: each drawn unit's capacitance to B (rv_caparray's extraction, the seed's draw), B's
                          total load, copies of CH and the op-amp's Cc at their schematic sizes, and rv_rcf's
                          resistance and loaded pole
  benches/model_opamp.sp  DC: the op-amp's input X against OUT over 0.65 .. 2.65 V with rv_bias (offset and
                          finite gain)
  benches/model_step.sp   transient: the op-amp with rv_bias in the transfer phase's feedback (CH and Cin) and load
                          (rv_rcf, 1 pF, the wire estimates), the units' charge for a 2 V plate step arriving at X
                          in 1 ns: OUT steps 1.33 V up, then down; slew rate from 20 % to 80 %, settling time
                          constant from the fast exponential tail (20 mV to 0.3 mV from the end value)
  benches/model_ron.sp    transient: both rv_bsw (extracted) at OUT = 0.65, 1.65 and 2.65 V, 50 uA through each

The corner's characterisation, the parameters that the seed's mismatch does not move, comes from two more runs
(char_runs), each costing more than the four above together; model/char/CORNER.json holds them (make model-char,
py/model_char.py), and the levels bench runs them afresh at every corner and compares (row model_char):

  benches/model_swq.sp    transient: the core (rv_array with its drawn units, both rv_bsw, rv_ota with rv_bias,
                          rv_rcf) with its phases from rv_clkgen (CLK and RST through the kit's buffers), every
                          reference at VCMI for transfers 1 to 3, then VREFP 2.65 V and VREFN 0.65 V and the
                          thermometer codes SWQ_CODES, one a transfer: OUT's settled level at the end of phase 2 of
                          transfers 1 to 3 gives the charge a transfer adds to X's node (q_sw, less the q_x at that
                          OUT, which S_X left on X as the transfer before ended and CH carried); in each later transfer
                          the change of the charge on X as S_X opens, CH ((X - OUT) in phase 1 - (X - OUT) at the end
                          of phase 2) + CWX (X1 - X2), is S_X's charge on X at that OUT (the table qx_out_v, qx_c)
  py/noise_bench.py       the noise bench's own runs (.noise of the core held in each phase): the continuous noise
                          density at AOUT of the state with the larger in-band noise (cn_f_hz, cn_psd_v2_hz) and the
                          op-amp's all-frequency noise power across CH in phase 2 (v2_ch_opamp)

The parameters (py/model_run.py's keys) go to SIGNOFF_DIR/model_params.json; the model (model/rv_model.sv in
Icarus) then converts the modulator's -1 dBFS 990.53 Hz stream of 2^16 codes (tests/cases/tone_m1dbfs_1k.codes)
with its sampled and continuous noise seeded from the corner and seed; sndr_db is the SNDR of AOUT over the whole
band (band_sndr: py/sndr.py's figure, sndr_fft_db, with the continuous noise's power in the bins it leaves out,
cn_excl_uv, added back).

Prints `name = value`: sndr_db and the block figures. Any failed run, a missing value, a missing or malformed
characterisation file or a figure outside its plausible range (a dead block) fails the bench (exit 1).
Known-answer tests: tests/test_model_bench.py.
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
import sndr  # noqa: E402
from cmdbench import BenchError, deck_text, need, read_env, run_ngspice, spiceinit, stdcells, values  # noqa: E402
from rvmeas import integrate_noise  # noqa: E402
from stair import end_level  # noqa: E402
from wrdata import read_wrdata  # noqa: E402

UNITS = 14
VREFP, VREFN, VCMI = 2.65, 0.65, 1.1
FS = 2.8224e6
T = 1 / FS
CLOAD = 1e-12
DECKS = ("model_caps", "model_opamp", "model_step", "model_ron")
CHAR_DIR = ROOT / "model" / "char"
TONE = ROOT / "tests" / "cases" / "tone_m1dbfs_1k.codes"
TONE_CYCLES = 23
SNDR_TERMS = 4                                 # py/sndr.py's 4-term window: 4 bins left out at DC, +-4 at the tone
# the tone's test current and the times of the ron and swq runs (their decks)
I_TEST = 50e-6
TAIL_HI, TAIL_LO = 20e-3, 0.3e-3
RON_AT = 2 * T + 278e-9                        # mid-P2 of the second period with phases
SWQ_TRANSFERS = 3                              # transfers 1, 2, 3 of the core run at VCMI (benches/model_swq.sp)
# the core run's codes after them, one a transfer: OUT at the end of phase 2 of each (0.80, 0.70, 0.67, 0.94 .. 2.36,
# 2.56, 2.62 V by the recursion) is a point of the q_x table, in steps of at most 0.29 V
SWQ_CODES = (0, 0, 0, 3, 5, 7, 9, 11, 13, 14, 14)
CHAR_KEYS = ("q_sw_c", "qx_out_v", "qx_c", "v2_ch_opamp", "cn_f_hz", "cn_psd_v2_hz")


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
    t, out = np.asarray(t, float), np.asarray(out, float)
    falls = p2e_falls(t, p2e, vdd, SWQ_TRANSFERS)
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


def p2e_falls(t, p2e, vdd, count):
    """The times P2E falls after the first period and a half (transfer 1 on); at least `count` of them."""
    t, p2e = np.asarray(t, float), np.asarray(p2e, float)
    hi = p2e > vdd / 2
    falls = t[1:][hi[:-1] & ~hi[1:]]
    falls = falls[falls > 1.5 * T]
    if len(falls) < count:
        raise BenchError(f"P2E falls {len(falls)} times after the first transfer, not {count}")
    return falls


def qx_table(t, out, x, p2e, vdd, ch, cwx):
    """S_X's charge on X against OUT, from the core run's transfers after the first SWQ_TRANSFERS (one a code of
    SWQ_CODES): at the end of phase 2 (3 ns before P2E falls) OUT2 and X2, in the middle of phase 1 OUT1 and X1;
    q_x = CH ((X1 - OUT1) - (X2 - OUT2)) + CWX (X1 - X2), the charge X gained as S_X opened (X's node holds only
    CH, CWX and gates once S_X is open). Returns (OUT2 ascending, q_x) as lists."""
    t, out, x = (np.asarray(a, float) for a in (t, out, x))
    n = SWQ_TRANSFERS + len(SWQ_CODES)
    falls = p2e_falls(t, p2e, vdd, n)[SWQ_TRANSFERS:n]
    ks = np.arange(SWQ_TRANSFERS + 1, n + 1)
    t1 = (ks + 1.25) * T
    if t[-1] < t1[-1]:
        raise BenchError(f"the core's run ends at {t[-1]:g} s, before its last sample at {t1[-1]:g} s")
    o2, x2 = np.interp(falls - 3e-9, t, out), np.interp(falls - 3e-9, t, x)
    o1, x1 = np.interp(t1, t, out), np.interp(t1, t, x)
    if np.ptp(o2) < 1.5 or np.any(np.abs(x2 - VCMI) > 0.05) or np.any(np.abs(x1 - VCMI) > 0.05):
        raise BenchError(f"the core run's transfers: OUT {np.round(o2, 3)} V, X {np.round(x2, 4)} V: OUT does not "
                         "cover the swing, or X does not sit at VCMI")
    q = ch * ((x1 - o1) - (x2 - o2)) + cwx * (x1 - x2)
    order = np.argsort(o2)
    if np.any(np.diff(o2[order]) < 1e-3):
        raise BenchError(f"the core run's transfers end at OUT {np.round(o2, 4)} V: two within 1 mV")
    return [float(v) for v in o2[order]], [float(v) for v in q[order]]


def blocks(env, folder, seed):
    """The four block runs in FOLDER: the caps, the op-amp's DC table, the step's figures and Ron."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    sz = sizes(netlist, (ROOT / "spice" / "ramvox.sp").read_text())
    logs = {}
    for name in DECKS:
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
                                                     includes=[inc]))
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
    return {"caps": caps, "cin": logs["cin"], "xdc": xdc, "step": step, "ron": ron, "sizes": sz}


def swq_stim():
    """model_swq_stim.inc: the references (every one at VCMI, then 2.65 and 0.65 V from the phase 2 of the period
    before transfer SWQ_TRANSFERS + 1), the 14 data bits (a thermometer of each code of SWQ_CODES, set 1 ns after
    CLK rises in the period before its transfer) and the run's end (the last transfer's phase-1 sample)."""
    t_ref = (SWQ_TRANSFERS + 0.75) * T
    lines = [f"VRP vrefp 0 PWL(0 0 20n {VCMI} {t_ref:.6e} {VCMI} {t_ref + 5e-9:.6e} {VREFP})",
             f"VRN vrefn 0 PWL(0 0 20n {VCMI} {t_ref:.6e} {VCMI} {t_ref + 5e-9:.6e} {VREFN})"]
    for i in range(UNITS):
        pts, level = ["0 0"], 0.0
        for j, code in enumerate(SWQ_CODES):
            want = 1.0 if code > i else 0.0
            if want != level:
                at = (SWQ_TRANSFERS + j + 0.5) * T + 1e-9
                pts.append(f"{at:.6e} {{{level}*vddd}} {at + 1e-9:.6e} {{{want}*vddd}}")
                level = want
        lines.append(f"VDS{i} ds{i} 0 PWL({' '.join(pts)})")
    end = (SWQ_TRANSFERS + len(SWQ_CODES) + 1.3) * T
    lines.append(f".csparam tstop={end:.6e}")
    return "\n".join(lines) + "\n"


def char_runs(env, folder, b):
    """The corner's characterisation from the core run and the noise bench in FOLDER (b: the block runs'
    results, for Cin, CH, CWX and the op-amp's offset). Returns the CHAR_KEYS and the figures q_x_vcmi_c (the
    extrapolated q_x of transfers 1 to 3 at VCMI) and vn_cont_uv."""
    grid = ROOT / "build" / "cases" / "tgrid.inc"
    if not grid.is_file():
        raise BenchError(f"{grid.relative_to(ROOT)} is missing (make stim)")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    sz = b["sizes"]
    inc = folder / "model_swq_stim.inc"
    inc.write_text(swq_stim())
    for f in folder.glob("model_swq*.dat"):
        f.unlink()
    (folder / "model_swq.sp").write_text(deck_text(env, ROOT / "benches" / "model_swq.sp",
                                                   f"* model_swq ({env['SIGNOFF_CORNER']})",
                                                   includes=[inc, stdcells()]))
    run_ngspice(folder, "model_swq.sp", "model_swq.log")
    d = read_wrdata(str(folder / "model_swq.dat"))
    v2, v1, _ = swq_levels(d["time"], d["v(out)"], d["v(p2e)"], env["vdd"])
    ch = b["caps"]["ch_f"]
    # every level at VCMI: phase 2 ends at VCMI - (q_sw + q_x) / SumC + (Xdc - VCMI), phase 1 lies -q_x / CH from
    # it; q_sw is what a transfer adds to X's node besides the q_x that S_X left on X as the transfer before ended
    qo, qq = qx_table(d["time"], d["v(out)"], d["v(x)"], d["v(p2e)"], env["vdd"], ch, sz["cwx"])
    vos = float(np.interp(v2, *b["xdc"])) - VCMI
    q_sw = -(v2 - VCMI - vos) * b["cin"] - float(np.interp(v2, qo, qq))
    import noise_bench                     # noqa: E402
    nfold = folder / "noise"
    nfold.mkdir(exist_ok=True)
    _, spectra, r = noise_bench.measure(env, nfold)
    state = "phi1" if r["vn_cont_phi1"] >= r["vn_cont_phi2"] else "phi2"
    f, dens = spectra[state]
    return {"q_sw_c": q_sw, "qx_out_v": qo, "qx_c": qq, "v2_ch_opamp": r["v_ch_allfreq"] ** 2,
            "cn_f_hz": [float(v) for v in f], "cn_psd_v2_hz": [float(v) ** 2 for v in dens],
            "q_x_vcmi_c": -(v1 - v2) * ch, "vn_cont_uv": r["vn_cont"] * 1e6, "cn_state": state}


def check_char(c, where):
    """A characterisation dict: every CHAR_KEY there, tables of equal length, OUT increasing over the swing."""
    missing = [k for k in CHAR_KEYS if k not in c]
    if missing:
        raise BenchError(f"{where}: missing {', '.join(missing)}")
    for xk, yk in (("qx_out_v", "qx_c"), ("cn_f_hz", "cn_psd_v2_hz")):
        xs, ys = c[xk], c[yk]
        if not isinstance(xs, list) or not isinstance(ys, list) or len(xs) != len(ys) or len(xs) < 2:
            raise BenchError(f"{where}: {xk} and {yk} must be lists of equal length, 2 points or more")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in xs + ys):
            raise BenchError(f"{where}: {xk} or {yk} holds a value that is not a finite number")
        if any(bb <= aa for aa, bb in zip(xs, xs[1:])):
            raise BenchError(f"{where}: {xk} is not strictly increasing")
    if c["qx_out_v"][0] > 0.9 or c["qx_out_v"][-1] < 2.4:
        raise BenchError(f"{where}: the q_x table spans {c['qx_out_v'][0]:.3f} to {c['qx_out_v'][-1]:.3f} V, not the swing")
    for k in ("q_sw_c", "v2_ch_opamp"):
        if not isinstance(c[k], (int, float)) or not math.isfinite(c[k]):
            raise BenchError(f"{where}: {k} is not a finite number")
    return c


def load_char(corner):
    """model/char/CORNER.json, checked."""
    path = CHAR_DIR / f"{corner}.json"
    try:
        c = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path.relative_to(ROOT)} is missing (make model-char)") from None
    except json.JSONDecodeError as e:
        raise BenchError(f"{path.relative_to(ROOT)}: not valid JSON: {e}") from None
    if c.get("corner") != corner:
        raise BenchError(f"{path.relative_to(ROOT)} is of corner {c.get('corner')!r}, not {corner}")
    return check_char(c, str(path.relative_to(ROOT)))


def char_dev_uv(fresh, kept, cin, ch):
    """The largest difference, in uV at OUT, between two characterisations: q_sw / SumC, q_x / CH at the fresh
    table's points (the kept table interpolated), the in-band continuous noise, and the op-amp's sampled term
    (its all-frequency noise across CH, in uV)."""
    d = [abs(fresh["q_sw_c"] - kept["q_sw_c"]) / cin]
    qk = np.interp(fresh["qx_out_v"], kept["qx_out_v"], kept["qx_c"])
    d.append(float(np.max(np.abs(np.asarray(fresh["qx_c"]) - qk))) / ch)
    vn = [integrate_noise(np.asarray(c["cn_f_hz"]), np.sqrt(c["cn_psd_v2_hz"]), 20.0, 20e3) for c in (fresh, kept)]
    d.append(abs(vn[0] - vn[1]))
    d.append(abs(math.sqrt(fresh["v2_ch_opamp"]) - math.sqrt(kept["v2_ch_opamp"])))
    return 1e6 * max(d)


def params_from(b, char, env, seed):
    caps, step = b["caps"], b["step"]
    cu = [caps[f"cu_f_{k}"] for k in range(UNITS)]
    cin = sum(cu)
    return {
        "corner": env["SIGNOFF_CORNER"], "seed": int(seed), "temp_c": env["temp"], "fs_hz": FS,
        "vrefp": VREFP, "vrefn": VREFN, "vcmi": VCMI,
        "cu_f": cu, "ch_f": caps["ch_f"], "cb_f": caps["cbt_f"] - cin + caps["cwb"], "q_sw_c": char["q_sw_c"],
        # the select edges' charge at the sampling instant (review R7) is not measured yet: signoff/pending R7
        "q_rise_c": 0.0, "q_fall_c": 0.0,
        "xdc_out_v": list(b["xdc"][0]), "xdc_x_v": list(b["xdc"][1]),
        # the phi2 loop's crossover from the step's tail: tau = 1 / (2 pi beta GBW) with beta folded in
        "gbw_hz": 1 / (2 * math.pi * max(step["tau_pos"], step["tau_neg"])), "beta": 1.0,
        "sr_pos_v_s": step["sr_pos"], "sr_neg_v_s": step["sr_neg"],
        "ron_out_v": sorted(b["ron"]), "ron_ohm": [b["ron"][v] for v in sorted(b["ron"])],
        "qx_out_v": list(char["qx_out_v"]), "qx_c": list(char["qx_c"]), "c_ron_f": cin,
        # P2 rise to P2E fall at tt (rv_clkgen, benches/clk.sp): the time the transfer has
        "t_settle_s": 359.6e-9 - 193.1e-9,
        "v2_ch_opamp": char["v2_ch_opamp"],
        "rcf_r_ohm": caps["rcf_r_ohm"], "rcf_c_f": 1 / (2 * math.pi * caps["rcf_pole_hz"] * caps["rcf_r_ohm"]) - CLOAD,
        "cload_f": CLOAD, "noise": 1, "noise_seed": 1000 * int(seed) + sum(map(ord, env["SIGNOFF_CORNER"])),
        "cn_f_hz": list(char["cn_f_hz"]), "cn_psd_v2_hz": list(char["cn_psd_v2_hz"]),
    }


def block_runs(env, folder, seed, char=None):
    """The four block runs in FOLDER and the model's parameters with the corner's characterisation CHAR (a dict
    from char_runs; None: model/char/CORNER.json). Returns (params, step figures, block results)."""
    b = blocks(env, folder, seed)
    if char is None:
        char = load_char(env["SIGNOFF_CORNER"])
    p = params_from(b, char, env, seed)
    if not 0.5e-12 < p["rcf_c_f"] < 50e-12:
        raise BenchError(f"rv_rcf's capacitance comes out {p['rcf_c_f']:g} F")
    return p, b["step"], b


def band_sndr(aout, p, f_sig):
    """SNDR over the whole band, 20 Hz to 20 kHz, as the noise row counts it: py/sndr.py's figure leaves out the bins
    below bin 4 (the window's DC leakage; 172 Hz at 2^16 points) and the tone's +-4 bins, where the continuous noise's
    flicker is strongest; its power there, from its density (cn_f_hz, cn_psd_v2_hz), is added back to the noise.
    Returns (sndr_db, sndr_fft_db: py/sndr.py's own figure, excl_uv: the noise added back, rms)."""
    r = sndr.sndr(aout, FS, f_sig, terms=SNDR_TERMS)
    n = len(aout)
    df = FS / n
    ps = r.amp ** 2 / 2
    pn = ps / 10 ** (r.sndr_db / 10)
    pe = 0.0
    if p["noise"]:
        f, s = np.asarray(p["cn_f_hz"]), np.sqrt(np.asarray(p["cn_psd_v2_hz"]))
        for a, b in ((sndr.BAND[0], SNDR_TERMS * df), (r.f_sig - SNDR_TERMS * df, r.f_sig + SNDR_TERMS * df)):
            if b > a:
                pe += integrate_noise(f, s, a, b) ** 2
    return 10 * math.log10(ps / (pn + pe)), r.sndr_db, math.sqrt(pe) * 1e6


def figures(p, step):
    cu = np.asarray(p["cu_f"])
    x165 = float(np.interp(1.65, p["xdc_out_v"], p["xdc_x_v"]))
    gain = (p["xdc_out_v"][-1] - p["xdc_out_v"][0]) / (p["xdc_x_v"][0] - p["xdc_x_v"][-1])
    return {"cu_mean_ff": 1e15 * float(np.mean(cu)), "cu_dev_max_pct": 100 * float(np.max(np.abs(cu / np.mean(cu) - 1))),
            "ch_ff": 1e15 * p["ch_f"], "cb_ff": 1e15 * p["cb_f"], "q_sw_fc": 1e15 * p["q_sw_c"],
            "q_x_fc": 1e15 * float(np.interp(1.65, p["qx_out_v"], p["qx_c"])),
            "q_x_spread_fc": 1e15 * float(np.ptp(p["qx_c"])),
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
    p, step, _ = block_runs(env, work / "blocks", seed)
    (work / "model_params.json").write_text(json.dumps(p, indent=1) + "\n")
    import model_run                       # noqa: E402  (needs iverilog only from here on)
    from dsrc import read_codes            # noqa: E402
    codes = read_codes(str(TONE))
    _, out, aout = model_run.run_model(p, codes, work / "model")
    n = len(codes)
    figs = figures(p, step)
    figs["sndr_db"], figs["sndr_fft_db"], figs["cn_excl_uv"] = band_sndr(aout, p, TONE_CYCLES * FS / n)
    figs["out_pp_v"] = float(np.ptp(out[n // 4:]))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as e:
        print(f"model_bench: error: {e}", file=sys.stderr)
        sys.exit(1)
