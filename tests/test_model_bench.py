"""Known-answer tests of py/model_bench.py's measurements and of py/levels_bench.py's comparison."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import levels_bench  # noqa: E402
import levels_post  # noqa: E402
import model_bench as mb  # noqa: E402
import stair  # noqa: E402
from cmdbench import BenchError  # noqa: E402

T = mb.T


def step_wave(sr_up=80e6, sr_dn=60e6, tau=5e-9, dv=1.33, v0=1.1, ring=0.0):
    """OUT of the step run: slew at SR until SR tau is left, then exponential with tau (optionally a ring)."""
    t = np.arange(0, 1.2e-6 + 1e-10, 0.2e-9)
    out = np.full_like(t, v0)
    for t0, d, sr, start in ((400e-9, dv, sr_up, v0), (800e-9, -dv, sr_dn, v0 + dv)):
        ts = (abs(d) - sr * tau) / sr
        m = t >= t0
        x = t[m] - t0
        e = np.where(x < ts, abs(d) - sr * x, sr * tau * np.exp(-(x - ts) / tau))
        e = e * (1 + ring * np.sin(2 * np.pi * x / 20e-9) * (x > ts))
        out[m] = start + d - np.sign(d) * e
    return t, out


def test_step_figures_slew():
    # slewing over 20 .. 80 % (SR tau = 80 mV, under 20 % of the step): the slope is the slew rate
    t, out = step_wave(tau=1e-9)
    r = mb.step_figures(t, out)
    assert r["sr_pos"] == pytest.approx(80e6, rel=0.01)
    assert r["sr_neg"] == pytest.approx(60e6, rel=0.01)
    assert r["tau_pos"] == pytest.approx(1e-9, rel=0.03) and r["tau_neg"] == pytest.approx(1e-9, rel=0.03)
    assert r["step_pos"] == pytest.approx(1.33, abs=1e-3) and r["step_neg"] == pytest.approx(-1.33, abs=1e-3)


def test_step_figures_both_orders():
    # the faster slew on the falling step this time: each step's figures are its own
    t, out = step_wave(sr_up=50e6, sr_dn=120e6, tau=1e-9)
    r = mb.step_figures(t, out)
    assert r["sr_pos"] == pytest.approx(50e6, rel=0.01) and r["sr_neg"] == pytest.approx(120e6, rel=0.01)


def test_step_figures_exponential():
    # no slewing: 20 .. 80 % of an exponential takes tau ln 4; the tail gives tau
    tau = 8e-9
    t, out = step_wave(sr_up=1e12, sr_dn=1e12, tau=tau)
    r = mb.step_figures(t, out)
    assert r["tau_pos"] == pytest.approx(tau, rel=0.02) and r["tau_neg"] == pytest.approx(tau, rel=0.02)
    assert r["sr_pos"] == pytest.approx(0.6 * 1.33 / (tau * math.log(4)), rel=0.02)


def test_step_figures_dead_or_short():
    t, out = step_wave()
    with pytest.raises(BenchError, match="does not respond"):
        mb.step_figures(t, np.full_like(t, 1.1))
    with pytest.raises(BenchError, match="ends at"):
        mb.step_figures(t[t < 900e-9], out[t < 900e-9])
    slow = step_wave(tau=200e-9)
    with pytest.raises(BenchError):
        mb.step_figures(*slow)


def ron_data(rp=(150.0, 160.0, 170.0), rn=(155.0, 158.0, 161.0), at=mb.RON_AT):
    t = np.array([0.0, at - 1e-9, at, at + 1e-9])
    d = {"time": t}
    for tag, lev, a, b in zip("abc", (0.65, 1.65, 2.65), rp, rn):
        d[f"v(o{tag})"] = np.full(4, lev)
        d[f"v(bp{tag})"] = np.full(4, lev + a * mb.I_TEST)
        d[f"v(bn{tag})"] = np.full(4, lev + b * mb.I_TEST)
    return d


def test_ron_figures_known():
    r = mb.ron_figures(ron_data())
    assert r[0.65] == pytest.approx(155.0) and r[1.65] == pytest.approx(160.0) and r[2.65] == pytest.approx(170.0)


def test_ron_figures_off_switch_and_wrong_out():
    with pytest.raises(BenchError, match="not on"):
        mb.ron_figures(ron_data(rp=(150.0, 1e6, 170.0)))
    d = ron_data()
    d["v(ob)"] = d["v(ob)"] + 0.01
    with pytest.raises(BenchError, match="not 1.65"):
        mb.ron_figures(d)


def swq_wave(v2=1.095, v1=1.12, p=1 / 3, vdd=3.3):
    """OUT of the core run: from VCMI, each transfer k moves the phase-2 level by the recursion towards v2; phase 1
    lies v1 - v2 from it. P2E high from k T + 190 ns to (k + 1) T + 5 ns, k = 1..4."""
    t = np.arange(0, 4.4 * T, 0.5e-9)
    p2e = np.zeros_like(t)
    out = np.full_like(t, mb.VCMI)
    y = mb.VCMI
    for k in range(1, 5):
        rise, fall = k * T + 190e-9, (k + 1) * T + 5e-9
        p2e[(t >= rise) & (t < fall)] = vdd
        y = p * y + (1 - p) * v2
        out[(t >= rise + 10e-9) & (t < fall)] = y
        out[t >= fall] = y + (v1 - v2)
    return t, out, p2e


def test_swq_levels_known():
    t, out, p2e = swq_wave()
    v2, v1, p = mb.swq_levels(t, out, p2e, 3.3)
    assert p == pytest.approx(1 / 3, rel=1e-6)
    assert v2 == pytest.approx(1.095, abs=1e-9) and v1 == pytest.approx(1.12, abs=1e-9)


def test_swq_levels_bad():
    t, out, p2e = swq_wave()
    with pytest.raises(BenchError, match="P2E falls"):
        mb.swq_levels(t, out, np.zeros_like(p2e), 3.3)
    with pytest.raises(BenchError, match="ends at"):
        m = t < 4.2 * T
        mb.swq_levels(t[m], out[m], p2e[m], 3.3)
    with pytest.raises(BenchError, match="not near VCMI"):
        mb.swq_levels(t, out + 0.5, p2e, 3.3)


NETLIST = """.subckt rv_array A B
XCH X OUT cap_cmim w=26.5u l=26.5u m=1
CWB B VSS 100f
.ends rv_array
.subckt rv_ota A B
XCC nz OUT cap_cmim w=51.6u l=51.6u m=1
.ends rv_ota
"""
RAMVOX = "CWX X VSS 50f\nCWBP BUSP VSS 100f\n"


def test_sizes_known_and_missing():
    s = mb.sizes(NETLIST, RAMVOX)
    assert (s["ch_w"], s["ch_l"], s["cc_w"], s["cc_l"]) == (26.5, 26.5, 51.6, 51.6)
    assert s["cwb"] == pytest.approx(100e-15) and s["cwx"] == pytest.approx(50e-15) and s["cwbus"] == pytest.approx(100e-15)
    with pytest.raises(BenchError, match="rv_ota"):
        mb.sizes(NETLIST.split(".subckt rv_ota")[0], RAMVOX)
    with pytest.raises(BenchError, match="XCH"):
        mb.sizes(NETLIST.replace("XCH", "XCX"), RAMVOX)
    with pytest.raises(BenchError, match="CWX"):
        mb.sizes(NETLIST, "CWBP BUSP VSS 100f\n")


def levels_out(levels, p=1 / 3, first=0.8):
    """The model's OUT for the levels stream with one code-0 period before it: each code's recursion."""
    codes = [0] + stair.stream(levels_post.SETTLE, levels_post.SAMPLES)
    y, out = first, []
    for k in codes:
        y = p * y + (1 - p) * levels[k]
        out.append(y)
    return np.array(out)


def test_model_levels_and_compare():
    want = {k: 0.65 + k / 7 + 0.0177 for k in range(15)}
    got, pmax = levels_bench.model_levels(levels_out(want))
    assert pmax == pytest.approx(1 / 3, rel=1e-6)
    for k in range(15):
        assert got[k] == pytest.approx(want[k], abs=1e-9)
    trans = dict(want)
    trans[9] += 0.4e-3
    trans[3] -= 0.7e-3
    err, code = levels_bench.compare(trans, got)
    assert err == pytest.approx(0.7, abs=1e-6) and code == 3
    err2, code2 = levels_bench.compare(got, trans)          # both orders
    assert err2 == pytest.approx(err) and code2 == 3


def test_model_levels_short_and_codes_differ():
    want = {k: 0.65 + k / 7 for k in range(15)}
    with pytest.raises(ValueError, match="no period"):
        levels_bench.model_levels(levels_out(want)[:-3])
    with pytest.raises(ValueError, match="codes differ"):
        levels_bench.compare(want, {k: v for k, v in want.items() if k != 5})
    assert math.isfinite(levels_bench.compare(want, want)[0])


# ---- the corner's characterisation ------------------------------------------------------------------------
def qx_wave(qx=lambda v: -6e-15 - 1e-15 * (v - 1.65) ** 2, ch=1.06e-12, cwx=50e-15, resid=20e-6, vdd=3.3):
    """OUT and X of the core run: transfers 1 .. 3 at VCMI, then one a code of SWQ_CODES by the recursion. At the end
    of phase 2 X lies resid above VCMI (the op-amp not quite settled); in phase 1 X is back at VCMI and OUT has moved
    so that X's node gained qx(OUT2): CH ((X1 - OUT1) - (X2 - OUT2)) + CWX (X1 - X2) = qx."""
    n = mb.SWQ_TRANSFERS + len(mb.SWQ_CODES)
    t = np.arange(0, (n + 1.3) * T, 0.5e-9)
    p2e = np.zeros_like(t)
    out = np.full_like(t, mb.VCMI)
    x = np.full_like(t, mb.VCMI)
    y = mb.VCMI
    want = []
    for k in range(1, n + 1):
        code = mb.SWQ_CODES[k - mb.SWQ_TRANSFERS - 1] if k > mb.SWQ_TRANSFERS else None
        lev = mb.VCMI if code is None else mb.VREFN + code / 14 * (mb.VREFP - mb.VREFN)
        rise, fall = k * T + 190e-9, (k + 1) * T + 5e-9
        p2e[(t >= rise) & (t < fall)] = vdd
        y = y / 3 + 2 / 3 * lev
        m2 = (t >= rise + 10e-9) & (t < fall)
        out[m2], x[m2] = y, mb.VCMI + resid
        q = qx(y)
        # phase 1: X at VCMI, (X - OUT) changed by (q - CWX (X1 - X2)) / CH
        o1 = mb.VCMI - ((mb.VCMI + resid - y) + (q + cwx * resid) / ch)
        m1 = t >= fall
        out[m1], x[m1] = o1, mb.VCMI
        if code is not None:
            want.append((y, q))
    return t, out, x, p2e, sorted(want)


def test_qx_table_known():
    t, out, x, p2e, want = qx_wave()
    o2, q = mb.qx_table(t, out, x, p2e, 3.3, 1.06e-12, 50e-15)
    assert o2 == pytest.approx([w[0] for w in want], abs=1e-9)
    assert q == pytest.approx([w[1] for w in want], abs=1e-20)
    assert o2[0] < 0.7 and o2[-1] > 2.6
    assert all(b > a for a, b in zip(o2, o2[1:]))


def test_qx_table_bad():
    t, out, x, p2e, _ = qx_wave()
    with pytest.raises(BenchError, match="P2E falls"):
        mb.qx_table(t, out, x, np.where(t < 8 * T, p2e, 0.0), 3.3, 1.06e-12, 50e-15)
    with pytest.raises(BenchError, match="ends at"):
        m = t < t[-1] - 0.2 * T
        mb.qx_table(t[m], out[m], x[m], p2e[m], 3.3, 1.06e-12, 50e-15)
    # a dead stage: OUT flat
    with pytest.raises(BenchError, match="does not cover"):
        mb.qx_table(t, np.full_like(out, 1.1), x, p2e, 3.3, 1.06e-12, 50e-15)
    # X off VCMI: the op-amp does not hold its input
    with pytest.raises(BenchError, match="does not cover|X does not sit"):
        mb.qx_table(t, out, x + 0.2, p2e, 3.3, 1.06e-12, 50e-15)


def test_swq_stim():
    s = mb.swq_stim()
    assert "VRP vrefp 0 PWL(0 0 20n 1.1" in s and s.count("VDS") == 14
    # unit 13 is selected only by code 14, unit 0 from code 3 on (SWQ_CODES starts 0, 0, 0, 3)
    line0 = next(ln for ln in s.splitlines() if ln.startswith("VDS0 "))
    line13 = next(ln for ln in s.splitlines() if ln.startswith("VDS13 "))
    at0 = float(line0.split()[5])
    assert at0 == pytest.approx((mb.SWQ_TRANSFERS + 3 + 0.5) * T + 1e-9, rel=1e-6)
    assert float(line13.split()[5]) == pytest.approx((mb.SWQ_TRANSFERS + mb.SWQ_CODES.index(14) + 0.5) * T + 1e-9,
                                                     rel=1e-6)
    assert ".csparam tstop=" in s


def good_char():
    return {"corner": "tt", "q_sw_c": 13e-15, "qx_out_v": [0.66, 1.1, 1.65, 2.2, 2.62],
            "qx_c": [-6e-15, -6.1e-15, -6.05e-15, -6.1e-15, -6e-15], "v2_ch_opamp": 3.6e-9,
            "cn_f_hz": [10.0, 100.0, 1e3, 1e4, 4e4], "cn_psd_v2_hz": [4e-12, 4e-13, 4e-14, 1e-14, 1e-14]}


def test_check_char_and_dev():
    c = good_char()
    assert mb.check_char(dict(c), "x") == c
    for change, msg in ((lambda d: d.pop("qx_c"), "missing qx_c"),
                        (lambda d: d.update(qx_c=d["qx_c"][:-1]), "equal length"),
                        (lambda d: d.update(qx_out_v=d["qx_out_v"][::-1]), "strictly increasing"),
                        (lambda d: d.update(qx_out_v=[1.0, 1.1, 1.2, 1.3, 1.4]), "not the swing"),
                        (lambda d: d.update(cn_psd_v2_hz=[1e-14, float("nan"), 1e-14, 1e-14, 1e-14]), "finite"),
                        (lambda d: d.update(q_sw_c="13f"), "q_sw_c")):
        d = dict(c)
        change(d)
        with pytest.raises(BenchError, match=msg):
            mb.check_char(d, "x")
    # the same characterisation: no difference; q_x 1 fC higher everywhere: 1 fC / CH
    assert mb.char_dev_uv(c, c, 2.14e-12, 1.06e-12) == 0.0
    d = dict(c, qx_c=[q + 1e-15 for q in c["qx_c"]])
    assert mb.char_dev_uv(d, c, 2.14e-12, 1.06e-12) == pytest.approx(1e-15 / 1.06e-12 * 1e6, rel=1e-9)
    # the continuous noise's density 4 times: its in-band rms doubles
    import rvmeas
    vn = rvmeas.integrate_noise(np.array(c["cn_f_hz"]), np.sqrt(c["cn_psd_v2_hz"]), 20.0, 20e3)
    d = dict(c, cn_psd_v2_hz=[4 * s for s in c["cn_psd_v2_hz"]])
    assert mb.char_dev_uv(d, c, 2.14e-12, 1.06e-12) == pytest.approx(vn * 1e6, rel=1e-9)


def test_load_char(tmp_path, monkeypatch):
    monkeypatch.setattr(mb, "CHAR_DIR", tmp_path)
    monkeypatch.setattr(mb, "ROOT", tmp_path.parent)
    with pytest.raises(BenchError, match="missing"):
        mb.load_char("tt")
    (tmp_path / "tt.json").write_text("{not json")
    with pytest.raises(BenchError, match="not valid JSON"):
        mb.load_char("tt")
    import json
    (tmp_path / "tt.json").write_text(json.dumps(dict(good_char(), corner="ff_cold")))
    with pytest.raises(BenchError, match="not tt"):
        mb.load_char("tt")
    (tmp_path / "tt.json").write_text(json.dumps(good_char()))
    assert mb.load_char("tt")["q_sw_c"] == 13e-15


def test_band_sndr_counts_the_whole_band():
    # a tone and the continuous noise alone: the SNDR over 20 Hz..20 kHz is the tone's power over the density's
    # integral there, although py/sndr.py's own figure leaves out the bins below 172 Hz and around the tone
    import model_run
    n = 1 << 16
    amp = 0.89
    f_sig = 23 * mb.FS / n
    x = amp * np.sin(2 * np.pi * 23 * np.arange(n) / n)
    # (the noise power averaged over 8 seeds: one record's in-band estimate scatters by about 10 %)
    # (the 1/f density at 50 points a decade, as the noise bench's .noise gives it: the integral is linear between
    # points, the generator log-log)
    fg = list(np.logspace(1, math.log10(4e4), 181))
    for psd, want_v2 in (([1e-14] * 181, 1e-14 * (20e3 - 20)), ([4e-11 / f for f in fg], 4e-11 * math.log(1e3))):
        got, gaps = [], []
        for seed in range(8):
            p = {"noise": 1, "noise_seed": seed, "fs_hz": mb.FS, "cn_f_hz": fg, "cn_psd_v2_hz": psd}
            rec = x + model_run.continuous_noise(p, n)
            s, s_fft, excl = mb.band_sndr(rec, p, f_sig)
            assert s <= s_fft and excl > 0
            got.append(10 ** (-s / 10))
            gaps.append(s_fft - s)
        s = -10 * math.log10(np.mean(got))
        assert s == pytest.approx(10 * math.log10(amp ** 2 / 2 / want_v2), abs=0.3)
    # 1/f: the FFT figure leaves out the flicker below bin 4 (ln(172/20) of ln(1000) of its power)
    assert min(gaps) > 1.0
    # noise off: nothing added back
    p["noise"] = 0
    s, s_fft, excl = mb.band_sndr(x + 1e-6 * np.sin(2 * np.pi * 300 * np.arange(n) / n), p, f_sig)
    assert s == s_fft and excl == 0
