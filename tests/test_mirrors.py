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
    lines = [l for l in text.splitlines() if l.strip() and not l.startswith("*")]
    assert lines[0].split()[0] == ".subckt" and lines[-1].split()[0] == ".ends"
    out = {}
    for line in lines[1:-1]:
        tok = line.split()
        assert tok[0].startswith("X"), line
        params = dict(t.split("=") for t in tok[1:] if "=" in t)
        head = [t for t in tok[1:] if "=" not in t]
        assert tok[0] not in out
        out[tok[0]] = (tuple(head[:-1]), head[-1], params)
    return lines[0].split()[2:], out


def nmos(desc, name):
    d = copy.deepcopy(desc)
    d["name"], d["device"] = name, "sg13_hv_nmos"
    d["nets"] = dict(d["nets"], supply="VSS")
    return d


@pytest.mark.parametrize("desc, expect, units", [
    (mirror_cascode.DESCRIPTION, CASCODE, {"M1": 4, "M2": 1, "M3": 4, "M4": 1}),
    (mirror_wilson.DESCRIPTION, WILSON, {"M1": 4, "M2": 1, "M4": 4, "M3": 1})])
def test_netlist_connections(tmp_path, desc, expect, units):
    spice = tmp_path / "m.spice"
    mirrors.build(desc, gds=str(tmp_path / "m.gds"), spice=str(spice), ports=["IN", "OUT", "VDD"])
    ports, inst = parse(spice.read_text())
    assert ports == ["IN", "OUT", "VDD"]
    count = {}
    for name, (nets, model, params) in inst.items():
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
    for desc in (mirror_cascode.DESCRIPTION, mirror_wilson.DESCRIPTION):
        text = mirrors.Mirror(desc).netlist()
        assert text.count("m=") == text.count(" m=1") == 16


def test_nmos_variant_draws_and_netlists(tmp_path):
    d = nmos(mirror_wilson.DESCRIPTION, "nmos_wilson")
    gds = tmp_path / "n.gds"
    m = mirrors.build(d, gds=str(gds), spice=str(tmp_path / "n.spice"))
    _, inst = parse((tmp_path / "n.spice").read_text())
    for name, (nets, model, _) in inst.items():
        assert model == "sg13_hv_nmos"
        assert nets[3] == "VSS", name           # every bulk on VSS
    assert inst["XM4_0"][0] == ("IN", "IN", "NX", "VSS")
    assert inst["XM3_0"][0] == ("OUT", "IN", "NY", "VSS")
    assert inst["XM2_0"][0] == ("NY", "NY", "VSS", "VSS")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("nmos_wilson")
    nwell = db.Region(top.begin_shapes_rec(ly.layer(*pdk.LAYERS["NWell"])))
    psd = db.Region(top.begin_shapes_rec(ly.layer(*pdk.LAYERS["pSD"])))
    assert nwell.is_empty() and not psd.is_empty()
    assert m.tie_kind == "ptap"


def test_pmos_top_wells_apart():
    m = mirrors.Mirror(mirror_cascode.DESCRIPTION)
    ly, top = m.draw()
    wells = db.Region(top.begin_shapes_rec(ly.layer(*pdk.LAYERS["NWell"]))).merged()
    assert wells.count() == 3                   # VDD (ring and bottom row), NA, NB
    assert wells.space_check(int(pdk.RULES["NW.b1"] / pdk.DBU)).is_empty()


def test_nokit_and_unknown_device_refused():
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    d["kit"] = "nokit"
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        mirrors.Mirror(d)
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    d["device"] = "nodevice"
    with pytest.raises(ValueError, match="unknown device 'nodevice'"):
        mirrors.Mirror(d)
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    d["kind"] = "simple"
    with pytest.raises(ValueError, match="unknown mirror kind"):
        mirrors.Mirror(d)


@pytest.mark.parametrize("device, part, w, l, ok", [
    ("sg13_hv_pmos", "top", 20.0, 0.40, True),
    ("sg13_hv_pmos", "top", 20.0, 0.395, False),
    ("sg13_hv_pmos", "bottom", 0.30, 10.0, True),
    ("sg13_hv_pmos", "bottom", 0.295, 10.0, False),
    ("sg13_hv_nmos", "bottom", 20.0, 0.45, True),
    ("sg13_hv_nmos", "top", 20.0, 0.445, False),
])
def test_size_limits(device, part, w, l, ok):
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    if device == "sg13_hv_nmos":
        d = nmos(d, "n")
    d[part] = {"w": w, "l": l}
    if ok:
        mirrors.Mirror(d)
    else:
        with pytest.raises(ValueError, match="below the kit's minimum"):
            mirrors.Mirror(d)


@pytest.mark.parametrize("l, ok", [(38.65, True), (38.7, False)])
def test_unit_length_within_latch_up_reach(l, ok):
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    d["bottom"] = {"w": 20.0, "l": l}
    if ok:
        mirrors.Mirror(d)
    else:
        with pytest.raises(ValueError, match="latch-up"):
            mirrors.Mirror(d)


@pytest.mark.parametrize("ratio", [[4, 0], [4.0, 1], "4:1"])
def test_garbled_ratio_refused(ratio):
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    d["ratio"] = ratio
    with pytest.raises(ValueError):
        mirrors.Mirror(d)


@pytest.mark.parametrize("sizes, wider", [(None, "bottom"),
                                          ({"w": 0.3, "l": 0.4}, "top")])
def test_ring_encloses_the_wider_row(sizes, wider):
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    if sizes:
        d["bottom"] = d["top"] = sizes
    m = mirrors.Mirror(d)
    left = {"bottom": m.bottom.left - mirrors.RING_SPACE, "top": m.tops[0].left - mirrors.WELL_SPACE}
    right = {"bottom": m.bottom.right + mirrors.RING_SPACE, "top": m.tops[1].right + mirrors.WELL_SPACE}
    assert m.x1 == pytest.approx(min(left.values())) == pytest.approx(left[wider])
    assert m.x2 == pytest.approx(max(right.values())) == pytest.approx(right[wider])
    assert m.tops[0].right + mirrors.WELL_SPACE <= m.tops[1].left + 1e-9


def pin(x, net):
    return (x, net, 0.145, 0.0)


def test_channel_constraint_puts_the_lower_stub_below_in_both_orders():
    for lower_net, upper_net in (("P", "Q"), ("Q", "P")):
        segs, n, bars = mirrors.channel_tracks([pin(0.0, lower_net), pin(5.0, lower_net)],
                                               [pin(0.2, upper_net), pin(-5.0, upper_net)], {})
        track = {s.net: s.track for s in segs}
        assert n == 2 and track[lower_net] < track[upper_net] and not bars


def test_channel_same_net_stubs_get_a_bar_and_a_cycle_is_refused():
    segs, n, bars = mirrors.channel_tracks([pin(0.0, "P")], [pin(0.3, "P")], {})
    assert n == 1 and bars == [("P", -0.145, 0.445)]
    # P must lie below Q at x = 0 and above it at x = 5: a dogleg would be needed
    assert mirrors.channel_tracks([pin(0.0, "P"), pin(5.0, "Q")],
                                  [pin(0.1, "Q"), pin(5.1, "P")], {}) is None
    # far enough apart in x, the same stubs need no order
    segs, n, _ = mirrors.channel_tracks([pin(0.0, "P"), pin(5.0, "Q")],
                                        [pin(0.6, "Q"), pin(5.6, "P")], {})
    assert n == 2


@pytest.mark.parametrize("pattern", ["d A A A A B d", "d B A A A A d", "A A B A A d d"])
def test_uncentrable_pattern_refused(pattern):
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    d["pattern"] = pattern
    with pytest.raises(ValueError, match="cannot be centred"):
        mirrors.Mirror(d)


@pytest.mark.parametrize("pattern, message", [("d A A B A d", "3 A units, not 4"),
                                              ("d A A B B A A d", "2 B units, not 1"),
                                              ("d A A X A A d", "token 'X'")])
def test_garbled_pattern_refused(pattern, message):
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    d["pattern"] = pattern
    with pytest.raises(ValueError, match=message):
        mirrors.Mirror(d)


def bottom_centroids(gds, cell, supply="VDD"):
    """Gate centroids (um) of the bottom devices, grouped by their drain net: devices
    with the supply on one side and another net on the other, read from the GDS."""
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def layer(name):
        return l2n.make_polygon_layer(ly.layer(*pdk.LAYERS[name]), name)

    activ, poly = layer("Activ"), layer("GatPoly")
    gate, sd = activ & poly, activ - poly
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": sd, "G": gate, "P": poly})
    stack = [sd, layer("Cont"), layer("Metal1"), layer("Via1"), layer("Metal2"),
             layer("Via2"), layer("Metal3")]
    text = l2n.make_text_layer(ly.layer(*pdk.LAYERS["Metal1.text"]), "m1_text")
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
    for dev in netlist.circuit_by_name(cell).each_device():
        nets = {dev.net_for_terminal(t).name or f"#{dev.net_for_terminal(t).cluster_id}"
                for t in ("S", "D")}
        if supply not in nets or len(nets) != 2:
            continue
        (drain,) = nets - {supply}
        groups.setdefault(drain, []).append(dev.trans.disp)   # the gate's centre
    out = {}
    for drain, centres in groups.items():
        out[drain] = (len(centres), sum(c.x for c in centres) / len(centres),
                      sum(c.y for c in centres) / len(centres))
    return out


@pytest.mark.parametrize("desc", [mirror_cascode.DESCRIPTION, mirror_wilson.DESCRIPTION])
def test_bottom_pair_common_centroid(tmp_path, desc):
    gds = tmp_path / "m.gds"
    mirrors.build(desc, gds=str(gds))
    groups = bottom_centroids(str(gds), desc["name"])
    assert sorted(n for n, _, _ in groups.values()) == [1, 4]
    (_, xa, ya), (_, xb, yb) = groups.values()
    assert abs(xa - xb) <= pdk.GRID + 1e-9 and abs(ya - yb) <= pdk.GRID + 1e-9


def test_centroid_reading_sees_an_offset(tmp_path, monkeypatch):
    # the same reading on a row built off centre (the refusal bypassed) must see the
    # offset: A at slots 1 to 4 and B at 5 is 2.5 slot pitches
    monkeypatch.setattr(mirrors, "check_centroids", lambda p, *a: mirrors.tokens(p))
    d = copy.deepcopy(mirror_cascode.DESCRIPTION)
    d["pattern"] = "d A A A A B d"
    m = mirrors.build(d, gds=str(tmp_path / "off.gds"))
    groups = bottom_centroids(str(tmp_path / "off.gds"), d["name"])
    by_count = {n: x for n, x, _ in groups.values()}
    assert by_count[1] - by_count[4] == pytest.approx(2.5 * m.bottom.pitch, abs=pdk.GRID)
