"""Tests of the resistor array generator: the rref_array netlist, refusals and its drawn devices."""

import copy
import importlib.util
import os
from collections import Counter

import klayout.db as db
import pytest

from loris import resistors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def cell():
    path = os.path.join(ROOT, "cells", "rref_array.py")
    spec = importlib.util.spec_from_file_location("cell_rref_array", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def changed(**parts):
    description = copy.deepcopy(cell().DESCRIPTION)
    description.update(parts)
    return description


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    module = cell()
    folder = tmp_path_factory.mktemp("rref_array")
    gds, spice = folder / "rref_array.gds", folder / "rref_array.spice"
    made = resistors.build(module.DESCRIPTION, str(gds), str(spice), str(folder / "rref_array.json"),
                           module.PORTS)
    layout = db.Layout()
    layout.read(str(gds))
    return made, layout, spice.read_text()


def test_netlist(drawn):
    _, _, text = drawn
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt rref_array X RREF_LO VSS"
    units = [line.split() for line in lines if line.startswith("XR")]
    dummies = [line.split() for line in lines if line.startswith("XD")]
    assert Counter(unit[4] for unit in units) == {"rppd": 27, "rhigh": 1}
    assert units[0][1] == "X"
    assert " ".join(units[-1]) == "XR28 N27 RREF_LO VSS rhigh w=1u l=19.06u b=0 m=1"
    assert all(unit[5:] == ["w=1u", "l=49.7u", "b=0", "m=1"] for unit in units[:27])
    assert [dummy[1:5] for dummy in dummies] == [["VSS", "VSS", "VSS", "rppd"]] * 2


def test_rhigh_sits_in_the_middle_of_the_row(drawn):
    made, _, _ = drawn
    devices = [unit["device"] for unit in made.row]
    assert devices.index("rhigh") in (len(devices) // 2 - 1, len(devices) // 2)


def test_drawn_devices(drawn):
    made, layout, _ = drawn
    top = layout.cell("rref_array")
    counts = Counter(layout.cell(instance.cell_index).name.split("$")[0]
                     for instance in top.each_inst())
    assert counts == {"rppd": 29, "rhigh": 1}
    for net in ("X", "RREF_LO"):
        assert net in made.trunk_x
    width, height = made.size()
    assert width > made.outer[2] - made.outer[0] and height > made.outer[3] - made.outer[1]


def test_ports_are_checked(drawn):
    made, _, _ = drawn
    assert made.netlist(["VSS", "X", "RREF_LO"]).startswith(".subckt rref_array VSS X RREF_LO")
    with pytest.raises(ValueError, match="not the circuit's"):
        made.netlist(["X", "VSS"])


@pytest.mark.parametrize("parts, message", [
    ({"segments": [{"device": "rpoly", "w": 1.0, "l": 10.0, "count": 2}]}, "unknown device"),
    ({"segments": [{"device": "rppd", "w": 1.0, "l": 10.0, "count": 0}]}, "count must be"),
    ({"taps": {"X": 0, "RREF_LO": 29}}, "off the string"),
    ({"taps": {"X": 0, "Y": 0}}, "both on node 0"),
    ({"kit": "nokit"}, "unknown kit"),
    ({"grouping": "parallel"}, "parallel grouping"),
    ({"pattern": [1, 2, 3]}, "exactly once"),
])
def test_refusals(parts, message):
    with pytest.raises(ValueError, match=message):
        resistors.ResistorArray(changed(**parts))


def test_missing_or_garbled_description():
    with pytest.raises(ValueError, match="lacks segments"):
        description = changed()
        del description["segments"]
        resistors.ResistorArray(description)
    with pytest.raises(ValueError, match="non-empty list"):
        resistors.ResistorArray(changed(segments="27 rppd"))
    with pytest.raises(ValueError, match="must be a table"):
        resistors.ResistorArray(None)
