"""Known-answer tests of py/level_table.py: the SNDR that a table of 15 levels allows, and its bend."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "py"))
import dsrc  # noqa: E402
import level_table as lt  # noqa: E402
import sndr  # noqa: E402

TONE = os.path.join(ROOT, "tests", "cases", "tone_m1dbfs_1k.codes")
K = np.arange(15, dtype=float)
# the -1 dBFS tone's amplitude in codes (full scale is 7 codes either side of code 7)
A_CODES = 7 * 10 ** (-1 / 20)


@pytest.fixture(scope="module")
def codes():
    return np.array(dsrc.read_codes(TONE), dtype=np.int64)


@pytest.fixture(scope="module")
def own_sndr(codes):
    """The modulator's own SNDR: the codes themselves as the record."""
    return sndr.sndr(codes.astype(float), lt.FS, 23 * lt.FS / len(codes)).sndr_db


def test_straight_table_gives_the_modulators_own_sndr(codes, own_sndr):
    assert own_sndr > 110
    for gain, offset in ((1 / 7, 0.65), (0.2, 1.0), (1.0, 0.0)):
        assert lt.table_sndr(offset + gain * K, codes) == pytest.approx(own_sndr, abs=1e-6)
        assert np.max(np.abs(lt.bend(offset + gain * K))) < 1e-12


@pytest.mark.parametrize("b", [3.2e-5, 1e-5])
def test_known_bow(codes, own_sndr, b):
    # levels k/7 V plus a bow of b (k - 7)^2 codes: the bow's second harmonic is b A^2 / 2 against the tone's A, so
    # its SNDR is 20 log10(2 / (b A)); the code stream's own noise adds in power
    levels = 0.65 + (K + b * (K - 7) ** 2) / 7
    hd = 20 * math.log10(2 / (b * A_CODES))
    want = -10 * math.log10(10 ** (-hd / 10) + 10 ** (-own_sndr / 10))
    assert lt.table_sndr(levels, codes) == pytest.approx(want, abs=0.05)
    # a parabola over 0..14: its least-squares line is flat at the mean of (k - 7)^2 = 56/3, so the ends lie
    # 49 - 56/3 = 91/3 above it and code 7 56/3 below
    d = lt.bend(levels) * 7 / b
    assert d.max() == pytest.approx(91 / 3, rel=1e-9)
    assert d.min() == pytest.approx(-56 / 3, rel=1e-9)
    assert int(np.argmin(d)) == 7


def test_bad_tables(codes):
    with pytest.raises(ValueError, match="15 levels"):
        lt.table_sndr(K[:14], codes)
    with pytest.raises(ValueError, match="NaN"):
        lt.bend(np.where(K == 3, np.nan, K))
    # a dead stage: every level the same
    with pytest.raises(ValueError, match="do not rise"):
        lt.table_sndr(np.full(15, 1.65), codes)
    with pytest.raises(ValueError, match="do not rise"):
        lt.bend(K[::-1])
    with pytest.raises(ValueError, match="outside"):
        lt.table_sndr(K, np.array([0, 3, 15, 2] * 100))
    with pytest.raises(ValueError, match="integers"):
        lt.table_sndr(K, codes.astype(float))


def test_command_line(tmp_path):
    lev = tmp_path / "levels.txt"
    lev.write_text("".join(f"level_{k}_v = {0.65 + k / 7:.9f}\n" for k in range(15)))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "py", "level_table.py"), str(lev), TONE],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "table_sndr_db = 116.9" in r.stdout
    assert "bend_uv = 0.000" in r.stdout
    # a missing code, a missing file: a clear error, exit 1
    lev.write_text("".join(f"level_{k}_v = {0.65 + k / 7:.9f}\n" for k in range(14)))
    for args in ([str(lev), TONE], [str(tmp_path / "none.txt"), TONE], [str(lev), str(tmp_path / "none.codes")]):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "py", "level_table.py")] + args,
                           capture_output=True, text=True)
        assert r.returncode == 1
        assert "level_table: error:" in r.stderr
