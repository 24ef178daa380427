"""Known-answer tests of py/noise_bench.py: netlist parsing, the combination, the raw reader, and bad inputs
that must stop the script with a clear message and a non-zero exit (before any simulation)."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "py"))
import noise_bench as nb  # noqa: E402
import rvmeas  # noqa: E402

# a small netlist in the form signoff writes ($SIGNOFF_NETLIST): three units in rv_caparray (as Magic extracts it:
# the units, a dummy, the wiring from B to one unit's plate and from B to VSS), CH, Cc, B's wire load in rv_array,
# two switches on B
NETLIST = """* test cells
.subckt rv_ota VDD VSS INP INN OUT VBN VBNC VBP VBPC
XM1 nd INN ntail ntail sg13_hv_pmos w=200u l=1u ng=10 m=1
XM7 OUT x1 VSS VSS sg13_hv_nmos w=106u l=2u ng=27 m=1
XCC nz OUT cap_cmim w=51.6u l=51.6u m=1
.ends rv_ota

.subckt rv_array_unit VDD VDDD VSS D A BUSP BUSN P12 P2D LE LEB
XMN A GN BUSN VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends rv_array_unit

.subckt rv_array VDD VDDD VSS VREFP VREFN VCMI X OUT BUSP BUSN P1 P1B P1E P1EB P2 P2B P2E P2EB RSTH D0 D1 D2
+ B A0 A1 A2
XSCM B P1E VCMI VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
XSX X P2E B VSS sg13_hv_nmos w=10u l=0.6u ng=4 m=1
XCH X OUT cap_cmim w=26.5u l=26.5u m=1
CWB B VSS 100f ; the wire load
CWX2 VSS B 0.02p
XU0 VDD VDDD VSS D0 A0 BUSP BUSN P12 P2D LE LEB rv_array_unit
XU1 VDD VDDD VSS D1 A1 BUSP BUSN P12 P2D LE LEB rv_array_unit
XU2 VDD VDDD VSS D2 A2 BUSP BUSN P12 P2D LE LEB rv_array_unit
.ends rv_array

.subckt rv_caparray B U0 U1 U2 VSS
X0 VSS VSS cap_cmim l=10u w=10u
X1 B U2 cap_cmim l=10u w=10u
* a unit with its parameters on a continuation line
X2 B U0 cap_cmim
+ l = 10u w=10u m=1
X3 B U1 cap_cmim l=10u w=10u
Cw0 B U1 1.44e-15
Cw1 B VSS 2.26e-14
Cw2 U0 VSS 5.3e-15
.ends rv_caparray
"""

# ramvox_core's part that array_instance reads (spice/ramvox.sp, cut to the test cells)
TOP = """.subckt ramvox_core VDD VDDD VSS VCMI VREFP VREFN A B X BUSP BUSN P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH D0 D1 D2
XARR VDD VDDD VSS VREFP VREFN VCMI X B BUSP BUSN P1 P1B P1E P1EB P2 P2B P2E P2EB RSTH
+ D0 D1 D2 BT A0 A1 A2 rv_array
XCAP BT A0 A1 A2 VSS rv_caparray
.ends ramvox_core
"""


def test_spice_value():
    assert nb.spice_value("10u") == pytest.approx(10e-6)
    assert nb.spice_value("100f") == pytest.approx(100e-15)
    assert nb.spice_value("1.5e-15") == pytest.approx(1.5e-15)
    assert nb.spice_value("2meg") == pytest.approx(2e6)
    assert nb.spice_value("0.02p") == pytest.approx(20e-15)
    assert nb.spice_value("26.5U") == pytest.approx(26.5e-6)
    with pytest.raises(nb.BenchError):
        nb.spice_value("{wu*2}")


def test_cmim_nominal():
    # 10 x 10 um: 150 fF of area + 40 um of perimeter at 40 aF/um = 151.6 fF (doc/design.md)
    assert nb.cmim_nominal(10e-6, 10e-6) == pytest.approx(151.6e-15, rel=1e-12)
    assert nb.cmim_nominal(10e-6, 10e-6, m=2) == pytest.approx(303.2e-15, rel=1e-12)


def test_find_capacitors_known_answer():
    caps = nb.find_capacitors(nb.parse_netlist(NETLIST))
    # in the ports' order, whatever the instances' order; the dummy (VSS to VSS) is none of them
    assert caps["units"] == ["x2", "x3", "x1"]
    assert [c["port"] for c in caps["unit_caps"]] == ["u0", "u1", "u2"]
    assert caps["unit_caps"][0]["w"] == pytest.approx(10e-6)
    assert caps["unit_caps"][0]["m"] == 1
    assert caps["cin_nom"] == pytest.approx(3 * 151.6e-15, rel=1e-12)
    # the wiring from B to a unit's plate is that unit's; from B to VSS it is C_B's; U0 to VSS is neither
    assert caps["cin_wire"] == [("cw0", pytest.approx(1.44e-15))]
    assert caps["cin_wire_f"] == pytest.approx(1.44e-15)
    assert caps["ch_nom"] == pytest.approx(1.5e-15 * 26.5**2 + 40e-18 * 4 * 26.5, rel=1e-12)
    assert caps["cc_nom"] == pytest.approx(1.5e-15 * 51.6**2 + 40e-18 * 4 * 51.6, rel=1e-12)
    assert sorted(caps["cb_fixed"]) == [("cw1", pytest.approx(22.6e-15)), ("cwb", pytest.approx(100e-15)),
                                        ("cwx2", pytest.approx(20e-15))]
    assert caps["cb_nom"] == pytest.approx(142.6e-15)
    assert caps["cb_mos"] == [("xscm", "sg13_hv_nmos", "d"), ("xsx", "sg13_hv_nmos", "s")]
    assert caps["ota_mos"] == [("xm1", "sg13_hv_pmos"), ("xm7", "sg13_hv_nmos")]


@pytest.mark.parametrize("drops,message", [
    (["XCH X OUT cap_cmim w=26.5u l=26.5u m=1\n"], "XCH"),
    (["XCC nz OUT cap_cmim w=51.6u l=51.6u m=1\n"], "XCC"),
    (["X1 B U2 cap_cmim l=10u w=10u\n", "X2 B U0 cap_cmim\n+ l = 10u w=10u m=1\n", "X3 B U1 cap_cmim l=10u w=10u\n"],
     "cap_cmim"),
    (["CWB B VSS 100f ; the wire load\nCWX2 VSS B 0.02p\n", "Cw1 B VSS 2.26e-14\n"], "B"),
])
def test_find_capacitors_missing(drops, message):
    text = NETLIST
    for drop in drops:
        assert drop in text
        text = text.replace(drop, "")
    with pytest.raises(nb.BenchError, match=message):
        nb.find_capacitors(nb.parse_netlist(text))


def test_find_capacitors_two_units_on_a_port():
    text = NETLIST.replace("X3 B U1 cap_cmim", "X3 B U0 cap_cmim")
    with pytest.raises(nb.BenchError, match="two unit capacitors on u0"):
        nb.find_capacitors(nb.parse_netlist(text))


def test_find_capacitors_missing_subckt():
    with pytest.raises(nb.BenchError, match="rv_ota"):
        nb.find_capacitors(nb.parse_netlist(NETLIST.replace("rv_ota", "rv_otb")))
    with pytest.raises(nb.BenchError, match="rv_array"):
        nb.find_capacitors(nb.parse_netlist(NETLIST.split(".subckt rv_array VDD")[0]))
    with pytest.raises(nb.BenchError, match="rv_caparray"):
        nb.find_capacitors(nb.parse_netlist(NETLIST.split(".subckt rv_caparray")[0]))


def test_array_instance():
    cells = nb.parse_netlist(NETLIST)
    assert nb.array_instance(nb.parse_netlist(TOP), cells) == "xcap"
    # rv_caparray's B on the network's OUT (ramvox_core's B), not on rv_array's common plate
    with pytest.raises(nb.BenchError, match="not on rv_array's common plate"):
        nb.array_instance(nb.parse_netlist(TOP.replace("XCAP BT", "XCAP B")), cells)
    # two units on one plate net
    with pytest.raises(nb.BenchError, match="unit plates"):
        nb.array_instance(nb.parse_netlist(TOP.replace("XCAP BT A0 A1 A2", "XCAP BT A0 A1 A1")), cells)
    # a unit's plate on a net that rv_array does not reach
    with pytest.raises(nb.BenchError, match="unit plates.*: a9"):
        nb.array_instance(nb.parse_netlist(TOP.replace("XCAP BT A0 A1 A2", "XCAP BT A0 A1 A9")), cells)
    with pytest.raises(nb.BenchError, match="number of nodes"):
        nb.array_instance(nb.parse_netlist(TOP.replace("+ D0 D1 D2 BT A0 A1 A2", "+ D0 D1 D2")), cells)
    with pytest.raises(nb.BenchError, match="0 rv_caparray"):
        nb.array_instance(nb.parse_netlist(TOP.replace("XCAP BT A0 A1 A2 VSS rv_caparray\n", "")), cells)


def test_array_instance_of_the_stage():
    # the real top cell holds the array on rv_array's plates (the cells' ports as spice/ names them)
    cells = nb.parse_netlist("\n".join((ROOT / "spice" / f).read_text() for f in ("rv_array.sp", "rv_caparray.sp")))
    assert nb.array_instance(nb.parse_netlist((ROOT / "spice" / "ramvox.sp").read_text()), cells) == "xcap"


def test_combine_budget():
    # the noise budget at 300 K: 5.4, 9.1 and 7.3 uV with v2 = 1.6 kT/Cc; the larger continuous
    # figure is taken and all four add as squares
    temp_c = 300.0 - 273.15
    v_ch = math.sqrt(1.6 * rvmeas.K_BOLTZMANN * 300.0 / 4e-12)
    r = nb.combine(16e-6, 10e-6, v_ch, 2.12e-12, 100e-15, 1.06e-12, 4e-12, temp_c)
    assert r["vn_cont"] == 16e-6
    assert r["vn_phi1_sampling"] * 1e6 == pytest.approx(5.4, abs=0.05)
    assert r["vn_phi2_switch"] * 1e6 == pytest.approx(9.1, abs=0.05)
    assert r["vn_phi2_opamp"] * 1e6 == pytest.approx(7.3, abs=0.05)
    expect = math.sqrt(16e-6**2 + r["vn_phi1_sampling"]**2 + r["vn_phi2_switch"]**2 + r["vn_phi2_opamp"]**2)
    assert r["vn"] == pytest.approx(expect, rel=1e-12)
    # phi2 larger: it is the continuous figure
    assert nb.combine(10e-6, 12e-6, v_ch, 2.12e-12, 100e-15, 1.06e-12, 4e-12, temp_c)["vn_cont"] == 12e-6
    # OSR = fs / 40 kHz (review F11)
    assert nb.OSR == pytest.approx(70.56)


def test_read_raw_ascii_and_device_totals(tmp_path):
    raw = ("Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 5\n"
           "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\tgrid=3\n\t1\tonoise_spectrum\tvoltage-density\n"
           "\t2\tonoise_n.x1.xrcf.xr1.nr1\tvoltage-density\n"
           "\t3\tonoise_n.x1.xrcf.xr1.nr1_body thermal noise\tvoltage-density\n"
           "\t4\tonoise_r.x1.xarr.xch.r1\tvoltage-density\n"
           "Values:\n 0\t1.0e+01\n\t3.0e-08\n\t2.0e-08\n\t2.0e-08\n\t1.0e-09\n"
           " 1\t1.0e+02\n\t3.0e-08\n\t2.0e-08\n\t2.0e-08\n\t1.0e-09\n")
    p = tmp_path / "n.raw"
    p.write_text(raw)
    d = nb.read_raw_ascii(p)
    assert list(d["frequency"]) == [10.0, 100.0]
    assert d["onoise_n.x1.xrcf.xr1.nr1_body thermal noise"][1] == 2e-8
    tot = nb.device_totals(d)
    assert sorted(tot) == ["n.x1.xrcf.xr1.nr1", "r.x1.xarr.xch.r1"]
    assert nb.block_of("n.x1.xrcf.xr1.nr1") == "xrcf"
    assert nb.block_of("n.x2.xarr.xu3.xmn.nsg13_hv_nmos") == "xarr"
    assert nb.block_of("r.x2.xcap.x1.r1") == "xcap"
    p.write_text(raw.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(nb.BenchError):
        nb.read_raw_ascii(p)


# ---- bad inputs stop the script (exit 1, a clear message) before any simulation ---------------------------
def _run(tmp_path, netlist_text=NETLIST, **override):
    netlist = tmp_path / "cells.spice"
    header = tmp_path / "header.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    header.write_text("* header\n")
    env = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="3.3", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    env.update(override)
    return subprocess.run([sys.executable, str(ROOT / "py" / "noise_bench.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_missing_netlist_file(tmp_path):
    r = _run(tmp_path, netlist_text=None)
    assert r.returncode != 0
    assert "SIGNOFF_NETLIST" in r.stderr and "no such file" in r.stderr
    assert " = " not in r.stdout


def test_unknown_corner(tmp_path):
    r = _run(tmp_path, SIGNOFF_CORNER="tt_warm")
    assert r.returncode != 0
    assert "unknown corner 'tt_warm'" in r.stderr


def test_corner_mismatch(tmp_path):
    r = _run(tmp_path, SIGNOFF_TEMP="125")
    assert r.returncode != 0
    assert "corner tt" in r.stderr


def test_missing_env(tmp_path):
    r = _run(tmp_path, SIGNOFF_HEADER="")
    assert r.returncode != 0
    assert "SIGNOFF_HEADER is not set" in r.stderr


def test_missing_capacitor(tmp_path):
    r = _run(tmp_path, netlist_text=NETLIST.replace("XCH X OUT cap_cmim w=26.5u l=26.5u m=1\n", ""))
    assert r.returncode != 0
    assert "no XCH" in r.stderr
    assert " = " not in r.stdout


def test_wrong_unit_count(tmp_path):
    # the test netlist has 3 units; the stage must have 14
    r = _run(tmp_path)
    assert r.returncode != 0
    assert "3 units" in r.stderr
