"""Run cache keys."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import simcache  # noqa: E402

CELLS = """* cells
.subckt a VDD VSS IN OUT
xb IN OUT VSS b
.ends a
.subckt b P N G
R1 P N 1k
.ends b
.subckt c P N
R1 P N {r}
.ends c
"""


def deck_key(tmp_path, cells, deck_extra=""):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(f"* run\n.include {tmp_path / 'cells.spice'}\n"
                                     f"xa VDD 0 in out a\nV1 in 0 1\n{deck_extra}.end\n")
    return simcache.key(str(tmp_path / "run.sp"), str(tmp_path))


def test_unused_cell_keeps_key(tmp_path):
    print("simcache: a change to a cell no instance reaches keeps the key")
    k0 = deck_key(tmp_path, CELLS)
    assert deck_key(tmp_path, CELLS.replace("{r}", "2k")) == k0


def test_used_cell_changes_key(tmp_path):
    print("simcache: a change to a cell an instance reaches below the top changes the key")
    k0 = deck_key(tmp_path, CELLS)
    assert deck_key(tmp_path, CELLS.replace("R1 P N 1k", "R1 P N 2k")) != k0


def test_comments_keep_key(tmp_path):
    print("simcache: comments and blank lines keep the key; the deck's own lines change it")
    k0 = deck_key(tmp_path, CELLS)
    assert deck_key(tmp_path, CELLS.replace("R1 P N 1k", "R1 P N 1k   $ one unit\n* note\n")) == k0
    assert deck_key(tmp_path, CELLS, "R9 out 0 1k\n") != k0
