"""Tests of the bias generator and the rail decoupling: refusals, their netlists and the level string."""

import copy
import importlib.util
import os
import re
from collections import Counter

import klayout.db as db
import pytest

from loris import bias, pdk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(cell):
    spec = importlib.util.spec_from_file_location("cell_" + cell, os.path.join(ROOT, "cells", cell + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return copy.deepcopy(module.DESCRIPTION), module.PORTS


def devices(text, subckt):
    body = text.split(f".subckt {subckt} ", 1)[1].split(f".ends {subckt}", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line.startswith("X")]


@pytest.fixture(scope="module")
def netlist():
    description, ports = load("bias")
    return bias.Bias(description).netlist(ports)


def test_ports_and_subcircuits(netlist):
    assert ".subckt bias VGM IBIAS VBM VGL VBL VDD VSS" in netlist
    for sub in ("bias_p", "bias_n", "bias_levels"):
        assert f".subckt {sub} " in netlist


def test_each_rail_is_a_replica_on_a_held_level(netlist):
    nmos = devices(netlist, "bias_n")
    replicas = Counter(line[1] for line in nmos if re.match(r"XMR_\d", line[0]))
    assert replicas == {"VBM": 2, "VGL": 1, "VBL": 2}
    for line in nmos:
        if not re.match(r"XMR_\d", line[0]):
            continue
        net, hold = line[1], line[3]
        assert line[2] == net  # diode
        assert (line[6], line[7]) == {"VBM": ("w=9.375u", "l=0.5u"), "VGL": ("w=7.5u", "l=3u"),
                                      "VBL": ("w=8u", "l=1u")}[net]
        sinks = [item for item in nmos if item[1] == hold and item[2] == "VGM"]
        followers = [item for item in nmos if item[3] == hold and item[1] == "VDD"]
        # the sinks carry the follower's two copies and the rail's own
        assert len(sinks) == 2 + replicas[net] and len(followers) == 2


def test_opamp_bias_does_not_follow_vgm(netlist):
    nmos = devices(netlist, "bias_n")
    ibias = [line for line in nmos if line[1] == "IBIAS"]
    assert len(ibias) == 1 and ibias[0][2] != "VGM"


def test_level_string_order_and_taps(netlist):
    resistors = devices(netlist, "bias_levels")
    active = [line for line in resistors if line[1] != line[2]]
    assert active[0][1] == "NS" and active[-1][2] == "TL"
    models = Counter(line[4] for line in active)
    assert models == {"rppd": 20, "rhigh": 1}
    chain = [line[1] for line in active] + [active[-1][2]]
    assert chain.index("RB") < chain.index("TM") < chain.index("TG") < chain.index("TL")


@pytest.mark.parametrize("key, value, message", [
    ("follower", (20.0, 5.0), "wider than a finger"),
    ("unit", (5.0, 0.1), "below the kit's minimum"),
    ("kit", "nokit", "nokit"),
])
def test_refusals(key, value, message):
    description, _ = load("bias")
    description[key] = value
    with pytest.raises((ValueError, pdk.KitError), match=message):
        bias.Bias(description)


def test_missing_net_refused():
    description, _ = load("bias")
    del description["nets"]["vbl"]
    with pytest.raises(ValueError, match="vbl"):
        bias.Bias(description)


def test_rail_caps(tmp_path):
    description, ports = load("rail_caps")
    made = bias.RailCaps(description)
    text = made.netlist(ports)
    gates = Counter(line.split()[2] for line in text.splitlines() if line.startswith("XMC_"))
    assert gates == description["rails"]
    layout, cell = made.draw()
    path = tmp_path / "caps.gds"
    layout.write(str(path))
    read = db.Layout()
    read.read(str(path))
    names = Counter(read.cell(index).name for index in read.top_cell().each_child_cell())
    assert any(re.match("nmosHV", name) for name in names)
