"""Known-answer tests of benches/stress_post.py (review R5, F5) on a synthetic run folder as signoff leaves it for
benches/stress.sp: run.sp (the deck as run), cells.spice (the cells) and stress.raw (ngspice binary raw, every node).

cells.spice holds a small rv_clkgen (two rv_ls level shifters and the RSTH inverter: 22 devices) and rv_bsw as
drawn (10 devices); run.sp places them as benches/stress.sp does. The raw file has three points: t = 0 (before
100 ns, not judged), t1 = 1 us (P2 on, the switches boosted) and t2 = 7.2 us (P2 off, after the deck's 20 periods). VDD = 3.6 V, VDDD = 1.32 V.
  t1: P2 3.6, P2B 0, OUT 0.65, BUSP 2.65, BUSN 0.65; a switch with boost b has G = CBT = IN + b, CBB = Q = 0.65,
      NPD = 0.3; CLK 1.32 and the level shifter's CKH overshoots to 3.9 V
  t2: P2 0, P2B 3.6; G = CBB = NPD = 0, Q = 3.6, CBT = 3.6 (boost 2.7) or 3.5 (boost 2.6); CLK and CKH 0
All other clock nodes are 0. By hand (devices D G S):
  vg_boot  = G - min(S, D) of XMS, XM2, XM7 at t1 = b: 2.7 V (the switch boosted by 2.7; the other 2.6)
  vboost   = CBT - CBB: 3.6 V (t2, the switch whose CBT is 3.6)
  vds_bsw  = XM8 (G, VDD, NPD) at t1: 0.65 + 2.7 - 0.3 = 3.05;  XM6, XM7 (Q, -, CBB) at t2: 3.6 - 0 = 3.6  -> 3.6
  vgs_bsw  = XM1 (CBB, P2B, VSS) at t2: 3.6;  vgd_bsw = XM1 at t2: |3.6 - 0| = 3.6
  vgs_clk  = rv_ls's PMOS XMP1 (N1, N2, VDD): |0 - 3.6| = 3.6
  vgd_clk = vds_clk = rv_ls's XMO1 (CKH, N1, VSS) at t1: 3.9
  overall: vgs 3.6, vgd 3.9, vds 3.9; 42 devices
"""
import numpy as np
import pytest

from posthelp import run_post, figures

CELLS = """* cells as signoff writes them
.subckt rv_ls VDD VDDD VSS IN OUT OUTB
XMI1 INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMI2 INB IN VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 m=1
XMN1 N1 IN VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
XMN2 N2 INB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1
XMP1 N1 N2 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMP2 N2 N1 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMO1 OUT N1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMO2 OUT N1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMO3 OUTB N2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMO4 OUTB N2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends rv_ls
.subckt rv_clkgen VDD VDDD VSS CLK RST P1E P1EB P1 P1B P2E P2EB P2 P2B RSTH
XLSC VDD VDDD VSS CLK CKH CKHB rv_ls
XLSR VDD VDDD VSS RST RSH RSHB rv_ls
XMNR RSTH RSHB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPR RSTH RSHB VDD VDD sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1
.ends rv_clkgen
.subckt rv_bsw VDD VSS IN OUT EN ENB
XMS OUT G IN IN sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XCB CBT CBB cap_cmim w=14u l=14u m=1
XM1 CBB ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XM2 CBB G IN VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XM3 VDD G CBT CBT sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XM4 G Q CBT CBT sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XM5 Q EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XM6 Q EN CBB VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XM7 Q G CBB VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XM8 G VDD NPD VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XM9 NPD ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends rv_bsw
"""

RUN = """* run at ff, 3.6 V, -40 C
.include cells.spice
VDD vdd 0 PWL(0 0 20n 3.6)
XCK vdd vddd vss clk rst p1e p1eb p1 p1b p2e p2eb p2 p2b rsth rv_clkgen
XBSP vdd vss out busp p2 p2b rv_bsw
XBSN vdd vss busn out p2 p2b rv_bsw
.control
tran 0.05n 3.54308u 0 0.2n uic
write stress.raw
.endc
.end
"""

CLK_NODES = ["clk", "rst", "rsth", "xck.ckh", "xck.ckhb", "xck.rsh", "xck.rshb"] + \
    [f"xck.{ls}.{n}" for ls in ("xlsc", "xlsr") for n in ("inb", "n1", "n2")]


def nodes(boost_p, boost_n, cbt2_p, cbt2_n):
    """Node values at (t = 0, t1, t2)."""
    v = {"vdd": (0, 3.6, 3.6), "vddd": (0, 1.32, 1.32), "vss": (0, 0, 0), "p2": (0, 3.6, 0), "p2b": (0, 0, 3.6),
         "out": (0, 0.65, 0.65), "busp": (0, 2.65, 2.65), "busn": (0, 0.65, 0.65)}
    for n in CLK_NODES:
        v[n] = (0, 0, 0)
    v["clk"] = (0, 1.32, 0)
    v["xck.ckh"] = (0, 3.9, 0)
    for inst, b, cbt2, vin in (("xbsp", boost_p, cbt2_p, 0.65), ("xbsn", boost_n, cbt2_n, 0.65)):
        v[f"{inst}.g"] = (0, vin + b, 0)
        v[f"{inst}.cbt"] = (0, vin + b, cbt2)
        v[f"{inst}.cbb"] = (0, 0.65, 0)
        v[f"{inst}.q"] = (0, 0.65, 3.6)
        v[f"{inst}.npd"] = (0, 0.3, 0)
    return v


def write_raw(path, values, times=(0.0, 1e-6, 7.2e-6), npts=None, cut=0, header_extra=""):
    names = list(values)
    head = ["Title: * run at ff, 3.6 v, -40 c", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names) + 1}", f"No. Points: {npts or len(times)}", "Variables:",
            "\t0\ttime\ttime"] + [f"\t{i + 1}\tv({n})\tvoltage" for i, n in enumerate(names)]
    data = np.array([[t] + [values[n][k] for n in names] for k, t in enumerate(times)], dtype="<f8")
    blob = ("\n".join(head) + header_extra + "\nBinary:\n").encode() + data.tobytes()
    path.write_bytes(blob[:len(blob) - cut])


def folder(tmp_path, **kw):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(RUN)
    write_raw(tmp_path / "stress.raw", nodes(**kw))


@pytest.mark.parametrize("hi, lo", [("xbsp", "xbsn"), ("xbsn", "xbsp")])
def test_stress_known_both_orders(tmp_path, hi, lo):
    kw = {"boost_p": 2.7, "boost_n": 2.6, "cbt2_p": 3.6, "cbt2_n": 3.5} if hi == "xbsp" else \
        {"boost_p": 2.6, "boost_n": 2.7, "cbt2_p": 3.5, "cbt2_n": 3.6}
    folder(tmp_path, **kw)
    r = run_post("stress_post.py", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert f["devices_checked"] == 42
    want = {"vgs_max": 3.6, "vgd_max": 3.9, "vds_max": 3.9, "vgs_bsw_max": 3.6, "vgd_bsw_max": 3.6,
            "vds_bsw_max": 3.6, "vgs_clk_max": 3.6, "vgd_clk_max": 3.9, "vds_clk_max": 3.9, "vg_boot_max": 2.7,
            "vboost_max": 3.6}
    for k, v in want.items():
        assert f[k] == pytest.approx(v, abs=1e-4), k
    assert f["stress_ok"] == 1
    assert f"note: vg_boot_max 2.7000 V at {hi}.xms, t = 1000.00 ns" in r.stdout
    assert f"note: vboost_max 3.6000 V at {hi}, t = 7200.00 ns" in r.stdout
    assert "note: vgd_clk_max 3.9000 V at xck.xlsc.xmo1, t = 1000.00 ns" in r.stdout
    # review R17: every device past 3.3 V is named, with how long it stays there (between the points around it)
    assert "note: past 3.3 V: xck.xlsc.xmo1 |vgd| 3.9000 V at t = 1000.00 ns, above 3.3 V for 6200.00 ns" in r.stdout
    assert f["devices_past_rating"] == len({ln.split()[4] for ln in r.stdout.splitlines() if "past 3.3 V" in ln})


# the stage's hierarchy as benches/stress.sp runs it: the blocks inside subcircuits that run.sp writes out
STAGE_RUN = """* run at ff, 3.6 V, -40 C
.include cells.spice
.subckt core vdd vss out busp busn p2 p2b
xbsp vdd vss out busp p2 p2b rv_bsw
xbsn vdd vss busn out p2 p2b rv_bsw
.ends core
.subckt stage vdd vddd vss clk rst out
xck vdd vddd vss clk rst p1e p1eb p1 p1b p2e p2eb p2 p2b rsth rv_clkgen
xcore vdd vss out busp busn p2 p2b core
.ends stage
xdut vdd vddd vss clk rst out stage
.end
"""


def test_stress_finds_the_blocks_in_the_stage(tmp_path):
    """Review R21: the stress bench is the whole stage; the blocks are found at any depth, and their inner nodes
    and the stage's own nets carry the hierarchy's prefixes."""
    v = {}
    for n, x in nodes(boost_p=2.7, boost_n=2.6, cbt2_p=3.6, cbt2_n=3.5).items():
        if n in ("vdd", "vddd", "vss", "clk", "rst", "out"):
            v[n] = x
        elif n.startswith(("xbsp.", "xbsn.")):
            v["xdut.xcore." + n] = x
        elif n.startswith("xck."):
            v["xdut." + n] = x
        else:
            v["xdut." + n] = x
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(STAGE_RUN)
    write_raw(tmp_path / "stress.raw", v)
    r = run_post("stress_post.py", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert f["devices_checked"] == 42 and f["vg_boot_max"] == pytest.approx(2.7, abs=1e-4)
    assert f["vgd_clk_max"] == pytest.approx(3.9, abs=1e-4) and f["vboost_max"] == pytest.approx(3.6, abs=1e-4)
    assert "note: vg_boot_max 2.7000 V at xdut.xcore.xbsp.xms, t = 1000.00 ns" in r.stdout


def test_stress_missing_file(tmp_path):
    folder(tmp_path, boost_p=2.7, boost_n=2.6, cbt2_p=3.6, cbt2_n=3.5)
    (tmp_path / "stress.raw").unlink()
    r = run_post("stress_post.py", tmp_path)
    assert r.returncode != 0 and "stress.raw missing" in r.stderr and "vg_boot_max" not in r.stdout


@pytest.mark.parametrize("how, msg", [("garbled", "unreadable header line"), ("ascii", "not a binary raw file"),
                                      ("truncated", "stress.raw truncated"), ("nan", "not finite"),
                                      ("missing node", "node xbsn.npd not in stress.raw")])
def test_stress_spoiled_raw(tmp_path, how, msg):
    folder(tmp_path, boost_p=2.7, boost_n=2.6, cbt2_p=3.6, cbt2_n=3.5)
    v = nodes(boost_p=2.7, boost_n=2.6, cbt2_p=3.6, cbt2_n=3.5)
    raw = tmp_path / "stress.raw"
    if how == "garbled":
        write_raw(raw, v, npts="3x")
    elif how == "ascii":
        raw.write_text(raw.read_bytes().split(b"Binary:")[0].decode() + "Values:\n 0 0.0\n")
    elif how == "truncated":
        write_raw(raw, v, cut=20)
    elif how == "nan":
        v["xbsp.q"] = (0, np.nan, 3.6)
        write_raw(raw, v)
    else:
        del v["xbsn.npd"]
        write_raw(raw, v)
    r = run_post("stress_post.py", tmp_path)
    assert r.returncode != 0 and msg in r.stderr, r.stdout + r.stderr
    assert "vg_boot_max =" not in r.stdout and "stress_ok = 0" in r.stdout


def test_stress_flat(tmp_path):
    # nothing moves after the supply ramp: every stress would be small and pass
    folder(tmp_path, boost_p=2.7, boost_n=2.6, cbt2_p=3.6, cbt2_n=3.5)
    v = {n: (0, x[1], x[1]) for n, x in nodes(boost_p=0, boost_n=0, cbt2_p=0.65, cbt2_n=0.65).items()}
    write_raw(tmp_path / "stress.raw", v)
    r = run_post("stress_post.py", tmp_path)
    assert r.returncode != 0 and "xbsn's gate G swings 0.000 V" in r.stderr and "vg_boot_max =" not in r.stdout


def test_stress_short_run(tmp_path):
    folder(tmp_path, boost_p=2.7, boost_n=2.6, cbt2_p=3.6, cbt2_n=3.5)
    write_raw(tmp_path / "stress.raw", nodes(boost_p=2.7, boost_n=2.6, cbt2_p=3.6, cbt2_n=3.5),
              times=(0.0, 1e-6, 2.5e-6))
    r = run_post("stress_post.py", tmp_path)
    assert r.returncode != 0 and "run too short" in r.stderr
