"""Tests of loris.mirrors: netlists, refusals and the bottom pair's common centroid."""

import copy
import os
import sys

import klayout.db as db
import pytest

from loris import mirrors, pdk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "cells"))
import mirror_cascode  # noqa: E402
import mirror_wilson  # noqa: E402

# (d, g, s, b) of every active unit, by device name
CASCODE = {"M1": ("NA", "NA", "VDD", "VDD"), "M2": ("NB", "NA", "VDD", "VDD"),
           "M3": ("IN", "IN", "NA", "NA"), "M4": ("OUT", "IN", "NB", "NB")}
WILSON = {"M1": ("NX", "NY", "VDD", "VDD"), "M2": ("NY", "NY", "VDD", "VDD"),
          "M4": ("IN", "IN", "NX", "NX"), "M3": ("OUT", "IN", "NY", "NY")}


def parse(text):
    """Instances of the one subcircuit as {name: (nets, model, params)}; raises on
    anything but the subcircuit, its instances and comments."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0].split()[0] == ".subckt" and lines[-1].split()[0] == ".ends"
    instances = {}
    for line in lines[1:-1]:
        tokens = line.split()
        assert tokens[0].startswith("X"), line
        params = dict(token.split("=") for token in tokens[1:] if "=" in token)
        head = [token for token in tokens[1:] if "=" not in token]
        assert tokens[0] not in instances
        instances[tokens[0]] = (tuple(head[:-1]), head[-1], params)
    return lines[0].split()[2:], instances


def nmos(description, name):
    variant = copy.deepcopy(description)
    variant["name"], variant["device"] = name, "sg13_hv_nmos"
    variant["nets"] = dict(variant["nets"], supply="VSS")
    return variant


@pytest.mark.parametrize("description, expect, units", [
    (mirror_cascode.DESCRIPTION, CASCODE, {"M1": 4, "M2": 1, "M3": 4, "M4": 1}),
    (mirror_wilson.DESCRIPTION, WILSON, {"M1": 4, "M2": 1, "M4": 4, "M3": 1})])
def test_netlist_connections(tmp_path, description, expect, units):
    spice = tmp_path / "m.spice"
    mirrors.build(description, gds=str(tmp_path / "m.gds"), spice=str(spice), ports=["IN", "OUT", "VDD"])
    ports, instances = parse(spice.read_text())
    assert ports == ["IN", "OUT", "VDD"]
    count = {}
    for name, (nets, model, params) in instances.items():
        assert model == "sg13_hv_pmos"
        assert params["m"] == "1" and params["ng"] == "1"
        device = name[1:].split("_")[0]
        if device in expect:
            assert nets == expect[device], name
            count[device] = count.get(device, 0) + 1
            bottom = device in ("M1", "M2")
        else:
            assert len(set(nets)) == 1, name    # dummy: all four on one net
            bottom = nets[0] == "VDD"
            assert nets[0] in ("VDD", "NA", "NB", "NX", "NY")
        assert (params["w"], params["l"]) == (("20u", "10u") if bottom else ("20u", "5u")), name
    assert count == units


def test_no_multiplier_but_one():
    for description in (mirror_cascode.DESCRIPTION, mirror_wilson.DESCRIPTION):
        text = mirrors.Mirror(description).netlist()
        assert text.count("m=") == text.count(" m=1") == 16


def test_nmos_variant_draws_and_netlists(tmp_path):
    description = nmos(mirror_wilson.DESCRIPTION, "nmos_wilson")
    gds = tmp_path / "n.gds"
    mirror = mirrors.build(description, gds=str(gds), spice=str(tmp_path / "n.spice"))
    _, instances = parse((tmp_path / "n.spice").read_text())
    for name, (nets, model, _) in instances.items():
        assert model == "sg13_hv_nmos"
        assert nets[3] == "VSS", name           # every bulk on VSS
    assert instances["XM4_0"][0] == ("IN", "IN", "NX", "VSS")
    assert instances["XM3_0"][0] == ("OUT", "IN", "NY", "VSS")
    assert instances["XM2_0"][0] == ("NY", "NY", "VSS", "VSS")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("nmos_wilson")
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["NWell"])))
    psd = db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["pSD"])))
    assert nwell.is_empty() and not psd.is_empty()
    assert mirror.tie_kind == "ptap"


def test_pmos_top_wells_apart():
    mirror = mirrors.Mirror(mirror_cascode.DESCRIPTION)
    layout, top = mirror.draw()
    wells = db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["NWell"]))).merged()
    assert wells.count() == 3                   # VDD (ring and bottom row), NA, NB
    assert wells.space_check(int(pdk.RULES["NW.b1"] / pdk.DBU)).is_empty()


def test_nokit_and_unknown_device_refused():
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    description["kit"] = "nokit"
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        mirrors.Mirror(description)
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    description["device"] = "nodevice"
    with pytest.raises(ValueError, match="unknown device 'nodevice'"):
        mirrors.Mirror(description)
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    description["kind"] = "simple"
    with pytest.raises(ValueError, match="unknown mirror kind"):
        mirrors.Mirror(description)


@pytest.mark.parametrize("device, part, w, l, ok", [
    ("sg13_hv_pmos", "top", 20.0, 0.40, True),
    ("sg13_hv_pmos", "top", 20.0, 0.395, False),
    ("sg13_hv_pmos", "bottom", 0.30, 10.0, True),
    ("sg13_hv_pmos", "bottom", 0.295, 10.0, False),
    ("sg13_hv_nmos", "bottom", 20.0, 0.45, True),
    ("sg13_hv_nmos", "top", 20.0, 0.445, False),
])
def test_size_limits(device, part, w, l, ok):
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    if device == "sg13_hv_nmos":
        description = nmos(description, "n")
    description[part] = {"w": w, "l": l}
    if ok:
        mirrors.Mirror(description)
    else:
        with pytest.raises(ValueError, match="below the kit's minimum"):
            mirrors.Mirror(description)


@pytest.mark.parametrize("l, ok", [(38.65, True), (38.7, False)])
def test_unit_length_within_latch_up_reach(l, ok):
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    description["bottom"] = {"w": 20.0, "l": l}
    if ok:
        mirrors.Mirror(description)
    else:
        with pytest.raises(ValueError, match="latch-up"):
            mirrors.Mirror(description)


@pytest.mark.parametrize("ratio", [[4, 0], [4.0, 1], "4:1"])
def test_garbled_ratio_refused(ratio):
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    description["ratio"] = ratio
    with pytest.raises(ValueError):
        mirrors.Mirror(description)


@pytest.mark.parametrize("sizes, wider", [(None, "bottom"),
                                          ({"w": 0.3, "l": 0.4}, "top")])
def test_ring_encloses_the_wider_row(sizes, wider):
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    if sizes:
        description["bottom"] = description["top"] = sizes
    mirror = mirrors.Mirror(description)
    left = {"bottom": mirror.bottom.left - mirrors.RING_SPACE, "top": mirror.tops[0].left - mirrors.WELL_SPACE}
    right = {"bottom": mirror.bottom.right + mirrors.RING_SPACE, "top": mirror.tops[1].right + mirrors.WELL_SPACE}
    assert mirror.x1 == pytest.approx(min(left.values())) == pytest.approx(left[wider])
    assert mirror.x2 == pytest.approx(max(right.values())) == pytest.approx(right[wider])
    assert mirror.tops[0].right + mirrors.WELL_SPACE <= mirror.tops[1].left + 1e-9


def pin(x, net):
    return (x, net, 0.145, 0.0)


def test_channel_constraint_puts_the_lower_stub_below_in_both_orders():
    for lower_net, upper_net in (("P", "Q"), ("Q", "P")):
        segments, count, bars = mirrors.channel_tracks([pin(0.0, lower_net), pin(5.0, lower_net)],
                                                       [pin(0.2, upper_net), pin(-5.0, upper_net)], {})
        track = {segment.net: segment.track for segment in segments}
        assert count == 2 and track[lower_net] < track[upper_net] and not bars


def test_channel_same_net_stubs_get_a_bar_and_a_cycle_is_refused():
    _, count, bars = mirrors.channel_tracks([pin(0.0, "P")], [pin(0.3, "P")], {})
    assert count == 1 and bars == [("P", -0.145, 0.445)]
    # P must lie below Q at x = 0 and above it at x = 5: a dogleg would be needed
    assert mirrors.channel_tracks([pin(0.0, "P"), pin(5.0, "Q")],
                                  [pin(0.1, "Q"), pin(5.1, "P")], {}) is None
    # far enough apart in x, the same stubs need no order
    _, count, _ = mirrors.channel_tracks([pin(0.0, "P"), pin(5.0, "Q")],
                                         [pin(0.6, "Q"), pin(5.6, "P")], {})
    assert count == 2


@pytest.mark.parametrize("pattern", ["d A A A A B d", "d B A A A A d", "A A B A A d d"])
def test_uncentrable_pattern_refused(pattern):
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    description["pattern"] = pattern
    with pytest.raises(ValueError, match="cannot be centred"):
        mirrors.Mirror(description)


@pytest.mark.parametrize("pattern, message", [("d A A B A d", "3 A units, not 4"),
                                              ("d A A B B A A d", "2 B units, not 1"),
                                              ("d A A X A A d", "token 'X'")])
def test_garbled_pattern_refused(pattern, message):
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    description["pattern"] = pattern
    with pytest.raises(ValueError, match=message):
        mirrors.Mirror(description)


def bottom_centroids(gds, cell, supply="VDD"):
    """Gate centroids (um) of the bottom devices, grouped by their drain net: devices
    with the supply on one side and another net on the other, read from the GDS."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_polygon_layer(layout.layer(*pdk.LAYERS[name]), name)

    activ, poly = layer("Activ"), layer("GatPoly")
    gate, sd = activ & poly, activ - poly
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": sd, "G": gate, "P": poly})
    stack = [sd, layer("Cont"), layer("Metal1"), layer("Via1"), layer("Metal2"),
             layer("Via2"), layer("Metal3")]
    text = l2n.make_text_layer(layout.layer(*pdk.LAYERS["Metal1.text"]), "m1_text")
    l2n.connect(poly)
    l2n.connect(poly, stack[1])
    for a, b in zip(stack, stack[1:]):
        l2n.connect(a)
        l2n.connect(a, b)
    l2n.connect(stack[-1])
    l2n.connect(stack[2], text)
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    groups = {}
    for device in netlist.circuit_by_name(cell).each_device():
        nets = {device.net_for_terminal(t).name or f"#{device.net_for_terminal(t).cluster_id}"
                for t in ("S", "D")}
        if supply not in nets or len(nets) != 2:
            continue
        (drain,) = nets - {supply}
        groups.setdefault(drain, []).append(device.trans.disp)   # the gate's centre
    centroids = {}
    for drain, centres in groups.items():
        centroids[drain] = (len(centres), sum(c.x for c in centres) / len(centres),
                            sum(c.y for c in centres) / len(centres))
    return centroids


@pytest.mark.parametrize("description", [mirror_cascode.DESCRIPTION, mirror_wilson.DESCRIPTION])
def test_bottom_pair_common_centroid(tmp_path, description):
    gds = tmp_path / "m.gds"
    mirrors.build(description, gds=str(gds))
    groups = bottom_centroids(str(gds), description["name"])
    assert sorted(count for count, _, _ in groups.values()) == [1, 4]
    (_, xa, ya), (_, xb, yb) = groups.values()
    assert abs(xa - xb) <= pdk.GRID + 1e-9 and abs(ya - yb) <= pdk.GRID + 1e-9


def test_centroid_reading_sees_an_offset(tmp_path, monkeypatch):
    # the same reading on a row built off centre (the refusal bypassed) must see the
    # offset: A at slots 1 to 4 and B at 5 is 2.5 slot pitches
    monkeypatch.setattr(mirrors, "check_centroids", lambda p, *a: mirrors.tokens(p))
    description = copy.deepcopy(mirror_cascode.DESCRIPTION)
    description["pattern"] = "d A A A A B d"
    mirror = mirrors.build(description, gds=str(tmp_path / "off.gds"))
    groups = bottom_centroids(str(tmp_path / "off.gds"), description["name"])
    by_count = {count: x for count, x, _ in groups.values()}
    assert by_count[1] - by_count[4] == pytest.approx(2.5 * mirror.bottom.pitch, abs=pdk.GRID)
