"""Tests of loris.compose: the hierarchical netlist, refusals and the top cell's labels."""

import copy
import os
from collections import Counter

import klayout.db as db
import pytest

from loris import compose, geom, mirrors, opamp, pdk
from loris.build import load_cell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = ["VREF", "VGM", "RD", "IBIAS", "VDD", "VSS"]


def loop_instances():
    mirror = copy.deepcopy(load_cell("mirror_cascode", ROOT).DESCRIPTION)
    mirror["bottom"]["w"] = mirror["top"]["w"] = 10.0
    return [
        ("mirror", mirrors.Mirror(mirror), {"IN": "RD", "OUT": "X", "VDD": "VDD"}),
        ("amp", opamp.Opamp(load_cell("opamp", ROOT).DESCRIPTION),
         {"INP": "VREF", "INN": "X", "OUT": "VGM", "IBIAS": "IBIAS", "VDD": "VDD", "VSS": "VSS"}),
    ]


class Stub:
    """A ring stand-in on Metal1 with Metal3 labels at given x."""

    def __init__(self, name, labels):
        self.name, self.labels = name, labels

    def ports(self):
        return list(self.labels)

    def netlist(self, ports=None):
        return f".subckt {self.name} " + " ".join(self.labels) + f"\n.ends {self.name}\n"

    def draw(self, layout=None):
        layout = layout or db.Layout()
        cell = layout.create_cell(self.name)
        canvas = geom.Canvas(layout, cell)
        canvas.box("Metal1", -5.0, -5.0, 5.0, 0.0)
        for net, x in self.labels.items():
            canvas.box("Metal3", x - 0.145, -1.0, x + 0.145, 1.0)
            canvas.label("Metal3", net, x, 0.75)
        return layout, cell


@pytest.fixture(scope="module")
def loop():
    return compose.Compose("scratch_loop", loop_instances(), PORTS, ["VDD", "VSS"])


def test_netlist_instances_in_subcell_port_order(loop):
    text = loop.netlist()
    assert text.count(".subckt mirror_cascode IN OUT VDD") == 1
    assert text.count(".subckt opamp INP INN OUT IBIAS VDD VSS") == 1
    top = text[text.index(".subckt scratch_loop"):].splitlines()
    assert top[0] == ".subckt scratch_loop " + " ".join(PORTS)
    assert top[1:] == ["Xmirror RD X VDD mirror_cascode",
                       "Xamp VREF X VGM IBIAS VDD VSS opamp",
                       ".ends scratch_loop"]
    with pytest.raises(ValueError, match="not those of"):
        loop.netlist(PORTS[:-1])


def test_one_label_a_net_and_pins_on_the_ports(loop):
    layout, top = loop.draw()
    names = Counter()
    for name in ("Metal1.text", "Metal2.text", "Metal3.text"):
        layer = layout.find_layer(*pdk.LAYERS[name])
        if layer is not None:
            names.update(shape.text.string for shape in top.shapes(layer).each(db.Shapes.STexts))
    assert names == Counter(PORTS + ["X"])
    pins = layout.find_layer(*pdk.LAYERS["Metal3.pin"])
    assert top.shapes(pins).size() == len(PORTS)


def test_risers_that_would_meet_are_refused():
    made = compose.Compose("crowded", [("one", Stub("stub", {"A": 0.0, "B": 0.3}),
                                        {"A": "A", "B": "B"})], ["A", "B"], [])
    with pytest.raises(ValueError, match="would land on each other"):
        made.draw()


def test_unmapped_net_is_refused():
    instances = loop_instances()
    del instances[1][2]["IBIAS"]
    with pytest.raises(ValueError, match="maps no top net to IBIAS"):
        compose.Compose("scratch_loop", instances, PORTS, ["VDD", "VSS"])


def test_narrow_gap_is_refused():
    with pytest.raises(ValueError, match="NW.b1"):
        compose.Compose("tight", [("one", Stub("stub", {"A": 0.0}), {"A": "A"})], ["A"], [],
                        gap=1.0)
