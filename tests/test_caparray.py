"""layout/rv_caparray.py's placement: 14 units and 2 dummies fill the 4 x 4 core in a ring of dummies, the units'
centroid is the array's centre, and no cyclic run of the DWA's pointer order is worse under a linear gradient
than a corner unit alone. Known answers: centre (37.5, 37.5) um at 13 um pitch; worst run 1.5 * sqrt(2) pitches."""
import math
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rv_caparray as ca  # noqa: E402


def test_grid_holds_each_unit_once_in_the_core():
    grid = ca.placement()
    assert len(grid) == 36
    units = {who: place for place, who in grid.items() if who is not None}
    assert sorted(units) == list(range(14))
    assert all(1 <= c <= 4 and 1 <= r <= 4 for c, r in units.values())
    # the ring and the core's two corners are dummies
    dummies = {place for place, who in grid.items() if who is None}
    assert {ca.place_of(d) for d in ca.CORE_DUMMIES} <= dummies
    assert all((c in (0, 5) or r in (0, 5)) for c, r in dummies - {ca.place_of(d) for d in ca.CORE_DUMMIES})


def test_units_centroid_is_the_array_centre():
    grid = ca.placement()
    units = [place for place, who in grid.items() if who is not None]
    centre = ca.centroid(list(grid))
    assert centre == (37.5, 37.5)
    cx, cy = ca.centroid(units)
    assert math.hypot(cx - centre[0], cy - centre[1]) < 1e-9
    # the whole pattern, units and core dummies, is centro-symmetric
    assert sorted((-x, -y) for x, y in ca.UNITS) == sorted(ca.UNITS)


def test_no_dwa_run_worse_than_one_corner_unit():
    worst = ca.worst_run()
    assert abs(worst - 1.5 * math.sqrt(2)) < 1e-9
    assert worst == max(math.hypot(x, y) for x, y in ca.UNITS)


def test_worst_run_known_answers():
    # two opposite units: each alone is 1 pitch off, together (and every run of 1) the worst is 1
    assert abs(ca.worst_run([(1.0, 0.0), (-1.0, 0.0)]) - 1.0) < 1e-12
    # a run of two neighbours on one side adds up: 2 pitches
    assert abs(ca.worst_run([(1.0, 0.0), (1.0, 0.0), (-1.0, 0.0), (-1.0, 0.0)]) - 2.0) < 1e-12
