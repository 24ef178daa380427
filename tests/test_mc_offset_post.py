"""Known-answer tests of benches/mc_offset_post.py on a synthetic mc_offset.dat as benches/mc_offset.sp writes it
(`dc VS -0.45 1.55 1.0`, `wrdata mc_offset.dat v(out) v(inn) v(inp)`).

The loop gives V(INN) = 1.1 V + vos and V(OUT) = V(INN) + VS. By hand, vos = 0.5, 0.7, 0.9 mV at VS = -0.45, 0.55,
1.55 V: vos_out065_mv = 0.5, vos_mv = 0.7, vos_out265_mv = 0.9; and the same negative.
"""
import numpy as np
import pytest

from posthelp import SPOIL_MESSAGE, figures, run_post, spoil, write_columns

SWEEP = np.array([-0.45, 0.55, 1.55])


def table(vos_mv, sweep=SWEEP, out_shift=(0.0, 0.0, 0.0)):
    inn = 1.1 + np.array(vos_mv) * 1e-3
    out = inn + sweep + np.array(out_shift)
    return [("v-sweep", sweep), ("v(out)", out), ("v(inn)", inn), ("v(inp)", np.full(len(sweep), 1.1))]


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_known(tmp_path, sign):
    write_columns(tmp_path / "mc_offset.dat", table([sign * 0.5, sign * 0.7, sign * 0.9]))
    r = run_post("mc_offset_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["vos_out065_mv"] == pytest.approx(sign * 0.5, abs=1e-5)
    assert f["vos_mv"] == pytest.approx(sign * 0.7, abs=1e-5)
    assert f["vos_out265_mv"] == pytest.approx(sign * 0.9, abs=1e-5)


def test_offset_loop_out_of_range(tmp_path):
    # OUT stuck 0.3 V below 2.65 V at the top of the sweep (the op-amp out of its linear range)
    write_columns(tmp_path / "mc_offset.dat", table([0.5, 0.7, 0.9], out_shift=(0, 0, -0.3)))
    r = run_post("mc_offset_post.py", tmp_path)
    assert r.returncode != 0 and "not in its linear range" in r.stderr and r.stdout == ""


def test_offset_wrong_sweep(tmp_path):
    write_columns(tmp_path / "mc_offset.dat", table([0.5, 0.7], sweep=SWEEP[:2], out_shift=(0, 0)))
    r = run_post("mc_offset_post.py", tmp_path)
    assert r.returncode != 0 and "the sweep is" in r.stderr


def test_offset_missing_vector(tmp_path):
    write_columns(tmp_path / "mc_offset.dat", table([0.5, 0.7, 0.9])[:3])
    r = run_post("mc_offset_post.py", tmp_path)
    assert r.returncode != 0 and "lacks v(inp)" in r.stderr


@pytest.mark.parametrize("how", ["missing", "garbled", "truncated", "nan"])
def test_offset_spoiled_file(tmp_path, how):
    write_columns(tmp_path / "mc_offset.dat", table([0.5, 0.7, 0.9]))
    spoil(tmp_path / "mc_offset.dat", how)
    r = run_post("mc_offset_post.py", tmp_path)
    assert r.returncode != 0 and SPOIL_MESSAGE[how] in r.stderr and r.stdout == ""
