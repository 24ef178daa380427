#!/usr/bin/env python3
"""noise_bench: the noise row's command bench (figure noise.vn_uv; doc/design.md, "Noise budget"; review F3, F11).

Run by signoff once per corner from the project root, with SIGNOFF_CORNER, SIGNOFF_TEMP, SIGNOFF_VDD,
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set:

  1. boost.sp: a clocked rv_bsw at OUT = 1.65 V (as benches/pm.sp); its gate's mid-phase boost, and the Ron of a
     DC copy with its gate held at that boost, which must agree with the clocked Ron within 5 %.
  2. noise.sp: one ramvox_core copy held in phi1 and one in phi2 (phases by DC sources, code 7; in phi2 both
     bootstrapped gates held at the boost), each with the noiseless DC path of review F3 (an inductor in series
     with 0.55 V from OUT to X: 1e15 H here, not pm.sp's 1 GH, see L_DC) and AOUT loaded by 1 pF. The operating
     point is checked first (X within 10 mV of 1.1 V, OUT within 10 mV of 1.65 V, every rv_ota device >= 50 mV
     above Vdsat), and the kit's capacitance at the corner of every capacitor the sampled terms use is read from
     the stage's own instances (@c...[capacitance]; checked against 1.5 fF/um2 + 40 aF/um within 15 %).
     Then .noise at AOUT in each state (10 Hz..40 kHz) and of v(X) - v(OUT) in phi2 (1 Hz..10 THz).
  3. Figures: the continuous noise integrated over 20 Hz..20 kHz in each state (the larger is vn_cont_uv); the
     three sampled terms (rvmeas.sampled_noise_terms) with Cin = the 14 units' cap_cmim in rv_caparray (the drawn
     array, which ramvox_core puts on rv_array's common plate B and unit plates A0..A13; extracted, as signoff gives
     it) plus its wiring from each unit's plate to B, C_B = the other capacitors of rv_array and rv_caparray on B
     plus the junction and overlap capacitance of rv_array's switches on B (the op-amp's input is on X, not on B,
     when S_CM opens), CH = rv_array's XCH, Cc = rv_ota's XCC, T = SIGNOFF_TEMP,
     OSR = fs / 40 kHz and v2 = v_ch_allfreq_uv^2; and vn_uv, the root-sum-square of vn_cont_uv and the three terms.
     v_ch_allfreq_uv is the op-amp's and its bias's share of the noise across CH (rv_ota and rv_bias devices),
     1 Hz..10 THz: the switches' share is the phi2 switch term, already counted from the capacitors (it is printed
     as v_ch_switch_allfreq_uv to compare with it), and the cap_cmim series resistors' share is a plateau to THz
     that depends only on where the sweep stops (v_ch_cap_esr_allfreq_uv). v_ch_total_10g_uv is the whole of
     v(X) - v(OUT) from 1 Hz to 10 GHz, for reference. A breakdown by block goes to stderr.

Checks that stop the bench (exit 1, a message on stderr, no figures): a missing file or variable, an unknown
corner or one whose vdd/temp differ from signoff/ramvox.limits.toml, a capacitor or unit missing from the netlist
(or not 14 units), rv_caparray not on rv_array's plates in spice/ramvox.sp, an ngspice error or missing value,
an operating point off, the held gate's Ron off the clocked one, a kit capacitance more than 15 % from nominal, the
RC filter's rppd not making 4kTR of noise at AOUT (within 10 %, at 100 Hz), NaN in a spectrum, or the op-amp's
noise across CH not rolled off (last decade > 1 % of it).

Known-answer tests: tests/test_noise_bench.py.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "py"))
from cmdbench import BenchError, need, read_env, run_ngspice, spiceinit, values  # noqa: E402,F401
from rvmeas import K_BOLTZMANN, integrate_noise, sampled_noise_terms  # noqa: E402

FS = 2.8224e6
OSR = FS / 40e3                 # review F11: 70.56
VCMI = 1.1
VO = 1.65                       # code-7 level: OUT in both held states
N_UNITS = 14                    # 15 levels
CAP_AREA = 1.5e-15              # F/um2, kit typical (cap_cmim)
CAP_PERIM = 40e-18              # F/um
CAP_TOL = 0.15                  # kit corners are +-10 %; more than 15 % off nominal means a parse or unit error
OP_TOL = 0.010                  # V
VDSAT_MARGIN = 0.05             # V
RON_TOL = 0.05
RPPD_TOL = 0.10
# The DC path's inductor: noiseless like pm.sp's 1 GH, but 1e15 H. With 1 GH the path resonates with CH (phi1) or
# CH + Cin (phi2) at 3 to 5 Hz, where the loop opens: the noise across CH from 1 Hz read 298 uV at tt, all of it that
# peak, and AOUT's density at 20 Hz rose 4 %. At 1e15 H the resonance is near 3 mHz; the operating point is the same.
L_DC = "1e15"
F_CH_TOP = 1e13                 # the noise across CH: 1 Hz to 10 THz (the op-amp's share has rolled off by then)
ROLL_OFF = 0.01                 # largest share of the all-frequency power allowed in the last decade


# ---------------------------------------------------------------- netlist parsing
_SUFFIX = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
           ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]


def spice_value(text):
    """A SPICE number with an optional scale suffix ('10u', '100f', '1.5e-15', '2meg'); BenchError otherwise."""
    s = text.strip().lower()
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", s)
    if not m:
        raise BenchError(f"cannot read the value {text!r} (only plain numbers with a scale suffix)")
    num, suf = float(m.group(1)), m.group(2)
    for key, scale in _SUFFIX:
        if suf.startswith(key):
            return num * scale
    if suf and not suf.isalpha():
        raise BenchError(f"cannot read the value {text!r}")
    return num                  # no suffix, or a unit name such as 'f' handled above; 'v', 'ohm' etc.


def parse_netlist(text):
    """Subcircuits of a SPICE netlist: {name: {"ports": [...], "inst": [(name, nodes, model, params)]}}.

    Lower-cased. '+' lines are joined; '*' lines and ';' comments dropped. For an X instance, model is its
    subcircuit; for a C, R or L element, model is None and params holds {"value": text}. Other elements
    (V, I, E, ...) are kept with model None and their tokens in nodes.
    """
    lines = []
    for raw in text.splitlines():
        ln = raw.split(";")[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+") and lines:
            lines[-1] += " " + ln.lstrip()[1:]
        else:
            lines.append(ln.strip())
    subckts, cur = {}, None
    for ln in lines:
        toks = re.sub(r"\s*=\s*", "=", ln.lower()).split()
        if toks[0] == ".subckt":
            if len(toks) < 2:
                raise BenchError(f"bad .subckt line: {ln!r}")
            cur = toks[1]
            subckts[cur] = {"ports": [t for t in toks[2:] if "=" not in t], "inst": []}
            continue
        if toks[0] == ".ends":
            cur = None
            continue
        if toks[0].startswith(".") or cur is None:
            continue
        name = toks[0]
        pos = [t for t in toks[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in toks[1:] if "=" in t)
        if name[0] == "x":
            if not pos:
                raise BenchError(f"instance without a subcircuit: {ln!r}")
            subckts[cur]["inst"].append((name, pos[:-1], pos[-1], params))
        elif name[0] in "crl" and len(pos) >= 3:
            subckts[cur]["inst"].append((name, pos[:2], None, dict(params, value=pos[2])))
        else:
            subckts[cur]["inst"].append((name, pos, None, params))
    return subckts


def cmim_nominal(w, l, m=1.0):
    """cap_cmim at the kit's typical values: 1.5 fF/um2 plus 40 aF/um of perimeter (w, l in metres)."""
    wu, lu = w * 1e6, l * 1e6
    return m * (CAP_AREA * wu * lu + CAP_PERIM * 2 * (wu + lu))


def _cmim(inst, where):
    name, nodes, model, params = inst
    if model != "cap_cmim":
        raise BenchError(f"{where}: {name} is not a cap_cmim (it is {model})")
    if "w" not in params or "l" not in params:
        raise BenchError(f"{where}: {name} has no w or l")
    if len(nodes) != 2:
        raise BenchError(f"{where}: {name} should have two terminals")
    return {"name": name, "nodes": nodes, "w": spice_value(params["w"]), "l": spice_value(params["l"]),
            "m": spice_value(params.get("m", "1"))}


def find_capacitors(subckts):
    """The capacitors the sampled terms use, from the parsed netlist (BenchError when one is missing).

    The units are rv_caparray's cap_cmim from its port B (the common plate) to one of its ports U0..U13, one
    each, in the ports' order. Returns {"units": [their instance names], "unit_caps": [their cap_cmim dicts, with
    "port"], "cin_wire": [(name, farads)] C elements of rv_caparray from B to a unit's port (the extracted wiring,
    in parallel with that unit), "ch": cap dict (rv_array's XCH), "cc": cap dict (rv_ota's XCC),
    "cb_fixed": [(name, farads)] the other C elements and cap_cmim on B in rv_array and rv_caparray,
    "cb_mos": [(name, model, terminal 'd' or 's')] MOS devices of rv_array with a drain or source on B,
    "ota_mos": [(name, model)] every MOS of rv_ota}. Nominal totals are added as cin_nom (the units' cap_cmim),
    cin_wire_f, ch_nom, cc_nom, cb_nom.
    """
    for need in ("rv_array", "rv_caparray", "rv_ota"):
        if need not in subckts:
            raise BenchError(f"the netlist has no subcircuit {need}")
    arr, capa, ota = subckts["rv_array"], subckts["rv_caparray"], subckts["rv_ota"]
    if "b" not in capa["ports"]:
        raise BenchError("rv_caparray has no port B (the common plate)")
    uports = [p for p in capa["ports"] if re.fullmatch(r"u\d+", p)]
    unit_of, cin_wire, cb_fixed = {}, [], []
    for name, nodes, model, params in capa["inst"]:
        on = set(nodes[:2])
        if "b" not in on:
            continue
        if model == "cap_cmim":
            c = _cmim((name, nodes, model, params), "rv_caparray")
            if len(on) == 2 and (on - {"b"}) <= set(uports):
                port = (on - {"b"}).pop()
                if port in unit_of:
                    raise BenchError(f"rv_caparray has two unit capacitors on {port}: {unit_of[port]['name']}, {name}")
                unit_of[port] = dict(c, port=port)
            else:
                cb_fixed.append((name, cmim_nominal(c["w"], c["l"], c["m"])))
        elif model is None and name[0] == "c":
            if len(on) == 2 and (on - {"b"}) <= set(uports):
                cin_wire.append((name, spice_value(params["value"])))
            elif len(on) == 2:
                cb_fixed.append((name, spice_value(params["value"])))
    if not unit_of:
        raise BenchError("rv_caparray has no cap_cmim from B to a unit's port (the unit capacitors Cu)")
    unit_caps = [unit_of[p] for p in uports if p in unit_of]
    byname = {i[0]: i for i in arr["inst"]}
    if "xch" not in byname:
        raise BenchError("rv_array has no XCH (the holding capacitor CH)")
    ch = _cmim(byname["xch"], "rv_array")
    otab = {i[0]: i for i in ota["inst"]}
    if "xcc" not in otab:
        raise BenchError("rv_ota has no XCC (the Miller capacitor Cc)")
    cc = _cmim(otab["xcc"], "rv_ota")
    cb_mos = []
    for name, nodes, model, params in arr["inst"]:
        if model is None and name[0] == "c" and "b" in nodes:
            cb_fixed.append((name, spice_value(params["value"])))
        elif model == "cap_cmim" and "b" in nodes:
            c = _cmim((name, nodes, model, params), "rv_array")
            cb_fixed.append((name, cmim_nominal(c["w"], c["l"], c["m"])))
        elif model is not None and re.search(r"(nmos|pmos)$", model) and len(nodes) == 4:
            if nodes[0] == "b":
                cb_mos.append((name, model, "d"))
            elif nodes[2] == "b":
                cb_mos.append((name, model, "s"))
    if not cb_fixed:
        raise BenchError("nothing but the units puts a capacitor on the common plate B (rv_array's wire load CWB "
                         "is missing)")
    ota_mos = [(i[0], i[2]) for i in ota["inst"] if i[2] and re.search(r"(nmos|pmos)$", i[2])]
    if not ota_mos:
        raise BenchError("rv_ota has no MOS devices")
    return {"units": [c["name"] for c in unit_caps], "unit_caps": unit_caps, "cin_wire": cin_wire, "ch": ch,
            "cc": cc, "cb_fixed": cb_fixed, "cb_mos": cb_mos, "ota_mos": ota_mos,
            "cin_nom": sum(cmim_nominal(c["w"], c["l"], c["m"]) for c in unit_caps),
            "cin_wire_f": sum(c for _, c in cin_wire), "ch_nom": cmim_nominal(ch["w"], ch["l"], ch["m"]),
            "cc_nom": cmim_nominal(cc["w"], cc["l"], cc["m"]), "cb_nom": sum(c for _, c in cb_fixed)}


def array_instance(top, cells):
    """The instance name of rv_caparray in ramvox_core (top: spice/ramvox.sp parsed; cells: the netlist's), after
    checking that its B is rv_array's common plate B and each unit's port one of rv_array's own ports."""
    if "ramvox_core" not in top:
        raise BenchError("spice/ramvox.sp has no subcircuit ramvox_core")
    core = top["ramvox_core"]["inst"]
    arrs, caps = [i for i in core if i[2] == "rv_array"], [i for i in core if i[2] == "rv_caparray"]
    if len(arrs) != 1 or len(caps) != 1:
        raise BenchError(f"ramvox_core holds {len(arrs)} rv_array and {len(caps)} rv_caparray (one each expected)")
    (aname, anodes, _, _), (cname, cnodes, _, _) = arrs[0], caps[0]
    aports, cports = cells["rv_array"]["ports"], cells["rv_caparray"]["ports"]
    if len(anodes) != len(aports) or len(cnodes) != len(cports):
        raise BenchError(f"ramvox_core's {aname} or {cname} has another number of nodes than its cell has ports")
    amap, cmap = dict(zip(aports, anodes)), dict(zip(cports, cnodes))
    if "b" not in amap or cmap.get("b") != amap["b"]:
        raise BenchError(f"ramvox_core's {cname} has its B on {cmap.get('b')}, not on rv_array's common plate B")
    plates = [cmap[p] for p in cports if re.fullmatch(r"u\d+", p)]
    bad = [n for n in plates if n not in anodes or n == amap["b"]]
    if bad or len(set(plates)) != len(plates):
        raise BenchError(f"ramvox_core's {cname} has unit plates that are not rv_array's own ports, or shared: "
                         f"{', '.join(bad) or 'a net twice'}")
    return cname


# ---------------------------------------------------------------- the combination
def combine(vn_cont_phi1, vn_cont_phi2, v_ch_allfreq, cin, cb, ch, cc, temp_c, osr=OSR):
    """All figures in volts: the larger continuous noise, the sampled terms and their root-sum-square."""
    cont = max(vn_cont_phi1, vn_cont_phi2)
    s = sampled_noise_terms(cin, cb, ch, cc, temp_c + 273.15, osr, v2_ch_allfreq=v_ch_allfreq ** 2)
    total = math.sqrt(cont ** 2 + s.phi1 ** 2 + s.phi2_switch ** 2 + s.phi2_opamp ** 2)
    return {"vn_cont_phi1": vn_cont_phi1, "vn_cont_phi2": vn_cont_phi2, "vn_cont": cont, "v_ch_allfreq": v_ch_allfreq,
            "vn_phi1_sampling": s.phi1, "vn_phi2_switch": s.phi2_switch, "vn_phi2_opamp": s.phi2_opamp,
            "vn_sampled": s.total, "vn": total}


def read_raw_ascii(path):
    """An ngspice ASCII raw file of real vectors: {name: numpy array}. Names may hold spaces (tab-separated)."""
    if not Path(path).is_file():
        raise BenchError(f"{path}: not written (the noise analysis failed)")
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ngspice ASCII raw file")
    if any(ln.startswith("Flags:") and "complex" in ln for ln in lines[:iv]):
        raise BenchError(f"{path}: complex data")
    names = []
    for ln in lines[iv + 1: iv + 1 + nvar]:
        parts = ln.split("\t")
        if len(parts) < 3:
            raise BenchError(f"{path}: bad variable line {ln!r}")
        names.append(parts[2])
    nums = []
    for ln in lines[ival + 1:]:
        parts = ln.split()
        if parts:
            nums.append(float(parts[-1]))
    if len(nums) != nvar * npts:
        raise BenchError(f"{path}: {len(nums)} values, expected {nvar} x {npts}")
    data = np.array(nums).reshape(npts, nvar)
    return {n: data[:, i] for i, n in enumerate(names)}


def device_totals(spectra):
    """Per-device output-noise densities of a noise plot: the onoise_<device> vectors that are not one of a
    device's own generators (onoise_<device>_<generator>)."""
    names = {n for n in spectra if n.startswith("onoise_") and n != "onoise_spectrum"}
    out = {}
    for n in names:
        if any(n[:i] in names for i, ch in enumerate(n) if ch == "_" and i > len("onoise_")):
            continue
        out[n[len("onoise_"):]] = spectra[n]
    return out


def block_of(device):
    """'n.x1.xota.xm1.nsg13_hv_pmos' -> 'xota'; 'r.x2.xcap.x1.r1' -> 'xcap'; others -> their top part."""
    parts = device.split(".")
    return parts[2] if len(parts) > 3 else ".".join(parts[1:])


# ---------------------------------------------------------------- decks
def boost_deck(env):
    return f"""* noise bench, step 1: the bootstrapped gate's mid-phase boost (as benches/pm.sp) and its DC copy's Ron
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.param T = {{1/{FS}}}
VDD VDD 0 {{vdd}}
VHI HI 0 {{vdd}}
VRP VREFP 0 2.65
* a clocked rv_bsw at OUT = {VO} V: enabled in the second half of each period, 50 uA through it, 1.2 pF load
VFIN FIN 0 {VO}
VFEN FEN 0 PULSE(0 {{vdd}} {{T/2+2n}} 0.3n 0.3n {{T/2-4.6n}} {{T}})
VFENB FENB 0 PULSE({{vdd}} 0 {{T/2+2n}} 0.3n 0.3n {{T/2-4.6n}} {{T}})
XFX VDD 0 FIN FOUT FEN FENB rv_bsw
CFX FOUT 0 1.2p
IFX 0 FOUT 50u
* the bus is at VREFP at each turn-on, as S_P leaves it in the stage: S_P of rv_array's size (W/L = 40), its
* gate low in the first half period (the phi1 of this probe)
VFPB FPB 0 PULSE({{vdd}} 0 2n 0.3n 0.3n {{T/2-4.6n}} {{T}})
XSFX FOUT FPB VREFP VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
* the DC copy, its gate held at the boost
VDIN DIN 0 {VO}
XDC VDD 0 DIN DOUT HI 0 rv_bsw
IDC 0 DOUT 50u
VGDC xdc.g DIN DC 0
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 1u
meas tran vgx find v(xfx.g) at=0.9658u
meas tran vfout find v(fout) at=0.9658u
let vbst = vgx - {VO}
let ront = (vfout - {VO})/50u
echo "VAL boost_v $&vbst"
echo "VAL ron_tran_ohm $&ront"
set vbst_s = $&vbst
alter vgdc dc = $vbst_s
op
let rondc = (v(dout) - v(din))/50u
echo "VAL ron_dc_ohm $&rondc"
quit 0
.endc
.end
"""


def core_line(copy, phases):
    """One ramvox_core copy at code 7 (units 0..6 on VREFP in phi1), A and B joined (OUT = B)."""
    return (f"X{copy} VDD VDDD 0 IB{copy} VCMI VREFP VREFN B{copy} B{copy} X{copy} BP{copy} BN{copy} {phases}\n"
            f"+ DH DH DH DH DH DH DH 0 0 0 0 0 0 0 AO{copy} ramvox_core\n")


def noise_deck(env, caps, boost):
    p1 = "HI 0 HI 0 0 HI 0 HI 0"          # P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH
    p2 = "0 HI 0 HI HI 0 HI 0 0"
    out = [f"""* noise bench, step 2: .noise of the stage's core held in phi1 (copy 1) and phi2 (copy 2)
* Review F3: a noiseless DC path ({L_DC} H in series with {VO - VCMI:.2f} V from OUT to X) sets X = VCMI and OUT = {VO} V;
* the bench references and the DC path are ideal (noiseless). In phi2 the bootstrapped gates are held {boost:.6g} V above
* their gate-following terminals (step 1). AOUT is loaded by 1 pF as in the other benches.
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT / 'spice' / 'ramvox.sp'}
VDD VDD 0 {{vdd}}
VDDD VDDD 0 {{vddd}}
VHI HI 0 {{vdd}}
VDH DH 0 {{vddd}}
VRP VREFP 0 2.65
VRN VREFN 0 0.65
VCM VCMI 0 DC {VCMI} AC 1
"""]
    for copy, ph in (("1", p1), ("2", p2)):
        out.append(f"* ---- copy {copy}: phi{copy} ----\nIB{copy} VDD IB{copy} 10u\n")
        out.append(core_line(copy, ph))
        out.append(f"L{copy} B{copy} M{copy} {L_DC}\nVO{copy} M{copy} X{copy} DC {VO - VCMI:.6g}\nCL{copy} AO{copy} 0 1p\n")
    out.append(f"""VGP2 x2.xbsp.g B2 DC {boost:.9g}
VGN2 x2.xbsn.g BN2 DC {boost:.9g}
* the DC copy of step 1 again, with the same held gate (its Ron is compared with the clocked one)
VDIN DIN 0 {VO}
XDC VDD 0 DIN DOUT HI 0 rv_bsw
IDC 0 DOUT 50u
VGDC xdc.g DIN DC {boost:.9g}
* a copy of the RC filter with 1 uA through it at {VO} V: its resistance, for the 4kTR check
VRT RT1 0 {VO}
XRT RT1 RT2 0 rv_rcf
IRT RT2 0 1u
.control
set num_threads=1
set filetype=ascii
op
""")
    lines = []
    for c in ("1", "2"):
        lines += [f"let v_x{c} = v(x{c})", f'echo "VAL vx{c} $&v_x{c}"', f"let v_b{c} = v(b{c})", f'echo "VAL vout{c} $&v_b{c}"']
    lines += ["let rondc = (v(dout) - v(din))/50u", 'echo "VAL ron_dc_ohm $&rondc"',
              "let rtest = (v(rt1) - v(rt2))/1u", 'echo "VAL r_rcf_ohm $&rtest"']
    k = 0

    def cap(key, path):
        nonlocal k
        k += 1
        lines.append(f"let q{k} = @c.{path}.c1[capacitance]")
        lines.append(f'echo "VAL {key} $&q{k}"')

    for c in ("1", "2"):
        for cu in caps["unit_caps"]:
            cap(f"cu_{c}_{cu['name']}", f"x{c}.{caps['xcap']}.{cu['name']}")
        cap(f"ch_{c}", f"x{c}.xarr.{caps['ch']['name']}")
        cap(f"cc_{c}", f"x{c}.xota.{caps['cc']['name']}")
    for name, model, term in caps["cb_mos"]:
        dev = f"@n.x1.xarr.{name}.n{model}"
        k += 1
        lines.append(f"let q{k} = {dev}[cj{term}] + {dev}[cg{term}ol]")
        lines.append(f'echo "VAL cbmos_{name} $&q{k}"')
    for c in ("1", "2"):
        for name, model in caps["ota_mos"]:
            dev = f"@n.x{c}.xota.{name}.n{model}"
            k += 1
            lines.append(f"let q{k} = abs({dev}[vds]) - abs({dev}[vdss])")
            lines.append(f'echo "VAL vdsm_{c}_{name} $&q{k}"')
    out.append("\n".join(lines) + "\n")
    out.append(f"""* continuous noise at AOUT, each state (integrated 20 Hz..20 kHz by the script)
noise v(ao1) vcm dec 50 10 40k 1
setplot noise1
write noise_phi1.raw
noise v(ao2) vcm dec 50 10 40k 1
setplot noise3
write noise_phi2.raw
* the noise across CH in phi2, beyond every pole
noise v(x2,b2) vcm dec 20 1 {F_CH_TOP:g} 1
setplot noise5
write noise_ch.raw
echo "VAL done 1"
quit 0
.endc
.end
""")
    return "".join(out)


# ---------------------------------------------------------------- the bench
def kit_caps(vals, caps, copy):
    cin = 0.0
    for cu in caps["unit_caps"]:
        cin += cu["m"] * need(vals, f"cu_{copy}_{cu['name']}", "noise.sp")
    ch = caps["ch"]["m"] * need(vals, f"ch_{copy}", "noise.sp")
    cc = caps["cc"]["m"] * need(vals, f"cc_{copy}", "noise.sp")
    return cin, ch, cc


def check_near(name, got, nominal, tol):
    if not abs(got / nominal - 1) <= tol:
        raise BenchError(f"{name}: the kit gives {got:.4g} F against {nominal:.4g} F nominal (more than "
                         f"{tol * 100:.0f} % apart: a parse or unit error)")


def measure(env, folder):
    """Steps 1 to 3 in FOLDER: returns the figures (in their printed units, in order) and the two states' spectra at
    AOUT ({'phi1': (f, onoise), 'phi2': ...}) and the op-amp's all-frequency noise across CH (V rms)."""
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    cells = parse_netlist(netlist)
    caps = find_capacitors(cells)
    if len(caps["units"]) != N_UNITS:
        raise BenchError(f"rv_caparray has {len(caps['units'])} units, the architecture {N_UNITS}")
    caps["xcap"] = array_instance(parse_netlist((ROOT / "spice" / "ramvox.sp").read_text()), cells)
    (folder / ".spiceinit").write_text(spiceinit())

    # step 1: the boost
    (folder / "boost.sp").write_text(boost_deck(env))
    bv = values(run_ngspice(folder, "boost.sp", "boost.log"), "boost.sp")
    boost = need(bv, "boost_v", "boost.sp")
    ron_tran = need(bv, "ron_tran_ohm", "boost.sp")
    if not 0.5 < boost < env["vdd"]:
        raise BenchError(f"boost.sp: the boost {boost:.3f} V is implausible")

    # step 2: operating point, capacitors and noise
    for f in ("noise_phi1.raw", "noise_phi2.raw", "noise_ch.raw"):
        (folder / f).unlink(missing_ok=True)
    (folder / "noise.sp").write_text(noise_deck(env, caps, boost))
    nv = values(run_ngspice(folder, "noise.sp", "noise.log"), "noise.sp")
    need(nv, "done", "noise.sp")
    bad = []
    for c in ("1", "2"):
        vx, vo = need(nv, f"vx{c}", "noise.sp"), need(nv, f"vout{c}", "noise.sp")
        if abs(vx - VCMI) > OP_TOL or abs(vo - VO) > OP_TOL:
            bad.append(f"phi{c} copy off its operating point: X {vx:.4f} V (want {VCMI}), OUT {vo:.4f} V (want {VO})")
        worst = min(((need(nv, f"vdsm_{c}_{n}", "noise.sp"), n) for n, _ in caps["ota_mos"]))
        if worst[0] < VDSAT_MARGIN:
            bad.append(f"phi{c} copy: rv_ota's {worst[1]} is {worst[0] * 1e3:.0f} mV above Vdsat (< 50 mV)")
    ron_dc = need(nv, "ron_dc_ohm", "noise.sp")
    if not abs(ron_dc / ron_tran - 1) <= RON_TOL:
        bad.append(f"the held gate gives Ron {ron_dc:.1f} Ohm against {ron_tran:.1f} Ohm clocked (> 5 %)")
    if bad:
        raise BenchError("operating point check failed; no figures: " + "; ".join(bad))

    cin, ch, cc = kit_caps(nv, caps, "1")
    if kit_caps(nv, caps, "2") != (cin, ch, cc):
        raise BenchError("the two copies' capacitors differ")
    check_near("Cin", cin, caps["cin_nom"], CAP_TOL)
    # the extracted wiring from each unit's plate to B is a part of that unit (a C element: no corner factor)
    cin += caps["cin_wire_f"]
    check_near("CH", ch, caps["ch_nom"], CAP_TOL)
    check_near("Cc", cc, caps["cc_nom"], CAP_TOL)
    # C_B: rv_array's and rv_caparray's other capacitors on B (the wire load and the extracted wiring to VSS; the
    # cap_cmim factor of the corner applied to none of them: a C element is what it says) plus the junction and
    # overlap capacitance of the switches on B
    cb_mos = sum(need(nv, f"cbmos_{n}", "noise.sp") for n, _, _ in caps["cb_mos"])
    cb = caps["cb_nom"] + cb_mos

    # the continuous noise
    temp_k = env["temp"] + 273.15
    kt = K_BOLTZMANN * temp_k
    spec = {}
    for key, raw in (("phi1", "noise_phi1.raw"), ("phi2", "noise_phi2.raw"), ("ch", "noise_ch.raw")):
        d = read_raw_ascii(folder / raw)
        if "frequency" not in d or "onoise_spectrum" not in d:
            raise BenchError(f"{raw}: no frequency or onoise_spectrum")
        for n, v in d.items():
            if not np.all(np.isfinite(v)):
                raise BenchError(f"{raw}: {n} holds NaN or inf (a device with negative noise power?)")
        spec[key] = d
    vn = {k: integrate_noise(spec[k]["frequency"], spec[k]["onoise_spectrum"], 20.0, 20e3) for k in ("phi1", "phi2")}

    # the RC filter's rppd makes 4kTR: its contribution at AOUT well below the filter's pole (at 100 Hz)
    rname = next((i[0] for i in parse_netlist(netlist).get("rv_rcf", {}).get("inst", []) if i[2] == "rppd"), None)
    if rname is None:
        raise BenchError("rv_rcf has no rppd instance")
    r_rcf = need(nv, "r_rcf_ohm", "noise.sp")
    rppd_ratio = {}
    for c in ("1", "2"):
        d = spec[f"phi{c}"]
        key = f"onoise_n.x{c}.xrcf.{rname}.nr1"
        if key not in d:
            raise BenchError(f"noise_phi{c}.raw: no contribution of the RC filter's resistor ({key})")
        s = np.interp(100.0, d["frequency"], d[key] ** 2)
        rppd_ratio[c] = s / (4 * kt * r_rcf)
        if not abs(rppd_ratio[c] - 1) <= RPPD_TOL:
            raise BenchError(f"the RC filter's rppd makes {rppd_ratio[c]:.3f} x 4kTR at AOUT (phi{c}): its noise "
                             "model is off")

    # the noise across CH in phi2, all frequencies, split by source. The phi2 op-amp term freezes the op-amp's
    # (and its bias's) share; the switches' share is the phi2 switch term's, computed from the capacitors, so it is
    # not added again; the cap_cmim series resistors (55 mOhm) make a plateau out to THz that no switch freezes.
    d = spec["ch"]
    f = d["frequency"]
    ftop = f[-1] * (1 - 1e-9)
    dev = device_totals(d)
    shares = {"opamp": 0.0, "switch": 0.0, "cap_esr": 0.0}
    for n, v in dev.items():
        if n.split(".")[1:2] != ["x2"]:
            continue                        # other copies: nothing reaches v(x2, b2)
        if n.startswith("r.") and n.endswith(".r1"):
            shares["cap_esr"] = shares["cap_esr"] + v ** 2
        elif block_of(n) in ("xota", "xbias"):
            shares["opamp"] = shares["opamp"] + v ** 2
        elif block_of(n) in ("xarr", "xbsp", "xbsn"):
            shares["switch"] = shares["switch"] + v ** 2
    if np.isscalar(shares["opamp"]):
        raise BenchError("noise_ch.raw: no contribution from rv_ota or rv_bias")
    share_v = {k: (integrate_noise(f, np.sqrt(p), f[0], ftop) if not np.isscalar(p) else 0.0)
               for k, p in shares.items()}
    v_ch = share_v["opamp"]
    tail = integrate_noise(f, np.sqrt(shares["opamp"]), ftop / 10, ftop)
    if not tail ** 2 <= ROLL_OFF * v_ch ** 2:
        raise BenchError(f"the op-amp's noise across CH has not rolled off by {ftop:.3g} Hz: the last decade holds "
                         f"{(tail / v_ch) ** 2 * 100:.1f} % of its power")
    v_ch_total_10g = integrate_noise(f, d["onoise_spectrum"], f[0], 1e10)

    r = combine(vn["phi1"], vn["phi2"], v_ch, cin, cb, ch, cc, env["temp"])

    # a breakdown by block, for the log (not figures)
    for key in ("phi1", "phi2", "ch"):
        d = spec[key]
        f1, f2 = (20.0, 20e3) if key != "ch" else (d["frequency"][0], d["frequency"][-1])
        blocks = {}
        for n, v in device_totals(d).items():
            blocks[block_of(n)] = blocks.get(block_of(n), 0) + v ** 2
        parts = sorted(((integrate_noise(d["frequency"], np.sqrt(p), f1, f2), b) for b, p in blocks.items()), reverse=True)
        print(f"noise_bench: {key} by block (uV rms, {f1:g}..{f2:g} Hz): "
              + ", ".join(f"{b} {v * 1e6:.2f}" for v, b in parts if v > 0), file=sys.stderr)

    figs = [("boost_v", f"{boost:.4f}"), ("ron_tran_ohm", f"{ron_tran:.2f}"), ("ron_dc_ohm", f"{ron_dc:.2f}")]
    for c in ("1", "2"):
        figs += [(f"op_x{c}_v", f"{nv['vx' + c]:.5f}"), (f"op_out{c}_v", f"{nv['vout' + c]:.5f}")]
    figs += [("cin_pf", f"{cin * 1e12:.5f}"), ("cin_wire_ff", f"{caps['cin_wire_f'] * 1e15:.3f}"),
             ("ch_pf", f"{ch * 1e12:.5f}"), ("cc_pf", f"{cc * 1e12:.5f}"), ("cb_ff", f"{cb * 1e15:.3f}"),
             ("r_rcf_kohm", f"{r_rcf * 1e-3:.4f}"), ("rppd_noise_ratio", f"{min(rppd_ratio.values()):.4f}"),
             ("v_ch_total_10g_uv", f"{v_ch_total_10g * 1e6:.3f}"),
             ("v_ch_switch_allfreq_uv", f"{share_v['switch'] * 1e6:.3f}"),
             ("v_ch_cap_esr_allfreq_uv", f"{share_v['cap_esr'] * 1e6:.3f}")]
    for k in ("vn_cont_phi1", "vn_cont_phi2", "vn_cont", "v_ch_allfreq", "vn_phi1_sampling", "vn_phi2_switch",
              "vn_phi2_opamp", "vn"):
        figs.append((f"{k}_uv", f"{r[k] * 1e6:.3f}"))
    spectra = {k: (spec[k]["frequency"], spec[k]["onoise_spectrum"]) for k in ("phi1", "phi2")}
    return figs, spectra, r


def main():
    env = read_env()
    figs, _, _ = measure(env, Path(env["SIGNOFF_DIR"]))
    for name, text in figs:
        print(f"{name} = {text}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as e:
        print(f"noise_bench: error: {e}", file=sys.stderr)
        sys.exit(1)
