"""Tests of the op-amp generator: refusals, its netlist and its drawn cell."""

import copy
import importlib.util
import os
import re
from collections import Counter

import klayout.db as db
import pytest

from loris import opamp, pdk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def cell_description():
    spec = importlib.util.spec_from_file_location("cell_opamp", os.path.join(ROOT, "cells", "opamp.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.DESCRIPTION, module.PORTS


def changed(**parts):
    description = copy.deepcopy(cell_description()[0])
    for key, value in parts.items():
        part, _, field = key.partition("__")
        if field:
            description[part][field] = value
        else:
            description[part] = value
    return description


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    description, ports = cell_description()
    folder = tmp_path_factory.mktemp("opamp")
    gds, spice = folder / "opamp.gds", folder / "opamp.spice"
    made = opamp.build(description, str(gds), str(spice), str(folder / "opamp.json"), ports)
    layout = db.Layout()
    layout.read(str(gds))
    return made, layout, spice.read_text()


@pytest.mark.parametrize("parts, message", [
    ({"tail__pattern": "BTBBB"}, "cannot be centred"),
    ({"tail__pattern": "BBTTBB"}, "T units, not 1"),
    ({"tail__pattern": "BBXBB"}, "T units, not 1"),
    ({"load__pattern": ["AABB"]}, "cannot be centred"),
    ({"load__units": 3}, "units, not fingers = 3"),
    ({"pair__pattern": ["AABB", "AABB"]}, "cannot be centred"),
    ({"tail__w": 10.005}, "wider"),
    ({"load__w": 12.0}, "wider"),
    ({"tail__units": 0}, "count of 1 or more"),
])
def test_refusals(parts, message):
    with pytest.raises(ValueError, match=message):
        opamp.Opamp(changed(**parts))


def test_missing_and_shared_nets_refused():
    nets = dict(cell_description()[0]["nets"])
    del nets["tail"]
    with pytest.raises(ValueError, match="lack tail"):
        opamp.Opamp(changed(nets=nets))
    nets = dict(cell_description()[0]["nets"], tail="DA")
    with pytest.raises(ValueError, match="not distinct"):
        opamp.Opamp(changed(nets=nets))


def test_netlist_devices(drawn):
    _, _, spice = drawn
    lines = [line.split() for line in spice.splitlines() if line.startswith("X")]
    roles = Counter()
    for words in lines:
        drain, gate, source, bulk, model = words[1:6]
        roles[(model, drain, gate, source, bulk)] += 1
        assert "m=1" in words
        width = float(re.search(r"w=([\d.]+)u", " ".join(words)).group(1))
        assert width <= 10.0
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"
    assert roles[(pmos, "DA", "INP", "TAIL", "VDD")] == 4
    assert roles[(pmos, "OUT", "INN", "TAIL", "VDD")] == 4
    assert roles[(pmos, "TAIL", "IBIAS", "VDD", "VDD")] == 1
    assert roles[(pmos, "IBIAS", "IBIAS", "VDD", "VDD")] == 4
    assert roles[(nmos, "DA", "DA", "VSS", "VSS")] == 2
    assert roles[(nmos, "OUT", "DA", "VSS", "VSS")] == 2
    active = 4 + 4 + 1 + 4 + 2 + 2
    dummies = sum(count for (model, drain, gate, source, bulk), count in roles.items()
                  if drain == gate == source == bulk)
    assert len(lines) == active + dummies


def test_netlist_ports_are_checked():
    description, ports = cell_description()
    made = opamp.Opamp(description)
    with pytest.raises(ValueError, match="not the circuit's"):
        made.netlist(ports[:-1])


def test_one_label_a_net_and_pins_on_the_ports(drawn):
    _, layout, _ = drawn
    top = layout.cell("opamp")
    names = Counter()
    for name in ("Metal1.text", "Metal2.text", "Metal3.text"):
        layer = layout.find_layer(*pdk.LAYERS[name])
        if layer is None:
            continue
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            names[shape.text.string] += 1
    assert names == Counter({net: 1 for net in ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS", "TAIL", "DA")})
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for name in ("Metal1.text", "Metal3.text"):
            layer = layout.find_layer(*pdk.LAYERS[name])
            assert layer is None or cell.shapes(layer).is_empty()


def test_blocks_do_not_overlap(drawn):
    made, _, _ = drawn
    _, pmos_right = made._extent(made.pmos)
    nmos_left, _ = made._extent(made.nmos)
    assert nmos_left + made.shift - pmos_right == pytest.approx(opamp.BLOCK_SPACE, abs=pdk.GRID)
