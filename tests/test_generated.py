# ------------------------------------------------------------------------------
# test_generated.py  Committed nodeset files match their generator
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("file, arguments", [
    ("benches/estro_nodeset_285_lvl1.spice", ["2.85", "1"]),
    ("benches/div_nodeset_270_lvl1.spice", ["2.7", "1", "alone"]),
])
def test_nodeset_file_is_current(file, arguments):
    made = subprocess.run([sys.executable, "-m", "estro.nodesets", *arguments], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout
    assert (ROOT / file).read_text() == made


def test_nodesets_follow_the_level():
    from estro import nodesets
    lines = nodesets.lines(2.64, 1)
    assert ".nodeset v(xtop.tap)=0.48" in lines
    assert ".nodeset v(xtop.xdiv.hold)=0.48" in lines
    assert ".nodeset v(xtop.xdiv.n3)=0.72" in lines
    assert ".nodeset v(xtop.xdiv.n11)=2.64" in lines
    assert ".nodeset v(xtop.xdiv.n2)" not in " ".join(lines)
    assert ".nodeset v(xtop.xdiv.n12)" not in " ".join(lines)
    assert ".nodeset v(xtop.xdiv.n8)=1.92" in nodesets.lines(2.88, 0)
    assert ".nodeset v(xtop.xdiv.n8)=1.92" in nodesets.lines(1.92, 4)
    assert ".nodeset v(xtop.tap)=0.48" in nodesets.lines(1.92, 4)


def test_divider_units_match_their_generator():
    from estro import divcaps
    cell = (ROOT / "cells/estro_div.spice").read_text().splitlines()
    made = divcaps.lines()
    start = cell.index(made[0])
    assert cell[start:start + len(made)] == made
    assert cell[start + len(made):] == ["", ".ends estro_div"]


def test_comparator_seeds_follow_vdda():
    from estro import nodesets
    lines = nodesets.lines(2.85, 1)
    assert ".nodeset v(xtop.xcomp.dec)=2.85" in lines
    assert ".nodeset v(xtop.xcomp.n1)=1.7" in lines
    assert ".nodeset v(xtop.xcomp.y)=0" in lines
    assert not [line for line in nodesets.lines(2.7, 1, comparator="") if "xcomp" in line]


def test_reference_seed_has_its_own_path():
    from estro import nodesets
    assert ".nodeset v(xtop.vref)=0.476" in nodesets.lines(2.85, 1)
    assert ".nodeset v(vref)=0.476" in nodesets.lines(2.85, 1, comparator="xcomp", reference="vref")
    assert not [line for line in nodesets.lines(2.7, 1, comparator="", reference="") if "vref" in line]


def test_cold_runs_leave_the_enable_unseeded():
    from estro import nodesets
    assert ".nodeset v(xtop.xdiv.en_b)=0" in nodesets.lines(2.85, 1)
    assert not [line for line in nodesets.lines(2.85, 1, cold=True) if "en_b" in line]
