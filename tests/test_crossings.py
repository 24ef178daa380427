"""py/crossings.py refuses an unknown corner, bench or job count before it runs anything, and writes nothing."""
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "py"))

import crossings  # noqa: E402


def test_bad_input_writes_nothing(tmp_path, capsys):
    out = tmp_path / "record.md"
    rel = os.path.relpath(out, crossings.ROOT)
    assert crossings.main(["--corners", "nokit_hot", "--out", rel]) == 2
    assert crossings.main(["--benches", "ota,nobench", "--out", rel]) == 2
    assert crossings.main(["--jobs", "0", "--out", rel]) == 2
    assert not out.exists()
    assert "unknown corner or bench: nokit_hot" in capsys.readouterr().err


def test_every_crossing_is_a_new_corner():
    corners, benches = crossings.known(crossings.CONFIG)
    new = [c for c in corners if c.startswith("x_")]
    assert len(new) == 5 and len(set(corners)) == len(corners)
    assert set(crossings.BENCHES) <= set(benches)
