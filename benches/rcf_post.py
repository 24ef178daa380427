#!/usr/bin/env python3
"""Post-script of benches/rcf.sp: does the rppd resistor make its thermal noise? Prints noise_ratio, the
noise density at 1 kHz squared over 4kTR (R from the pole); about 1 when the resistor is noisy, 0 when not.
Fails (message, exit 1) on a missing run.log or value, a value that is not a positive finite number (ngspice prints
nan for a failed measure; review R5) and a missing or bad SIGNOFF_TEMP. Known-answer tests: tests/test_posts.py."""
import math
import os
import re
import sys

K = 1.380649e-23


def number(name, text):
    try:
        x = float(text)
    except ValueError:
        raise ValueError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(x) or x <= 0:
        raise ValueError(f"{name} = {text} is not a positive finite number")
    return x


def main():
    log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")).read()
    vals = {k: number(k, v) for k, v in re.findall(r"(?m)^(r_est_ohm|vn_1khz_nv) = (\S+)", log)}
    if set(vals) != {"r_est_ohm", "vn_1khz_nv"}:
        raise ValueError("run.log lacks r_est_ohm or vn_1khz_nv")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise ValueError("SIGNOFF_TEMP is not set")
    try:
        kelvin = 273.15 + float(temp)
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP = {temp!r} is not a number") from None
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"SIGNOFF_TEMP = {temp!r} is not a temperature")
    ratio = (vals["vn_1khz_nv"] * 1e-9) ** 2 / (4 * K * kelvin * vals["r_est_ohm"])
    print(f"noise_ratio = {ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as e:
        print(f"rcf_post: error: {e}", file=sys.stderr)
        sys.exit(1)
