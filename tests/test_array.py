"""Tests of loris.array, loris.devices and loris.router (drawing and refusals)."""

import json
import os
import subprocess
import sys

import pytest

from loris import array, devices, pdk, router

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "cells"))
import master_array  # noqa: E402


def small_description(pattern):
    return {
        "name": "small", "kit": "ihp-sg13g2", "device": "sg13_hv_nmos", "w": 1.0, "l": 1.0,
        "groups": {"1": {"net": "D1", "units": 1}, "2": {"net": "D2", "units": 2},
                   "4": {"net": "D4", "units": 4}},
        "dummy": "d", "gate": "VGM", "source": "VSS", "pattern": pattern, "dummy_rows": 1,
    }


SMALL = [["4", "2", "4"], ["4", "1", "4"], ["d", "2", "d"]]  # not centred in y
SMALL_OK = [["4", "2", "4"], ["d", "1", "d"], ["4", "2", "4"]]


def test_nokit_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        pdk.check_kit("nokit")
    description = small_description(SMALL_OK)
    description["kit"] = "nokit"
    with pytest.raises(ValueError, match="nokit"):
        array.UnitArray(description)


def test_unknown_device_refused():
    import klayout.db as db
    with pytest.raises(ValueError, match="unknown device"):
        devices.pcell(db.Layout(), "nodevice", w=1, l=1)


def test_uncentrable_pattern_refused():
    with pytest.raises(ValueError, match="cannot be centred"):
        array.UnitArray(small_description(SMALL))


def test_wrong_count_refused():
    bad = [["4", "2", "4"], ["d", "1", "d"], ["4", "d", "4"]]
    with pytest.raises(ValueError, match="group '2' has 1 slots"):
        array.UnitArray(small_description(bad))


def test_centred_pattern_accepted():
    unit_array = array.UnitArray(small_description(SMALL_OK))
    assert unit_array.rows == 5 and unit_array.cols == 5


def test_centrable_limit_one_grid_step():
    # a group off-centre by dx slots passes iff |dx| * px <= one grid step
    pattern = [["1"]]
    description = small_description(pattern)
    description["groups"] = {"1": {"net": "D1", "units": 1}}
    array.check_centrable(description, px=1.0, py=1.0)  # exactly centred
    from fractions import Fraction
    original = array.centred_groups
    try:
        array.centred_groups = lambda *a: {"1": (Fraction(1, 1), Fraction(0))}
        array.check_centrable(description, px=pdk.GRID, py=1.0)  # exactly one step: passes
        with pytest.raises(ValueError):
            array.check_centrable(description, px=pdk.GRID + 0.001, py=1.0)  # one step plus 1 nm: refused
        array.centred_groups = lambda *a: {"1": (Fraction(0), Fraction(-1, 1))}
        with pytest.raises(ValueError):
            array.check_centrable(description, px=1.0, py=pdk.GRID + 0.001)
    finally:
        array.centred_groups = original


def test_master_pattern_point_symmetric_and_counts():
    pattern = master_array.PATTERN
    rows, columns = len(pattern), len(pattern[0])
    assert (columns, rows) == (15, 9)
    assert pattern[4][7] == "1"
    counts = {}
    for r in range(rows):
        for c in range(columns):
            assert pattern[r][c] == pattern[rows - 1 - r][columns - 1 - c]
            counts[pattern[r][c]] = counts.get(pattern[r][c], 0) + 1
    assert counts == {"1": 1, "2": 2, "4": 4, "8": 8, "16": 16, "32": 32, "64": 64, "R": 4, "d": 4}


def test_left_edge_shares_tracks_and_separates_overlaps():
    segments, count = router.left_edge([(0, "A"), (2, "A"), (5, "B"), (6, "B"), (1, "C")])
    tracks = {segment.net: segment.track for segment in segments}
    assert count == 2
    assert tracks["A"] != tracks["C"]                 # A [0,2] and C [1,1] overlap
    assert tracks["B"] in (tracks["A"], tracks["C"])  # B [5,6] fits after either
    segments, count = router.left_edge([(0, "A"), (5, "B")], exit_x=-2)
    assert count == 2                                 # both reach the exit: they overlap


def test_netlist_written_from_description():
    unit_array = array.UnitArray(small_description(SMALL_OK))
    text = unit_array.netlist(["D1", "D2", "D4", "VGM", "VSS"])
    lines = [line for line in text.splitlines() if line.startswith("XU")]
    assert len(lines) == 25
    assert sum(" D4 VGM VSS VSS " in line for line in lines) == 4
    assert sum(" VSS VSS VSS VSS " in line for line in lines) == 25 - 7


def test_build_small_gds(tmp_path):
    built = array.build(small_description(SMALL_OK), gds=str(tmp_path / "s.gds"), spice=str(tmp_path / "s.sp"),
                        intent=str(tmp_path / "s.json"))
    assert os.path.getsize(tmp_path / "s.gds") > 1000
    intent = json.load(open(tmp_path / "s.json"))
    assert intent["groups"] == {"D1": 1, "D2": 2, "D4": 4}
    assert built.px > 0 and built.py > 0


def test_parallel_builds_do_not_collide(tmp_path):
    # the kit's PCell library writes fixed-name temporary files, and signoff's faults
    # build copies at the same time
    processes = [subprocess.Popen([sys.executable, "-m", "loris.build", "master_array", str(tmp_path / f"b{i}")],
                                  cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
                 for i in range(4)]
    outputs = [process.communicate(timeout=300)[0].decode() for process in processes]
    assert all(process.returncode == 0 for process in processes), outputs
    assert all((tmp_path / f"b{i}" / "gds" / "master_array.gds").exists() for i in range(4))
