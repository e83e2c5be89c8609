"""Tests of loris.switches on the built master_switches: element counts read from the GDS, refusals."""

import copy
import os
import sys
from collections import Counter

import pytest

from loris import switches

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "cells"))
import master_switches  # noqa: E402
from test_rows import drawn_units  # noqa: E402

GROUPS = (1, 2, 4, 8, 16, 32, 64)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("master_switches")
    paths = {kind: str(folder / f"master_switches.{kind}") for kind in ("gds", "spice", "json")}
    switches.build(master_switches.DESCRIPTION, paths["gds"], paths["spice"], paths["json"],
                   master_switches.PORTS)
    return paths


def test_element_counts_from_gds(built):
    found = Counter((gate, nets) for gate, nets, _ in drawn_units(built["gds"], built["json"]))
    expect = {("VBM", ("DR", "RD")): 4}
    for k in GROUPS:
        expect[(f"GM{k}", tuple(sorted((f"D{k}", "MS"))))] = k
        expect[(f"GD{k}", tuple(sorted((f"D{k}", "DUMP"))))] = k
    dummies = found.pop(("VSS", ("VSS", "VSS")))
    assert found == expect
    assert dummies == 16


def test_netlist_ports_and_lines(built):
    with open(built["spice"]) as handle:
        lines = [line for line in handle if not line.startswith("*")]
    assert lines[0].split()[2:] == master_switches.PORTS
    elements = [line.split() for line in lines[1:-1]]
    assert len(elements) == 2 * 127 + 4 + 16
    assert all(line[4:] == ["VSS", "sg13_hv_nmos", "w=9.375u", "l=0.5u", "ng=1", "m=1"]
               for line in elements)
    assert Counter(line[2] for line in elements)["GM64"] == 64


def test_group_pairs_interleaved_in_rows():
    block = switches.MasterSwitches(master_switches.DESCRIPTION).block
    for row in block.rows:
        gates = [slot["g"] for slot in row.slots if slot is not None]
        for k in GROUPS[1:]:
            side = [gate for gate in gates if gate in (f"GM{k}", f"GD{k}")]
            assert side.count(f"GM{k}") == side.count(f"GD{k}")


@pytest.mark.parametrize("change, message", [
    ({"groups": [1, 2, 4, 8, 16, 32]}, "are not the master's"),
    ({"groups": [1, 2, 4, 8, 16, 32, 128]}, "are not the master's"),
    ({"replica": 0}, "is not an element count"),
    ({"w": 0.1}, "below the kit's minimum"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"columns": 3}, "does not fit a row of 3"),
])
def test_bad_descriptions_refused(change, message):
    description = copy.deepcopy(master_switches.DESCRIPTION)
    description.update(change)
    with pytest.raises(ValueError, match=message):
        switches.MasterSwitches(description)


def test_missing_net_refused():
    description = copy.deepcopy(master_switches.DESCRIPTION)
    del description["nets"]["dump"]
    with pytest.raises(KeyError):
        switches.MasterSwitches(description)
