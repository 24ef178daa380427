"""rv_dwa's logic benches catch planted bugs: the Icarus reset test (make dwa-reset) on a copy of the RTL whose reset
leaves sel uncleared (tests/faults/dwa_reset_sel.patch), and the Verilator bench (make dwa-bench) on a copy whose
pointer wraps at 15 (tests/faults/dwa_wrap15.patch); both print `failures = N` with N > 0 and exit 0, as a bench
that ran (signoff's rows judge N). The
unpatched RTL gives failures = 0, and a missing Icarus tool fails the reset test with a message."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RTL = os.path.join(ROOT, "rtl", "rv_dwa.sv")


def patched_copy(tmp_path, patch):
    """rtl/rv_dwa.sv copied under tmp_path/rtl and the patch applied there; the path of the copy."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl" / "rv_dwa.sv")
    r = subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(ROOT, "tests", "faults", patch)],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    copy = tmp_path / "rtl" / "rv_dwa.sv"
    assert copy.read_text() != open(RTL).read()
    return str(copy)


def make(target, tmp_path, **over):
    args = ["make", "-s", "-C", ROOT, target] + [f"{k}={v}" for k, v in over.items()]
    return subprocess.run(args, capture_output=True, text=True, timeout=300)


def failures(out):
    lines = re.findall(r"^failures = (\d+)$", out, re.M)
    assert len(lines) == 1, out
    return int(lines[0])


def test_faults_start_with_their_warning():
    for patch in ("dwa_reset_sel.patch", "dwa_wrap15.patch"):
        with open(os.path.join(ROOT, "tests", "faults", patch)) as fh:
            assert fh.readline().startswith("Deliberate test bug:")


def test_reset_test_passes_on_the_rtl(tmp_path):
    r = make("dwa-reset", tmp_path, DWA_RESET_DIR=tmp_path / "run")
    assert r.returncode == 0, r.stdout + r.stderr
    assert failures(r.stdout) == 0


def test_reset_test_catches_a_reset_bug(tmp_path):
    copy = patched_copy(tmp_path, "dwa_reset_sel.patch")
    r = make("dwa-reset", tmp_path, DWA_BENCH_RTL=copy, DWA_RESET_DIR=tmp_path / "run")
    assert r.returncode == 0, r.stdout + r.stderr
    assert failures(r.stdout) > 0
    assert "not cleared under reset" in r.stdout and "unknown (x or z)" in r.stdout


def test_reset_test_fails_without_icarus(tmp_path):
    r = make("dwa-reset", tmp_path, IVERILOG="/nonexistent/iverilog", DWA_RESET_DIR=tmp_path / "run")
    assert r.returncode != 0
    assert "not found" in r.stderr
    assert "failures = 0" not in r.stdout


def test_verilator_bench_catches_wrap15(tmp_path):
    copy = patched_copy(tmp_path, "dwa_wrap15.patch")
    r = make("dwa-bench", tmp_path, DWA_BENCH_RTL=copy, DWA_BENCH_DIR=tmp_path / "bench")
    assert r.returncode == 0, r.stdout + r.stderr
    assert failures(r.stdout) > 0


def test_reset_test_sees_wrap15_after_release(tmp_path):
    copy = patched_copy(tmp_path, "dwa_wrap15.patch")
    r = make("dwa-reset", tmp_path, DWA_BENCH_RTL=copy, DWA_RESET_DIR=tmp_path / "run")
    assert r.returncode == 0, r.stdout + r.stderr
    assert failures(r.stdout) > 0
