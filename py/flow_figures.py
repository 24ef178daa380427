#!/usr/bin/env python3
"""The figures of rv_dwa's OpenROAD-flow-scripts run (flow/run_flow.sh), read from the flow's reports and metrics.

Prints setup_slack_ns and hold_slack_ns, the worst of the corners named (slow and fast), from
REPORTS/6_corner_slack.rpt (flow/post_report.tcl: each corner's worst slack on the extracted layout), checked
against the flow's own metrics finish__timing__setup__ws and finish__timing__hold__ws in LOGS/6_report.json (the
worst over the corners loaded: they must agree within 1 ps); and route_violations, the detailed router's DRC
count (detailedroute__route__drc_errors in LOGS/5_2_route.json, which must equal the violations listed in
REPORTS/5_route_drc.rpt) plus the unrouted nets of REPORTS/5_route_unrouted.rpt (flow/post_route.tcl).

With --klayout-drc, the flow's own KLayout DRC report (make drc: 6_drc.lyrdb, the platform's sg13g2_minimal deck) is
read too: its items under density rules (a category whose description names a density or a coverage ratio: a block
has no metal fill, which the chip's fill adds) are counted and printed; any other item fails, as above.

A missing file, a missing corner or key, a line it cannot read, a value that is not a finite number or two
sources that disagree: a message on stderr and exit status 2, and no figure printed.
"""
import argparse
import json
import math
import os
import re
import sys


class FlowError(Exception):
    pass


def _number(text, what):
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: not a number: {text!r}")
    if not math.isfinite(v):
        raise FlowError(f"{what}: not a finite number: {text!r}")
    return v


def _read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path, encoding="utf-8", errors="replace") as fh:
        return fh.read()


def corner_slacks(path, corners):
    """{corner: {'setup_ns': x, 'hold_ns': y}} from flow/post_report.tcl's lines `CORNER setup_ns|hold_ns VALUE`."""
    got = {}
    for n, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3 or parts[1] not in ("setup_ns", "hold_ns"):
            raise FlowError(f"{path}:{n}: unreadable line: {line!r}")
        corner, kind, value = parts
        if kind in got.setdefault(corner, {}):
            raise FlowError(f"{path}:{n}: {corner} {kind} given twice")
        got[corner][kind] = _number(value, f"{path}:{n}")
    for c in corners:
        for kind in ("setup_ns", "hold_ns"):
            if kind not in got.get(c, {}):
                raise FlowError(f"{path}: no {kind} for corner {c}")
    return {c: got[c] for c in corners}


def metrics(path, keys):
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as e:
        raise FlowError(f"{path}: not JSON: {e}")
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a JSON object")
    out = {}
    for k in keys:
        if k not in data:
            raise FlowError(f"{path}: no metric {k}")
        out[k] = _number(data[k], f"{path}: {k}")
    return out


def drc_listed(path):
    """Violations listed in the detailed router's DRC report (one `violation type:` line each)."""
    return sum(1 for line in _read(path).splitlines() if line.strip().startswith("violation type"))


def unrouted(path):
    found = None
    for n, line in enumerate(_read(path).splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2 or parts[0] not in ("nets", "unrouted_nets"):
            raise FlowError(f"{path}:{n}: unreadable line: {line!r}")
        v = _number(parts[1], f"{path}:{n}")
        if v < 0 or v != int(v):
            raise FlowError(f"{path}:{n}: not a count: {parts[1]!r}")
        if parts[0] == "unrouted_nets":
            found = int(v)
    if found is None:
        raise FlowError(f"{path}: no unrouted_nets line")
    return found


def klayout_drc(path):
    """(density items, {other category: items}) of a KLayout report database."""
    text = _read(path)
    if "<report-database>" not in text:
        raise FlowError(f"{path}: not a KLayout report database")
    kinds = {}
    for cat in re.findall(r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", text, re.S):
        kinds[cat[0].strip().strip("'")] = cat[1]
    density, others = 0, {}
    for item in re.findall(r"<item>(.*?)</item>", text, re.S):
        m = re.search(r"<category>(.*?)</category>", item, re.S)
        if not m:
            raise FlowError(f"{path}: an item without a category")
        name = m.group(1).strip().strip("'")
        if name not in kinds:
            raise FlowError(f"{path}: item of an unknown category {name!r}")
        if re.search(r"density|coverage ratio", kinds[name], re.I):
            density += 1
        else:
            others[name] = others.get(name, 0) + 1
    return density, others


def figures(logs, reports, corners):
    per = corner_slacks(os.path.join(reports, "6_corner_slack.rpt"), corners)
    setup = min(per[c]["setup_ns"] for c in corners)
    hold = min(per[c]["hold_ns"] for c in corners)
    m = metrics(os.path.join(logs, "6_report.json"), ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    for name, mine, theirs in (("setup", setup, m["finish__timing__setup__ws"]),
                               ("hold", hold, m["finish__timing__hold__ws"])):
        if abs(mine - theirs) > 0.001:
            raise FlowError(f"worst {name} slack of the corners {mine:.4f} ns differs from the flow's metric "
                            f"{theirs:.4f} ns (6_report.json)")
    drc = metrics(os.path.join(logs, "5_2_route.json"), ["detailedroute__route__drc_errors"])
    drc = drc["detailedroute__route__drc_errors"]
    if drc < 0 or drc != int(drc):
        raise FlowError(f"5_2_route.json: detailedroute__route__drc_errors is not a count: {drc}")
    listed = drc_listed(os.path.join(reports, "5_route_drc.rpt"))
    if listed != int(drc):
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the metric says {int(drc)}")
    opens = unrouted(os.path.join(reports, "5_route_unrouted.rpt"))
    return per, setup, hold, int(drc), opens


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--logs", required=True, help="the flow's LOG_DIR")
    ap.add_argument("--reports", required=True, help="the flow's REPORTS_DIR")
    ap.add_argument("--corners", nargs="+", default=["slow", "fast"])
    ap.add_argument("--klayout-drc", help="the flow's KLayout DRC report (6_drc.lyrdb)")
    a = ap.parse_args(argv)
    try:
        per, setup, hold, drc, opens = figures(a.logs, a.reports, a.corners)
        if a.klayout_drc:
            density, others = klayout_drc(a.klayout_drc)
            if others:
                listed = ", ".join(f"{k} ({v})" for k, v in sorted(others.items()))
                raise FlowError(f"the flow's KLayout DRC finds more than density rules: {listed}")
    except FlowError as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 2
    if a.klayout_drc:
        print(f"flow: KLayout DRC (make drc): {density} items, all under density rules of a finished chip (no fill "
              f"in a block), none other")
    for c in a.corners:
        print(f"flow: corner {c}: setup slack {per[c]['setup_ns']:.4f} ns, hold slack {per[c]['hold_ns']:.4f} ns")
    print(f"flow: {drc} detailed-routing DRC violations, {opens} unrouted nets")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + opens}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
