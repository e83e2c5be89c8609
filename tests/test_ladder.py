"""Tests of loris.ladder on the built ladder: unit counts and point symmetry read from the GDS, refusals."""

import copy
import os
import sys
from collections import Counter
from fractions import Fraction

import pytest

from loris import ladder

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "cells"))
import ladder as ladder_cell  # noqa: E402
from test_rows import drawn_units  # noqa: E402

FINGERS = ladder_cell.DESCRIPTION["fingers"]
TAGS = ["16", "8", "4", "2", "1", "H"]
NODES = ["MS", "N1", "N2", "N3", "N4", "N5"]


def ladder_devices():
    """{drain and source nets: units} of every ladder device, from the circuit's text."""
    expect = {}
    for i, tag in enumerate(TAGS):
        expect[tuple(sorted((f"L{tag}", NODES[i])))] = FINGERS
    expect[("LT", "N5")] = FINGERS
    for k in range(1, 6):
        expect[tuple(sorted((NODES[k], NODES[k - 1])))] = 2 * FINGERS
    return expect


@pytest.fixture(scope="module")
def units(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ladder")
    paths = {kind: str(folder / f"ladder.{kind}") for kind in ("gds", "spice", "json")}
    ladder.build(ladder_cell.DESCRIPTION, paths["gds"], paths["spice"], paths["json"],
                 ladder_cell.PORTS)
    with open(paths["spice"]) as handle:
        spice = handle.read()
    return drawn_units(paths["gds"], paths["json"]), spice


def test_ladder_unit_counts(units):
    found = Counter(nets for gate, nets, _ in units[0] if gate == "VGL")
    assert found == ladder_devices()


def test_every_ladder_device_point_symmetric(units):
    ladder_units = [(nets, centre) for gate, nets, centre in units[0] if gate == "VGL"]
    xs = [centre[0] for _, centre in ladder_units]
    ys = [centre[1] for _, centre in ladder_units]
    # twice the centre, in doubled dbu, so every mirror image is an integer point
    cx, cy = min(xs) + max(xs), min(ys) + max(ys)
    by_device = {}
    for nets, centre in ladder_units:
        by_device.setdefault(nets, set()).add(centre)
    assert len(by_device) == 12
    for nets, centres in by_device.items():
        assert {(cx - x, cy - y) for x, y in centres} == centres, nets
        mean = (Fraction(sum(x for x, _ in centres), len(centres)),
                Fraction(sum(y for _, y in centres), len(centres)))
        assert mean == (Fraction(cx, 2), Fraction(cy, 2)), nets
    # the devices share the gradient: mean distance from the centre within 25 %
    spread = {nets: sum(abs(2 * x - cx) + abs(2 * y - cy) for x, y in centres) / len(centres)
              for nets, centres in by_device.items()}
    assert max(spread.values()) < 1.25 * min(spread.values())


def test_switch_element_counts(units):
    found = Counter((gate, nets) for gate, nets, _ in units[0] if gate != "VGL")
    expect = {("VBL", ("DUMP", "LT")): 1}
    for tag, count in zip(TAGS, (32, 16, 8, 4, 2, 1)):
        for side, output in (("P", "IOUTP"), ("N", "IOUTN"), ("D", "DUMP")):
            expect[(f"G{tag}{side}", tuple(sorted((output, f"L{tag}"))))] = count
    dummies = found.pop(("VSS", ("VSS", "VSS")))
    assert found == expect
    assert dummies == 2 * len(ladder.Ladder(ladder_cell.DESCRIPTION).block.rows)


def test_netlist_ports_and_counts(units):
    lines = [line for line in units[1].splitlines() if not line.startswith("*")]
    assert lines[0].split()[2:] == ladder_cell.PORTS
    elements = [line.split() for line in lines[1:-1]]
    sizes = Counter(tuple(line[6:8]) for line in elements if line[2] != "VSS")
    unit, switch = ladder_cell.DESCRIPTION["unit"], ladder_cell.DESCRIPTION["switch"]
    assert sizes == {(f"w={unit['w']:g}u", f"l={unit['l']:g}u"): 17 * FINGERS,
                     (f"w={switch['w']:g}u", f"l={switch['l']:g}u"): 190}
    assert all(line[4] == "VSS" and line[-2:] == ["ng=1", "m=1"] for line in elements)


@pytest.mark.parametrize("change, message", [
    ({"termination": None}, "has no termination"),
    ({"termination": 1}, "termination 1 is unequal to the last leg 0.5"),
    ({"termination": 0.25}, "termination 0.25 is unequal to the last leg 0.5"),
    ({"weights": [16, 8, 4, 3, 1, 0.5]}, "not binary: 3 follows 4"),
    ({"weights": [16, 8, 4, 2, 1, 1]}, "not binary: 1 follows 1"),
    ({"weights": [8, 4, 2, 1, 0.5, 0.25], "termination": 0.25}, "do not start at 16"),
    ({"weights": []}, "has no legs"),
    ({"fingers": 3}, "not an even count"),
    ({"fingers": 0}, "not an even count"),
    ({"tags": ["16", "8", "4", "2", "1"]}, "do not name the 6 legs"),
    ({"switch": {"w": 8.0, "l": 0.5, "per_64th": 0.5}}, "leg H needs 0.5 switch elements"),
    ({"unit": {"w": 20.0, "l": 0.4}}, "below the kit's minimum"),
    ({"rows": 7}, "do not fill 7 rows"),
])
def test_bad_descriptions_refused(change, message):
    description = copy.deepcopy(ladder_cell.DESCRIPTION)
    description.update(change)
    with pytest.raises(ValueError, match=message):
        ladder.Ladder(description)


def test_missing_termination_key_refused():
    description = copy.deepcopy(ladder_cell.DESCRIPTION)
    del description["termination"]
    with pytest.raises(ValueError, match="has no termination"):
        ladder.Ladder(description)


def test_wrong_ports_refused():
    with pytest.raises(ValueError, match="missing \\['VBL'\\]"):
        ladder.Ladder(ladder_cell.DESCRIPTION).netlist([p for p in ladder_cell.PORTS if p != "VBL"])


@pytest.mark.parametrize("w, l, fingers", [(20.0, 0.5, 2), (5.0, 10.0, 16)])
def test_other_sizes_planned_without_code_changes(w, l, fingers):
    description = copy.deepcopy(ladder_cell.DESCRIPTION)
    description.update({"unit": {"w": w, "l": l}, "fingers": fingers})
    drawn = ladder.Ladder(description)
    assert sum(len(drawn.devices[key]) for key in drawn.ladder_keys) == 17 * fingers
    rows, columns, _ = drawn._grid()
    assert rows * columns == 17 * fingers and not (rows % 2 and columns % 2)
