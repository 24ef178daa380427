"""Known-answer tests of py/sndr.py on synthetic records."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "py"))
import sndr  # noqa: E402

FS = 2.8224e6
N = 1 << 16


def sine(n, cycles, amp, phase=0.0):
    return amp * np.sin(2 * np.pi * cycles * np.arange(n) / n + phase)


def test_white_noise_known_sndr():
    # fs 48 kHz: the band 20 Hz..20 kHz holds most of the record's bins, so the noise estimate is tight
    fs, n, amp, sigma = 48e3, 1 << 16, 1.0, 1e-4
    rng = np.random.default_rng(7)
    x = sine(n, 1001, amp, 0.3) + sigma * rng.standard_normal(n)
    expect = 10 * math.log10((amp ** 2 / 2) / (sigma ** 2 * (20e3 - 20.0) / (fs / 2)))
    for terms in (4, 7):
        r = sndr.sndr(x, fs, 1001 * fs / n, terms=terms)
        assert r.sndr_db == pytest.approx(expect, abs=0.3)
        assert r.amp == pytest.approx(amp, rel=1e-3)


def test_third_harmonic_ratio():
    # -80 dBc third harmonic, nothing else: SNDR is the harmonic's ratio
    x = sine(N, 23, 0.9) + sine(N, 69, 0.9e-4, 1.0) + 1.65
    for terms in (4, 7):
        r = sndr.sndr(x, FS, 23 * FS / N, terms=terms)
        assert r.sndr_db == pytest.approx(80.0, abs=1e-6)
        assert r.amp == pytest.approx(0.9, rel=1e-9)


def test_project_tone_23_cycles():
    # the project's stream: 23 cycles in 2^16 at 2.8224 MHz (990.53 Hz); found from the largest bin or given
    x = sine(N, 23, 0.891) + sine(N, 46, 0.891e-5)
    r_auto = sndr.sndr(x, FS)
    r_given = sndr.sndr(x, FS, 23 * FS / N)
    assert r_auto == r_given
    assert r_auto.f_sig == pytest.approx(990.52734375)
    assert r_auto.sndr_db == pytest.approx(100.0, abs=1e-6)


def test_largest_bin_either_order():
    # a spur below and above the tone: the tone is found by size, not by position
    lo = sine(N, 23, 0.9) + sine(N, 300, 0.9e-3)
    hi = sine(N, 300, 0.9) + sine(N, 23, 0.9e-3)
    assert sndr.sndr(lo, FS).sndr_db == pytest.approx(60.0, abs=1e-6)
    assert sndr.sndr(hi, FS).sndr_db == pytest.approx(60.0, abs=1e-6)
    assert sndr.sndr(lo, FS).f_sig == pytest.approx(23 * FS / N)
    assert sndr.sndr(hi, FS).f_sig == pytest.approx(300 * FS / N)


def test_worst_both_orders():
    a = sine(N, 23, 0.9) + sine(N, 69, 0.9e-4)      # 80 dB
    b = sine(N, 23, 0.9) + sine(N, 69, 0.9e-3)      # 60 dB
    w1 = sndr.worst_sndr([a, b], FS, 23 * FS / N)
    w2 = sndr.worst_sndr([b, a], FS, 23 * FS / N)
    assert w1[0] == pytest.approx(60.0, abs=1e-6) and w1[1] == 1
    assert w2[0] == pytest.approx(60.0, abs=1e-6) and w2[1] == 0


def test_dc_does_not_count():
    x = sine(N, 23, 0.9) + sine(N, 69, 0.9e-4)
    assert sndr.sndr(x + 2.0, FS).sndr_db == pytest.approx(sndr.sndr(x, FS).sndr_db, abs=1e-9)


def test_inband_noise_rms():
    rng = np.random.default_rng(3)
    fs, n, sigma = 48e3, 1 << 16, 1e-3
    x = sigma * rng.standard_normal(n)
    assert sndr.inband_noise_rms(x, fs) == pytest.approx(sigma * math.sqrt((20e3 - 20) / (fs / 2)), rel=0.02)


@pytest.mark.parametrize("bad, msg", [
    (None, "no record"),
    ([], "too short"),
    (["a", "b"] * 100, "not numeric"),
    (np.ones(50), "too short"),
    (np.r_[sine(N, 23, 0.9)[:-1], np.nan], "NaN"),
    (np.ones((2, 1000)), "1-D"),
])
def test_bad_records(bad, msg):
    with pytest.raises(ValueError, match=msg):
        sndr.sndr(bad, FS, 23 * FS / N)


def test_too_short_for_band():
    # 256 samples at 2.8224 MHz: 11 kHz bins, the band holds no noise bin
    with pytest.raises(ValueError, match="too short"):
        sndr.sndr(sine(256, 1, 0.9), FS)


def test_tone_outside_band():
    with pytest.raises(ValueError, match="outside the band"):
        sndr.sndr(sine(N, 23, 0.9), FS, 30e3)


def test_file_and_cli(tmp_path):
    x = sine(N, 23, 0.9) + sine(N, 69, 0.9e-4) + 1.65
    f = tmp_path / "rec.txt"
    f.write_text("# n code OUT AOUT\n" + "".join(f"{i} 7 0 {v:.12e}\n" for i, v in enumerate(x)))
    assert sndr.read_column(str(f), 4) == pytest.approx(x, abs=1e-11)
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "py", "sndr.py"), str(f), "--cycles", "23"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "sndr_db = 80.000" in r.stdout


def test_file_errors(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        sndr.read_column(str(tmp_path / "none.txt"))
    g = tmp_path / "garbled.txt"
    g.write_text("0 7 1.0 1.0\n1 7 1.0 x1.0\n")
    with pytest.raises(ValueError, match="line 2: not a number"):
        sndr.read_column(str(g))
    s = tmp_path / "short.txt"
    s.write_text("0 7 1.0\n")
    with pytest.raises(ValueError, match="fewer than 4 columns"):
        sndr.read_column(str(s))
    e = tmp_path / "empty.txt"
    e.write_text("# nothing\n")
    with pytest.raises(ValueError, match="no data"):
        sndr.read_column(str(e))
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "py", "sndr.py"), str(g)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "sndr: error" in r.stderr
