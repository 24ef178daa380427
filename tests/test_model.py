"""Known-answer tests of the real-number model (model/rv_model.sv through py/model_run.py) and its runner."""
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "py"))
import dwa_ref  # noqa: E402
import model_run as mr  # noqa: E402
import sndr  # noqa: E402

NOMINAL = os.path.join(HERE, "cases", "model_params_nominal.json")
TONE = os.path.join(HERE, "cases", "tone_m1dbfs_1k.codes")
K_B = 1.380649e-23


@pytest.fixture(scope="module")
def wd(tmp_path_factory):
    d = str(tmp_path_factory.mktemp("model"))
    mr.compile_model(d)
    return d


def nominal():
    return mr.load_params(NOMINAL)


def ideal(**over):
    """Equal units, no offset, q_sw 0, noise off, GBW and slew too large to leave a residue."""
    p = nominal()
    p.update(cu_f=[153e-15] * 14, q_sw_c=0.0, xdc_out_v=[0.0, 3.3], xdc_x_v=[p["vcmi"]] * 2,
             gbw_hz=1e15, sr_pos_v_s=1e15, sr_neg_v_s=1e15, c_ron_f=0.0, qx_out_v=[1.65], qx_c=[0.0], noise=0,
             cn_psd_v2_hz=[0.0] * len(p["cn_f_hz"]))
    p.update(over)
    return p


def reference(p, codes):
    """Python recursion of the charge balance with X = VCMI (no offset, infinite gain) and sel from dwa_ref."""
    c = np.array(p["cu_f"])
    sumc, ch = c.sum(), p["ch_f"]
    dwa = dwa_ref.DWA()
    for _ in range(4):
        dwa.clock(0, rst=True)
    v = p["vcmi"]
    out = []
    for k in codes:
        sel = np.array(dwa_ref.sel_bits(dwa.clock(int(k))))
        a = np.where(sel == 1, p["vrefp"], p["vrefn"])
        v = ((c * a).sum() + ch * v - p["q_sw_c"]) / (sumc + ch)
        out.append(v)
    return np.array(out)


# ---- levels ------------------------------------------------------------------------------------------
def test_ideal_levels(wd):
    p = ideal()
    lev = mr.model_levels(p, wd)
    assert np.max(np.abs(lev - mr.ideal_levels(p))) < 1e-6


def test_unit_mismatch(wd):
    # unit 5 1 % large: each unit is used k times in a rotation, so the rotation mean is Vlev(k) (shift 0);
    # each period follows the recursion with the DWA's selection (ripple up to about 1/14 % of a step)
    p = ideal()
    p["cu_f"][5] *= 1.01
    lev = mr.model_levels(p, wd)
    assert np.max(np.abs(lev - mr.ideal_levels(p))) < 1e-6
    codes = np.repeat(np.arange(15), 29)
    _, out, _ = mr.run_model(p, codes, wd)
    ref = reference(p, codes)
    assert np.max(np.abs(out - ref)) < 1e-8
    ripple = out.reshape(15, 29)[:, -14:]
    assert np.ptp(ripple[1]) > 1e-4           # code 1: the large unit's period stands out
    assert np.ptp(ripple[0]) < 1e-8 and np.ptp(ripple[14]) < 1e-8


def test_q_sw_shift(wd):
    q = 1e-15
    p = ideal(q_sw_c=q)
    lev = mr.model_levels(p, wd)
    shift = lev - mr.ideal_levels(p)
    assert np.max(np.abs(shift - (-q / sum(p["cu_f"])))) < 1e-6


def test_q_x_shift(wd):
    # S_X's charge on X as it opens moves OUT in phase 1 by -q_x/CH; CH carries it into the next transfer, so a
    # static code settles -(q_sw + q_x)/SumC off its level in phase 2
    q, qx = 10e-15, -25e-15
    p = ideal(q_sw_c=q, qx_c=[qx])
    lev = mr.model_levels(p, wd)
    shift = lev - mr.ideal_levels(p)
    assert np.max(np.abs(shift - (-(q + qx) / sum(p["cu_f"]) - qx / p["ch_f"]))) < 1e-6


def test_q_x_table_bends_the_levels(wd):
    # q_x against OUT, linear between its points and held beyond them: each level moves by -q_x(OUT2) (1/CH + 1/SumC),
    # OUT2 the end of phase 2, which itself lies -q_x(OUT2)/SumC off the level (solved here by iteration)
    pts = [0.65, 1.15, 1.65, 2.15, 2.65]
    qs = [-20e-15, -20.1e-15, -19.95e-15, -20.1e-15, -20e-15]
    p = ideal(qx_out_v=pts[1:], qx_c=qs[1:])
    lev = mr.model_levels(p, wd)
    ideal_lev = mr.ideal_levels(p)
    k = 1 / p["ch_f"] + 1 / sum(p["cu_f"])
    o2 = ideal_lev.copy()
    for _ in range(20):
        o2 = ideal_lev - np.interp(o2, pts[1:], qs[1:]) / sum(p["cu_f"])
    want = -np.interp(o2, pts[1:], qs[1:]) * k
    assert np.max(np.abs(lev - ideal_lev - want)) < 1e-7
    # held beyond the table: codes 0..3 all take q_x(1.15 V)
    assert np.allclose((lev - ideal_lev)[:4], 20.1e-15 * k, atol=1e-9)


def test_select_edge_charge(wd):
    # code 7 under DWA swaps two disjoint halves every period: 7 bits rise and 7 fall before each sample;
    # code 14 has no edges
    qr, qf = 0.3e-15, -0.1e-15
    p = ideal(q_rise_c=qr, q_fall_c=qf)
    lev = mr.ideal_levels(p)
    for k, edges in ((7, 7 * qr + 7 * qf), (14, 0.0)):
        _, out, _ = mr.run_model(p, [k] * 60, wd)
        assert abs(out[30:44].mean() - lev[k] + edges / sum(p["cu_f"])) < 1e-6


def test_xdc_offset_and_gain(wd):
    # X = VCMI + 2 mV: every level 2 mV up; X = VCMI + off - (OUT - 1.65)/A: OUT = (L + off + 1.65/A)/(1 + 1/A)
    p = ideal(xdc_out_v=[0.0, 3.3], xdc_x_v=[1.102, 1.102])
    lev = mr.model_levels(p, wd)
    assert np.max(np.abs(lev - mr.ideal_levels(p) - 2e-3)) < 1e-6
    a, off = 1000.0, -1e-3
    xs = [0.0, 1.65, 3.3]
    p = ideal(xdc_out_v=xs, xdc_x_v=[p["vcmi"] + off - (v - 1.65) / a for v in xs])
    lev = mr.model_levels(p, wd)
    expect = (mr.ideal_levels(p) + off + 1.65 / a) / (1 + 1 / a)
    assert np.max(np.abs(lev - expect)) < 1e-6


def test_levels_too_few_periods(wd):
    with pytest.raises(ValueError, match="do not settle"):
        mr.model_levels(ideal(), wd, periods=20)


# ---- dynamics ----------------------------------------------------------------------------------------
def test_step_pole(wd):
    p = ideal()
    codes = [0] * 20 + [14] * 20
    _, out, _ = mr.run_model(p, codes, wd)
    pole = p["ch_f"] / (p["ch_f"] + sum(p["cu_f"]))
    v14 = p["vrefp"]
    # first transfer: V = p V0 + (1 - p) Vlev(14)
    assert out[20] == pytest.approx(pole * out[19] + (1 - pole) * v14, abs=1e-8)
    ratios = (out[21:26] - v14) / (out[20:25] - v14)
    assert ratios == pytest.approx([pole] * 5, rel=1e-6)


def test_settling_exponential(wd):
    # no slew: the residue is step * exp(-t_settle / tau), tau = 1/(2 pi beta GBW) + Ron c_ron
    tau_amp, ron, c_ron = 40e-9, 1000.0, 5e-12
    p = ideal(t_settle_s=165e-9, beta=0.25, gbw_hz=1 / (2 * math.pi * 0.25 * tau_amp),
              ron_out_v=[1.0], ron_ohm=[ron], c_ron_f=c_ron)
    codes = [0] * 20 + [14] * 3
    _, out, _ = mr.run_model(p, codes, wd)
    _, ref, _ = mr.run_model(ideal(), codes, wd)
    tau = tau_amp + ron * c_ron
    step = ref[20] - ref[19]
    assert ref[20] - out[20] == pytest.approx(step * math.exp(-165e-9 / tau), rel=1e-6)
    # the charge on CH is not affected: the next period's target is the ideal one
    step2 = ref[21] - ref[20]
    assert ref[21] - out[21] == pytest.approx(step2 * math.exp(-165e-9 / tau), rel=1e-6)


def test_settling_slew(wd):
    # slew for the whole phase: residue = step - SR t_settle (rising) and the same with sr_neg (falling)
    p = ideal(sr_pos_v_s=5e6, sr_neg_v_s=4e6, t_settle_s=100e-9)
    codes = [0] * 20 + [14] + [0] * 20 + [0]
    _, out, _ = mr.run_model(p, codes[:21], wd)
    _, ref, _ = mr.run_model(ideal(), codes[:21], wd)
    assert ref[20] - out[20] == pytest.approx((ref[20] - ref[19]) - 5e6 * 100e-9, rel=1e-6)
    codes = [14] * 20 + [0]
    _, out, _ = mr.run_model(p, codes, wd)
    _, ref, _ = mr.run_model(ideal(), codes, wd)
    assert out[20] - ref[20] == pytest.approx((ref[19] - ref[20]) - 4e6 * 100e-9, rel=1e-6)


def test_rc_filter(wd):
    p = ideal()
    codes = [0] * 5 + [14] * 10 + [3] * 10
    _, out, aout = mr.run_model(p, codes, wd)
    k = 1 - math.exp(-1 / p["fs_hz"] / (p["rcf_r_ohm"] * (p["rcf_c_f"] + p["cload_f"])))
    assert aout[1:] == pytest.approx(aout[:-1] + (out[1:] - aout[:-1]) * k, abs=2e-9)


# ---- noise -------------------------------------------------------------------------------------------
def test_noise_repeats(wd):
    p = ideal(noise=1, noise_seed=99)
    codes = [7] * 500
    a = mr.run_model(p, codes, wd)
    b = mr.run_model(p, codes, wd)
    assert np.array_equal(a[1], b[1]) and np.array_equal(a[2], b[2])
    c = mr.run_model(ideal(noise=1, noise_seed=100), codes, wd)
    assert not np.array_equal(a[1], c[1])
    off = mr.run_model(ideal(), codes, wd)
    assert np.ptp(off[1][50:]) < 1e-12 and np.std(a[1][50:]) > 1e-6


def test_noise_budget(wd):
    # static code, ideal units: AOUT's in-band noise against the budget of doc/design.md
    p = ideal(noise=1, noise_seed=12345)
    n, skip = 1 << 15, 64
    _, _, aout = mr.run_model(p, [7] * (n + skip), wd)
    meas = sndr.inband_noise_rms(aout[skip:], p["fs_hz"])
    kt = K_B * (p["temp_c"] + 273.15)
    sumc, ch, cb, v2 = sum(p["cu_f"]), p["ch_f"], p["cb_f"], p["v2_ch_opamp"]
    var = kt * (sumc + cb) / sumc ** 2 + kt * (1 / sumc + 1 / ch) + v2 * (1 + ch / sumc) ** 2
    budget = math.sqrt(var * 40e3 / p["fs_hz"])
    print(f"in-band noise {meas * 1e6:.2f} uV rms, budget {budget * 1e6:.2f} uV rms")
    assert meas == pytest.approx(budget, rel=0.2)


def test_continuous_noise_density(wd):
    # the continuous noise alone (the sampled terms at 0.01 K): AOUT's in-band noise is the density's integral from
    # 400 Hz, where the density starts (above the 4 bins that the measurement leaves out, so that none of it leaks
    # from there), to 20 kHz; white, then 1/f
    n, skip = 1 << 15, 64
    fs = 2.8224e6
    for psd, want2 in (([1e-14, 1e-14], 1e-14 * (20e3 - 400)), ([4e-11 / 400, 4e-11 / 1e5], 4e-11 * math.log(20e3 / 400))):
        p = ideal(noise=1, noise_seed=7, temp_c=-273.14, cn_f_hz=[400.0, 1e5], cn_psd_v2_hz=psd)
        _, _, aout = mr.run_model(p, [7] * (n + skip), wd)
        meas = sndr.inband_noise_rms(aout[skip:], fs)
        assert meas == pytest.approx(math.sqrt(want2), rel=0.1)
    # the sequence itself: seeded, repeatable, zero with noise off
    p = ideal(noise=1, noise_seed=7, cn_psd_v2_hz=[1e-14] * len(nominal()["cn_f_hz"]))
    assert np.array_equal(mr.continuous_noise(p, 1000), mr.continuous_noise(p, 1000))
    assert not np.any(mr.continuous_noise(ideal(), 1000))


# ---- the -1 dBFS stream ------------------------------------------------------------------------------
def test_tone_sndr_nominal(wd):
    codes = mr.read_codes(TONE)
    assert len(codes) == 1 << 16
    t0 = time.time()
    s, amp = mr.model_sndr(NOMINAL, codes, wd, cycles=23)
    dt = time.time() - t0
    print(f"nominal -1 dBFS: SNDR {s:.2f} dB, amplitude {amp:.5f} V, 2^16 periods in {dt:.1f} s")
    assert s > 85.0
    assert amp == pytest.approx(10 ** (-1 / 20), rel=0.01)


# ---- the runner's checks -----------------------------------------------------------------------------
def write_json(tmp_path, d, name="p.json"):
    f = tmp_path / name
    f.write_text(json.dumps(d))
    return str(f)


def raw_nominal():
    with open(NOMINAL) as fh:
        return json.load(fh)


@pytest.mark.parametrize("change, msg", [
    (lambda d: d.pop("ch_f"), "missing key.*ch_f"),
    (lambda d: d.update(cf_extra=1.0), "unknown key.*cf_extra"),
    (lambda d: d.update(gbw_hz="60MHz"), "gbw_hz: not a number"),
    (lambda d: d.update(beta=True), "beta: not a number"),
    (lambda d: d.update(cu_f=d["cu_f"][:13]), "cu_f: expected 14"),
    (lambda d: d.update(xdc_out_v=d["xdc_out_v"][::-1]), "xdc_out_v: must be strictly increasing"),
    (lambda d: d.update(ron_ohm=d["ron_ohm"][:-1]), "lengths differ"),
    (lambda d: d.update(noise=2), "noise: expected 0 or 1"),
    (lambda d: d.update(seed=1.5), "seed: expected an integer"),
    (lambda d: d.update(corner=3), "corner: expected a non-empty string"),
    (lambda d: d.update(ch_f=-1e-12), "ch_f: must be > 0"),
])
def test_bad_param_files(tmp_path, change, msg):
    d = raw_nominal()
    change(d)
    with pytest.raises(mr.ParamError, match=msg):
        mr.load_params(write_json(tmp_path, d))


def test_nonfinite_and_garbled_files(tmp_path):
    d = raw_nominal()
    f = tmp_path / "nan.json"
    f.write_text(json.dumps(d).replace('"vcmi": 1.1', '"vcmi": NaN'))
    with pytest.raises(mr.ParamError, match="non-finite"):
        mr.load_params(str(f))
    g = tmp_path / "garbled.json"
    g.write_text(json.dumps(d)[:-20])
    with pytest.raises(mr.ParamError, match="not valid JSON"):
        mr.load_params(str(g))
    with pytest.raises(mr.ParamError, match="no such parameter file"):
        mr.load_params(str(tmp_path / "none.json"))
    p = nominal()
    p["vrefp"] = float("inf")
    with pytest.raises(mr.ParamError, match="vrefp: not finite"):
        mr.check_params(p)


def test_bad_codes(wd):
    for bad in ([], [0, 15], [1.5], [-1]):
        with pytest.raises(ValueError):
            mr.run_model(ideal(), bad, wd)


def test_truncated_or_spoiled_output(wd, tmp_path):
    p = ideal()
    codes = np.array([0, 14, 7])
    sent = mr.param_lines(p)
    head = "".join(f"# param {k} {v}\n" for k, v in sent)
    good = head + "0 0 1.0 1.0\n1 14 2.0 1.5\n2 7 1.6 1.55\n# done 3 periods\n"
    f = tmp_path / "o.txt"
    f.write_text(good)
    code, out, aout = mr.parse_output(str(f), codes, sent)
    assert list(out) == [1.0, 2.0, 1.6]
    for spoiled, msg in [
        (head + "0 0 1.0 1.0\n1 14 2.0 1.5\n", "truncated"),
        (head + "0 0 1.0 1.0\n1 14 2.0 1.5\n2 7 nan 1.55\n# done 3 periods\n", "NaN"),
        (head + "0 0 1.0 1.0\n2 14 2.0 1.5\n1 7 1.6 1.55\n# done 3 periods\n", "out of sequence"),
        (head + "0 0 1.0 1.0\n1 14 2.0 1.5\n2 7 1.6x 1.55\n# done 3 periods\n", "unparsed"),
        (re.sub(r"# param vcmi \S+", "# param vcmi 1.2", good), "parameter vcmi sent"),
        (re.sub(r"# param vrefp \S+", "# param vrefp 2.6500000000000004", good), "parameter vrefp sent"),
        (good.replace("# param ", "# param x", 1), "parameter temp_c sent"),
        (head.split("\n", 1)[1] + good[len(head):], f"echoed {len(sent) - 1} parameters"),
    ]:
        f.write_text(spoiled)
        with pytest.raises(mr.ModelError, match=msg):
            mr.parse_output(str(f), codes, sent)
    with pytest.raises(mr.ModelError, match="no output"):
        mr.parse_output(str(tmp_path / "none.txt"), codes, sent)


def test_bench_refuses_bad_files(wd, tmp_path):
    # the bench's own checks: a parameter out of order and a garbled code line stop vvp with a non-zero exit
    vvp = mr.compile_model(wd)
    sent = mr.param_lines(ideal())
    pf = tmp_path / "p.txt"
    pf.write_text("".join(f"{k} {v}\n" for k, v in [sent[1], sent[0]] + sent[2:]))
    cf = tmp_path / "c.txt"
    cf.write_text("# codes\n7\n7\n")
    nf = tmp_path / "n.txt"
    nf.write_text("0\n0\n")
    r = subprocess.run(["vvp", "-n", vvp, f"+params={pf}", f"+codes={cf}", f"+cnoise={nf}",
                        f"+out={tmp_path / 'o.txt'}"],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "expected temp_c" in r.stdout + r.stderr
    pf.write_text("".join(f"{k} {v}\n" for k, v in sent))
    cf.write_text("# codes\n7\nseven\n")
    r = subprocess.run(["vvp", "-n", vvp, f"+params={pf}", f"+codes={cf}", f"+cnoise={nf}",
                        f"+out={tmp_path / 'o.txt'}"],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "not a code" in r.stdout + r.stderr


def test_cli_run_and_levels(wd, tmp_path):
    out = tmp_path / "o.txt"
    script = os.path.join(HERE, "..", "py", "model_run.py")
    r = subprocess.run([sys.executable, script, "run", NOMINAL, os.path.join(HERE, "cases", "step_0_14_0.codes"),
                        str(out), "--workdir", wd], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "periods = 42" in r.stdout
    bad = tmp_path / "bad.json"
    bad.write_text("{}")
    r = subprocess.run([sys.executable, script, "levels", str(bad), "--workdir", wd], capture_output=True, text=True)
    assert r.returncode == 1 and "missing key" in r.stderr
