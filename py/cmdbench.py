"""cmdbench: what the command benches (py/noise_bench.py, py/tone_bench.py) share: signoff's environment, the kit's
OSDI lines, decks with the project's includes written out, and ngspice runs that fail loudly."""
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ramvox.limits.toml"


class BenchError(Exception):
    pass


def read_env():
    """signoff's variables for a command bench, checked: files there, numbers numeric, the corner the locked one."""
    env = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        v = os.environ.get(key, "").strip()
        if not v:
            raise BenchError(f"{key} is not set (run this bench through signoff)")
        env[key] = v
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{key}: no such file {env[key]}")
    if not Path(env["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR: no such folder {env['SIGNOFF_DIR']}")
    try:
        env["temp"] = float(env["SIGNOFF_TEMP"])
        env["vdd"] = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {env['SIGNOFF_TEMP']!r} or SIGNOFF_VDD {env['SIGNOFF_VDD']!r} is not a number")
    corners = {}
    try:
        for c in tomllib.loads(LIMITS.read_text()).get("corner", []):
            corners[c["name"]] = c
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise BenchError(f"cannot read the corners of {LIMITS}: {e}")
    c = corners.get(env["SIGNOFF_CORNER"])
    if c is None:
        raise BenchError(f"unknown corner {env['SIGNOFF_CORNER']!r} (known: {', '.join(sorted(corners))})")
    if abs(c["temp"] - env["temp"]) > 1e-6 or abs(c["vdd"] - env["vdd"]) > 1e-6:
        raise BenchError(f"corner {c['name']} is {c['vdd']} V, {c['temp']} C in {LIMITS.name}, but SIGNOFF_VDD/TEMP "
                         f"say {env['vdd']} V, {env['temp']} C")
    return env


def spiceinit():
    """The kit's OSDI lines (as signoff's own .spiceinit), with PDK_ROOT from the environment."""
    pdk_root = os.environ.get("PDK_ROOT", "").strip()
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    try:
        text = (kit / ".spiceinit").read_text()
    except OSError as e:
        raise BenchError(f"cannot read the kit's .spiceinit: {e}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for ln in text.splitlines():
        m = re.match(r"\s*osdi\s+'?([^'\s]+)'?", ln)
        if not m:
            continue
        path = m.group(1).replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
        if not Path(path).is_file():
            raise BenchError(f"the kit's OSDI file {path} is missing")
        lines.append(f"osdi {path}")
    if len(lines) == 4:
        raise BenchError(f"no osdi lines in {kit / '.spiceinit'}")
    return "\n".join(lines) + "\n"


_INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.I)


def expand(path, depth=0):
    """A project deck's lines after its title, with every `.include $ROOT/FILE` written out (as signoff does for a
    deck bench; ngspice itself does not read $ROOT) and every other $ROOT made the project's absolute path."""
    if depth > 8:
        raise BenchError(f"{path}: includes nested more than 8 deep")
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise BenchError(f"cannot read {path}: {e}")
    out = []
    for ln in lines[1 if depth == 0 else 0:]:
        m = _INCLUDE.match(ln)
        if m:
            out.extend(expand(ROOT / m.group(1), depth + 1))
        else:
            out.append(ln.replace("$ROOT", str(ROOT)))
    return out


def stdcells():
    """The kit's sg13g2_stdcell netlist (the benches' logic drivers); signoff puts the cells a deck bench uses into
    its netlist, but a command bench's netlist holds only the cells it lists."""
    pdk_root = os.environ.get("PDK_ROOT", "").strip()
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"the kit's standard-cell netlist {path} is missing")
    return path


def deck_text(env, deck, title, includes=()):
    """A whole deck for ngspice: TITLE, signoff's header and netlist, INCLUDES, then DECK written out (expand)."""
    body = [ln for ln in expand(deck) if not re.match(r"^\s*\.end\s*$", ln, re.I)]
    return "\n".join([title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      *(f".include {p}" for p in includes), *body, ".end", ""])


def _check_log(folder, deck, log, code):
    text = (folder / log).read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if re.search(r"\berror\b", ln, re.I)]
    if code != 0 or bad:
        why = bad[0] if bad else f"exit status {code}"
        raise BenchError(f"ngspice {deck} failed: {why.strip()} (see {folder / log})")
    return text


def run_ngspice(folder, deck, log):
    """ngspice -b DECK in FOLDER (its .spiceinit there), output in LOG; any error line or a non-zero exit fails."""
    return run_many([(Path(folder), deck, log)])[0]


def run_many(jobs):
    """Several ngspice runs at once, one process each: [(folder, deck, log)]. All are waited for; then the first
    failure (an error line or a non-zero exit) fails the whole. Returns each run's log text."""
    procs = []
    try:
        for folder, deck, log in jobs:
            folder = Path(folder)
            env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
            fh = open(folder / log, "w")
            procs.append((folder, deck, log, fh, subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env,
                                                                  stdout=fh, stderr=subprocess.STDOUT)))
    except OSError as e:
        for *_, fh, p in procs:
            p.kill()
        raise BenchError(f"cannot start ngspice: {e}")
    codes = []
    for folder, deck, log, fh, p in procs:
        codes.append(p.wait())
        fh.close()
    return [_check_log(folder, deck, log, code) for (folder, deck, log, _, _), code in zip(procs, codes)]


def values(text, deck):
    """The 'VAL name number' lines a deck echoed, as {name: float}; NaN or inf is an error."""
    out = {}
    for m in re.finditer(r"^VAL (\S+) (\S+)\s*$", text, re.M):
        try:
            v = float(m.group(2))
        except ValueError:
            raise BenchError(f"{deck}: {m.group(1)} is {m.group(2)!r}, not a number")
        if not math.isfinite(v):
            raise BenchError(f"{deck}: {m.group(1)} is {v}")
        out[m.group(1)] = v
    return out


def need(vals, name, deck):
    if name not in vals:
        raise BenchError(f"{deck}: no value for {name} (a failed measure or simulation)")
    return vals[name]
