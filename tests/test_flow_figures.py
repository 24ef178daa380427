"""py/flow_figures.py: the flow's three figures from its reports and metrics. Known answers: the worst of the corners
in either order, DRC violations plus unrouted nets; a missing report, corner or metric, a garbled line, a value that
is not a finite number, and a report that disagrees with the flow's metric each fail (exit 2, no figure)."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SCRIPT = os.path.join(ROOT, "py", "flow_figures.py")

SLACKS = "slow setup_ns 9.157705963862906\nslow hold_ns 0.33661926976410755\n" \
         "fast setup_ns 9.648043526072867\nfast hold_ns 0.12881274189678724\n"


def build(tmp_path, slacks=SLACKS, setup_ws=9.15771, hold_ws=0.128813, drc=0, listed=0, unrouted="nets 413\nunrouted_nets 0\n",
          skip=()):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    files = {
        reports / "6_corner_slack.rpt": slacks,
        logs / "6_report.json": json.dumps({"finish__design__io": 22, "finish__timing__setup__ws": setup_ws,
                                            "finish__timing__hold__ws": hold_ws}),
        logs / "5_2_route.json": json.dumps({"detailedroute__route__drc_errors__iter:0": 290,
                                             "detailedroute__route__drc_errors": drc}),
        reports / "5_route_drc.rpt": "".join(f"violation type: Short\n\tsrcs: net{i} net{i + 1}\n\tbbox = ( 1, 2 ) - ( 3, 4 ) "
                                             f"on Layer Metal2\n" for i in range(listed)),
        reports / "5_route_unrouted.rpt": unrouted,
    }
    for path, text in files.items():
        if path.name not in skip:
            path.write_text(text)
    return logs, reports


def run(logs, reports, *extra):
    r = subprocess.run([sys.executable, SCRIPT, "--logs", str(logs), "--reports", str(reports), *extra],
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            figs[k] = float(v)
    return r, figs


def test_known_answer(tmp_path):
    r, figs = run(*build(tmp_path))
    assert r.returncode == 0, r.stderr
    assert figs == {"setup_slack_ns": 9.1577, "hold_slack_ns": 0.1288, "route_violations": 0}


def test_corners_in_either_order(tmp_path):
    lines = SLACKS.splitlines()
    r, figs = run(*build(tmp_path, slacks="\n".join(reversed(lines)) + "\n"))
    assert r.returncode == 0, r.stderr
    assert figs["setup_slack_ns"] == 9.1577 and figs["hold_slack_ns"] == 0.1288


def test_worst_corner_each_way(tmp_path):
    # the fast corner worst for setup, the slow one for hold
    slacks = "slow setup_ns 2.5\nslow hold_ns -0.05\nfast setup_ns 1.25\nfast hold_ns 0.2\n"
    r, figs = run(*build(tmp_path, slacks=slacks, setup_ws=1.25, hold_ws=-0.05))
    assert r.returncode == 0, r.stderr
    assert figs["setup_slack_ns"] == 1.25 and figs["hold_slack_ns"] == -0.05


def test_violations_add_unrouted_nets(tmp_path):
    r, figs = run(*build(tmp_path, drc=3, listed=3, unrouted="nets 413\nunrouted_nets 2\n"))
    assert r.returncode == 0, r.stderr
    assert figs["route_violations"] == 5


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_report.json", "5_2_route.json", "5_route_drc.rpt",
                                  "5_route_unrouted.rpt"])
def test_missing_report_fails(tmp_path, name):
    r, figs = run(*build(tmp_path, skip=(name,)))
    assert r.returncode == 2 and figs == {}
    assert name in r.stderr


@pytest.mark.parametrize("kw", [
    {"slacks": "slow setup_ns 9.1\nslow hold_ns 0.3\n"},                               # fast corner missing
    {"slacks": SLACKS + "fast hold_ns 0.5\n"},                                          # given twice
    {"slacks": SLACKS.replace("0.128812", "0.12x8812")},                                # garbled number
    {"slacks": SLACKS + "fast worst slack 0.1\n"},                                      # unreadable line
    {"slacks": SLACKS.replace("9.648043526072867", "nan")},                             # not finite
    {"setup_ws": 8.0},                                                                  # metric disagrees
    {"hold_ws": "INF"},                                                                 # metric not finite
    {"drc": 2, "listed": 1},                                                            # report disagrees with metric
    {"drc": 1.5, "listed": 1},                                                          # not a count
    {"unrouted": "nets 413\n"},                                                         # no unrouted line
    {"unrouted": "nets 413\nunrouted_nets two\n"},                                      # garbled count
])
def test_bad_input_fails(tmp_path, kw):
    r, figs = run(*build(tmp_path, **kw))
    assert r.returncode == 2, r.stdout
    assert figs == {}
    assert r.stderr.startswith("flow_figures: ")


def test_garbled_json_fails(tmp_path):
    logs, reports = build(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": 9.1')
    r, figs = run(logs, reports)
    assert r.returncode == 2 and figs == {}
    assert "not JSON" in r.stderr


def test_corners_named_on_the_command_line(tmp_path):
    r, figs = run(*build(tmp_path), "--corners", "slow", "typ")
    assert r.returncode == 2 and "typ" in r.stderr


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category>
   <name>M1.j/k</name>
   <description>Global Metal1 density [%] = 35.0 .. 60.0</description>
  </category>
  <category>
   <name>M1Fil.h/k</name>
   <description>Metal1 and Metal1:filler coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 75.00</description>
  </category>
  <category>
   <name>M2.b</name>
   <description>Min. Metal2 space = 0.21</description>
  </category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""


def lyrdb(tmp_path, categories):
    items = "\n".join(f"  <item>\n   <category>'{c}'</category>\n   <cell>rv_dwa</cell>\n  </item>" for c in categories)
    p = tmp_path / "6_drc.lyrdb"
    p.write_text(LYRDB.format(items=items))
    return str(p)


def test_klayout_density_items_pass(tmp_path):
    logs, reports = build(tmp_path)
    r, figs = run(logs, reports, "--klayout-drc", lyrdb(tmp_path, ["M1Fil.h/k", "M1.j/k"]))
    assert r.returncode == 0, r.stderr
    assert "KLayout DRC (make drc): 2 items" in r.stdout
    assert figs["route_violations"] == 0


def test_klayout_other_item_fails(tmp_path):
    logs, reports = build(tmp_path)
    r, figs = run(logs, reports, "--klayout-drc", lyrdb(tmp_path, ["M1.j/k", "M2.b", "M2.b"]))
    assert r.returncode == 2 and figs == {}
    assert "M2.b (2)" in r.stderr


@pytest.mark.parametrize("text", ["", "<report-database>\n <items>\n  <item>\n   <category>'X.a'</category>\n  </item>\n"
                                      " </items>\n</report-database>\n"])
def test_klayout_garbled_or_unknown_category_fails(tmp_path, text):
    logs, reports = build(tmp_path)
    p = tmp_path / "6_drc.lyrdb"
    p.write_text(text)
    r, figs = run(logs, reports, "--klayout-drc", str(p))
    assert r.returncode == 2 and figs == {}


def test_klayout_missing_report_fails(tmp_path):
    logs, reports = build(tmp_path)
    r, figs = run(logs, reports, "--klayout-drc", str(tmp_path / "none.lyrdb"))
    assert r.returncode == 2 and "missing report" in r.stderr
