"""layout/bsw_extracted.py: the schematic without XISO, and the extraction with XISO added back only when its l and w
give the area and perimeter of the isolated p-well that the kit's LVS extracts. Known answers: 6.9 x 9.1 um is
62.79 um2 and 32 um."""
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "layout", "bsw_extracted.py")

SCHEMATIC = """.subckt rv_bsw VDD VSS IN OUT EN ENB
XMS OUT G IN IN sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XISO IN VDD VSS isolbox l=6.9u w=9.1u
XCB CBT CBB cap_cmim w=14u l=14u m=1
.ends rv_bsw
"""
EXTRACTED = """* rv_bsw, extracted by Magic
.subckt rv_bsw VDD VSS IN OUT EN ENB
X0 cbt cbb cap_cmim l=14u w=14u
Cw0 IN OUT 1.9e-15
.ends rv_bsw
"""


def run(tmp_path, *args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, cwd=tmp_path)


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_noiso_drops_only_the_xiso_line(tmp_path):
    sch = write(tmp_path, "s.sp", SCHEMATIC)
    assert run(tmp_path, "noiso", sch, str(tmp_path / "n.sp")).returncode == 0
    out = (tmp_path / "n.sp").read_text()
    assert "XISO" not in out
    assert out == SCHEMATIC.replace("XISO IN VDD VSS isolbox l=6.9u w=9.1u\n", "")


def test_merge_adds_xiso_before_ends_when_the_size_matches(tmp_path):
    sch, ext = write(tmp_path, "s.sp", SCHEMATIC), write(tmp_path, "e.spice", EXTRACTED)
    kit = write(tmp_path, "k.cir", "D$16 IN \\$3 VSS isolbox a=62.79p p=32u\n")
    r = run(tmp_path, "merge", sch, ext, kit, str(tmp_path / "o.spice"))
    assert r.returncode == 0, r.stderr
    lines = (tmp_path / "o.spice").read_text().splitlines()
    assert lines[-2] == "XISO IN VDD VSS isolbox l=6.9u w=9.1u"
    assert lines[-1] == ".ends rv_bsw"


def test_merge_fails_on_a_wrong_size_or_a_missing_isolbox(tmp_path):
    sch, ext = write(tmp_path, "s.sp", SCHEMATIC), write(tmp_path, "e.spice", EXTRACTED)
    for text in ("D$16 IN \\$3 VSS isolbox a=54.6p p=30.2u\n",  # a 6.0 x 9.1 um p-well
                 "D$16 IN \\$3 VSS isolbox a=62.79p p=33u\n",  # same area, other perimeter
                 "R1 a b 1k\n"):  # no isolbox extracted
        kit = write(tmp_path, "k.cir", text)
        r = run(tmp_path, "merge", sch, ext, kit, str(tmp_path / "o.spice"))
        assert r.returncode != 0
        assert not (tmp_path / "o.spice").exists()


def test_merge_fails_without_xiso_in_the_schematic(tmp_path):
    sch = write(tmp_path, "s.sp", SCHEMATIC.replace("XISO IN VDD VSS isolbox l=6.9u w=9.1u\n", ""))
    ext = write(tmp_path, "e.spice", EXTRACTED)
    kit = write(tmp_path, "k.cir", "D$16 IN \\$3 VSS isolbox a=62.79p p=32u\n")
    assert run(tmp_path, "merge", sch, ext, kit, str(tmp_path / "o.spice")).returncode != 0
