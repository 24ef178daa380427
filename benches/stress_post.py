#!/usr/bin/env python3
"""Post-processing of benches/stress.sp (design review F5, R17).

Reads the deck as run (run.sp, with the subcircuits it writes out: the stage's ramvox and ramvox_core) and the cells
that signoff supplied (cells.spice) from the run folder, flattens the hierarchy from the top-level instances down to
every sg13_hv MOS device inside an rv_bsw or an rv_clkgen (with its rv_ls), at any depth, to find its drain, gate
and source nets, reads stress.raw (ngspice binary raw) and prints, over t >= 100 ns (after the stage's 50 ns supply
ramp):
  vgs_max, vgd_max, vds_max          largest |Vgs|, |Vgd|, |Vds| over every device of both blocks
  *_bsw, *_clk                       the same per block (rv_bsw: both instances; rv_clkgen with its rv_ls)
  vg_boot_max                        largest gate-to-channel voltage (gate minus the lower of source and drain) of
                                     any NMOS whose gate is a bootstrapped switch's gate G
  vboost_max                         largest CBT - CBB (the boost capacitor's voltage)
  devices_past_rating                how many devices see more than the kit's 3.3 V across any terminal pair
and, as notes, the device and time of each maximum, and every device and voltage past 3.3 V with its largest
value, when, and how long it stays above (review R17). A missing file or node, a raw file that is garbled (not an
ngspice binary raw file, an unreadable header), truncated or holds a non-finite value in a node or the time, a run
shorter than the deck's 20 periods, and a bootstrapped gate that does not switch (swing under 1 V: a flat run would
print small stresses that pass) print stress_failed (the reason also on stderr) and exit 1 (review R5).
Known-answer tests: tests/test_post_stress.py.
"""
import os
import re
import sys

import numpy as np

T_FROM = 100e-9
T_END = 20 / 2.8224e6    # the deck's .tran
RATING = 3.3             # V, the kit's gate rating, taken for every terminal pair
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
BLOCKS = {"rv_bsw": "bsw", "rv_clkgen": "clk"}


MIN_GATE_SWING = 1.0


def fail(msg):
    print(f"stress_failed: {msg}")
    print(f"stress_post: error: {msg}", file=sys.stderr)
    print("stress_ok = 0")
    sys.exit(1)


def logical_lines(path):
    out = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip("\n")
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return [l.lower() for l in out]


def read_subckts(lines):
    subs, cur = {}, None
    for l in lines:
        tok = l.split()
        if tok[0] == ".subckt":
            cur = tok[1]
            subs[cur] = {"ports": [t for t in tok[2:] if "=" not in t], "body": []}
        elif tok[0] == ".ends":
            cur = None
        elif cur is not None:
            subs[cur]["body"].append(l)
    return subs


def inst_parts(l):
    tok = [t for t in re.split(r"\s+", l) if t]
    pos = [t for t in tok[1:] if "=" not in t]
    return tok[0], pos[:-1], pos[-1]


def top_lines(lines):
    """The lines of a deck outside its .subckt definitions."""
    out, depth = [], 0
    for l in lines:
        tok = l.split()
        if tok[0] == ".subckt":
            depth += 1
        elif tok[0] == ".ends":
            depth -= 1
        elif depth == 0:
            out.append(l)
    return out


def flatten(lines, subs, prefix, netmap, devs, block=None):
    """Every MOS device below LINES inside a block of BLOCKS (the nearest one names it), with its nets."""
    for l in lines:
        if not l.startswith("x"):
            continue
        name, nets, model = inst_parts(l)
        full = prefix + name
        mapped = [netmap.get(n, (prefix + n) if prefix else n) for n in nets]
        if model in MOS:
            if block is not None:
                d, g, s = mapped[0], mapped[1], mapped[2]
                devs.append((full, model, d, g, s, block))
        elif model in subs:
            sub = subs[model]
            nm = dict(zip(sub["ports"], mapped))
            flatten(sub["body"], subs, full + ".", nm, devs, BLOCKS.get(model, block))


def read_raw(path):
    with open(path, "rb") as f:
        data = f.read()
    k = data.find(b"Binary:\n")
    if k < 0:
        fail("stress.raw is not a binary raw file")
    head = data[:k].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    invars = False
    for h in head:
        try:
            if h.startswith("No. Variables:"):
                nvar = int(h.split(":")[1])
            elif h.startswith("No. Points:"):
                npts = int(h.split(":")[1])
            elif h.startswith("Variables:"):
                invars = True
            elif invars and h.strip():
                n = h.split()[1].lower()
                if n.startswith("v(") and n.endswith(")"):
                    n = n[2:-1]
                names.append(n)
        except (ValueError, IndexError):
            fail(f"stress.raw: unreadable header line {h!r}")
    if nvar is None or npts is None or nvar < 1 or npts < 1 or len(names) != nvar:
        fail(f"stress.raw: header names {len(names)} variables of {nvar}, {npts} points")
    arr = np.frombuffer(data[k + 8:k + 8 + (len(data) - k - 8) // 8 * 8], dtype="<f8")
    if arr.size < nvar * npts:
        fail(f"stress.raw truncated: {arr.size} values of {nvar * npts}")
    arr = arr[:nvar * npts].reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    for f in ("run.sp", "cells.spice", "stress.raw"):
        if not os.path.exists(os.path.join(d, f)):
            fail(f"{f} missing in {d}")
    run = logical_lines(os.path.join(d, "run.sp"))
    subs = read_subckts(logical_lines(os.path.join(d, "cells.spice")) + run)
    devs = []
    flatten(top_lines(run), subs, "", {}, devs)
    if sum(1 for x in devs if x[5] == "bsw") < 2 * 10 or sum(1 for x in devs if x[5] == "clk") < 20:
        fail(f"too few devices found ({len(devs)})")
    w = read_raw(os.path.join(d, "stress.raw"))
    t = w.get("time")
    if t is None or not np.all(np.isfinite(t)) or t[-1] < T_END * (1 - 1e-6):
        fail(f"no time vector, a non-finite time, or run too short (the deck runs to {T_END * 1e6:.3f} us)")
    m = t >= T_FROM

    def v(n):
        if n in ("0", "gnd"):
            return np.zeros(m.sum())
        if n not in w:
            fail(f"node {n} not in stress.raw")
        x = w[n][m]
        if not np.all(np.isfinite(x)):
            fail(f"node {n} not finite")
        return x
    tm = t[m]
    switches = sorted({x[0].rsplit(".", 1)[0] for x in devs if x[5] == "bsw"})
    for inst in switches:
        swing = float(np.ptp(v(f"{inst}.g")))
        if swing < MIN_GATE_SWING:
            fail(f"{inst}'s gate G swings {swing:.3f} V (under {MIN_GATE_SWING:g} V): the switch is never clocked")
    res = {}
    over = []
    dt = np.diff(tm)
    for full, model, dn, gn, sn, blk in devs:
        vd, vg, vs = v(dn), v(gn), v(sn)
        for key, arr in (("vgs", np.abs(vg - vs)), ("vgd", np.abs(vg - vd)), ("vds", np.abs(vd - vs))):
            i = int(np.argmax(arr))
            if arr[i] > RATING:
                above = (arr[1:] > RATING) | (arr[:-1] > RATING)
                over.append((full, key, arr[i], tm[i], float(np.sum(dt[above]))))
            for scope in (key, f"{key}_{blk}"):
                if scope not in res or arr[i] > res[scope][0]:
                    res[scope] = (arr[i], full, tm[i])
        if blk == "bsw" and model.endswith("nmos") and gn.endswith(".g"):
            arr = vg - np.minimum(vs, vd)
            i = int(np.argmax(arr))
            if "vg_boot" not in res or arr[i] > res["vg_boot"][0]:
                res["vg_boot"] = (arr[i], full, tm[i])
    for inst in switches:
        arr = v(f"{inst}.cbt") - v(f"{inst}.cbb")
        i = int(np.argmax(arr))
        if "vboost" not in res or arr[i] > res["vboost"][0]:
            res["vboost"] = (arr[i], inst, tm[i])
    order = ["vgs", "vgd", "vds", "vgs_bsw", "vgd_bsw", "vds_bsw", "vgs_clk", "vgd_clk", "vds_clk", "vg_boot", "vboost"]
    for k in order:
        if k not in res:
            fail(f"no figure {k}")
    for k in order:
        val, dev, when = res[k]
        print(f"note: {k}_max {val:.4f} V at {dev}, t = {when * 1e9:.2f} ns")
    # the bootstrapped switches' devices, one by one
    for full, model, dn, gn, sn, blk in devs:
        if blk == "bsw":
            vd, vg, vs = v(dn), v(gn), v(sn)
            print(f"note: {full:12s} |vgs| {np.abs(vg - vs).max():.3f} |vgd| {np.abs(vg - vd).max():.3f} "
                  f"|vds| {np.abs(vd - vs).max():.3f}")
    for full, key, val, when, dur in sorted(over, key=lambda x: -x[2]):
        print(f"note: past {RATING:g} V: {full} |{key}| {val:.4f} V at t = {when * 1e9:.2f} ns, "
              f"above {RATING:g} V for {dur * 1e9:.2f} ns of the run")
    print(f"devices_checked = {len(devs)}")
    print(f"devices_past_rating = {len({x[0] for x in over})}")
    for k in order:
        print(f"{k}_max = {res[k][0]:.4f}")
    print("stress_ok = 1")


if __name__ == "__main__":
    main()
