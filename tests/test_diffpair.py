"""Tests of loris.diffpair on the built diffpair: halves from the GDS, the netlist, refusals."""

import copy
import os
from collections import Counter

import klayout.db as db
import pytest

from loris import build, diffpair, pdk, rows
from loris.checks import check_centroid, run_all

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = build.load_cell("diffpair", ROOT)
DESCRIPTION = CELL.DESCRIPTION
FINGERS = DESCRIPTION["fingers"]
W, L = DESCRIPTION["w"], DESCRIPTION["l"]
NOT_EXTENDED = "checks not yet extended to pmos pairs"


def pair_devices(gds):
    """{(gate net, drain and source nets, W, L): count} of every PMOS unit in a GDS, by
    KLayout's own MOS extraction, the nets named by the top cell's labels."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*pdk.LAYERS[name]), name)

    activ, poly, implant = layer("Activ"), layer("GatPoly"), layer("pSD")
    metals = [layer(name) for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    texts = {name: l2n.make_text_layer(layout.layer(*pdk.LAYERS[name + ".text"]), name + ".text")
             for name in ("Metal1", "Metal3")}
    gate = (activ & implant) & poly
    diffusion = (activ & implant) - poly
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": diffusion, "G": gate, "P": poly})

    # diffusion and poly up to Metal3
    for region in [diffusion, poly] + metals:
        l2n.connect(region)
    l2n.connect(diffusion, metals[0])
    l2n.connect(poly, metals[0])
    for below, above in zip(metals, metals[1:]):
        l2n.connect(below, above)
    l2n.connect(metals[1], texts["Metal1"])
    l2n.connect(metals[5], texts["Metal3"])
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.flatten()
    circuit = next(netlist.each_circuit_top_down())
    found = Counter()
    for device in circuit.each_device():
        net = {terminal: device.net_for_terminal(terminal).name for terminal in ("G", "S", "D")}
        key = (net["G"], tuple(sorted((net["S"], net["D"]))), round(device.parameter("W"), 3),
               round(device.parameter("L"), 3))
        found[key] += 1
    return found


def pmos_block():
    units = [{"name": f"M_{i}", "d": "D", "g": "G", "s": "S", "w": 2.0, "l": 0.5} for i in range(2)]
    ends = [rows.dummy("X0", "VDD", 2.0, 0.5), rows.dummy("X1", "VDD", 2.0, 0.5)]
    specs = [{"units": ends[:1] + units + ends[1:], "w": 2.0, "l": 0.5}]
    return rows.Block("small_pmos", "sg13_hv_pmos", specs, "VDD", ["D", "G", "S", "VDD"])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("diffpair")
    paths = {kind: str(folder / f"diffpair.{kind}") for kind in ("gds", "spice", "json")}
    diffpair.build(DESCRIPTION, paths["gds"], paths["spice"], paths["json"], CELL.PORTS)
    return paths


def test_halves_read_from_gds(built):
    found = pair_devices(built["gds"])
    dummies = 2 * len(DESCRIPTION["pattern"]) * DESCRIPTION["dummies"]
    columns = len(DESCRIPTION["pattern"][0]) + 2 * DESCRIPTION["dummies"]
    dummies += 2 * DESCRIPTION["dummy_rows"] * columns
    assert found == {("INP", ("DA", "TAIL"), W, L): FINGERS,
                     ("INN", ("DB", "TAIL"), W, L): FINGERS,
                     ("VDD", ("VDD", "VDD"), W, L): dummies}


def test_netlist_devices(built):
    with open(built["spice"]) as handle:
        lines = [line.split() for line in handle if not line.startswith("*")]
    assert lines[0] == [".subckt", "diffpair"] + CELL.PORTS
    assert lines[-1] == [".ends", "diffpair"]
    devices = Counter(tuple(line[1:]) for line in lines[1:-1])
    sizes = ["sg13_hv_pmos", "w=5u", "l=5u", "ng=1", "m=1"]
    assert devices == {("DA", "INP", "TAIL", "VDD", *sizes): FINGERS,
                       ("DB", "INN", "TAIL", "VDD", *sizes): FINGERS,
                       ("VDD", "VDD", "VDD", "VDD", *sizes): 16}
    assert all(line[0].startswith("X") for line in lines[1:-1])


def test_every_finger_within_limits(built):
    layout = db.Layout()
    layout.read(built["gds"])
    top = layout.top_cells()[0]

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()

    gates = list((region("Activ") & region("GatPoly")).each())
    assert len(gates) == 2 * FINGERS + 16
    for gate in gates:
        width = gate.bbox().height() * layout.dbu
        assert 0.3 - 1e-9 <= width <= diffpair.MAX_W + 1e-9


def test_pattern_forms():
    assert diffpair.read_pattern("ABBA/BAAB") == diffpair.read_pattern(["ABBA", "BAAB"])
    assert diffpair.read_pattern("A B B A / B A A B") == [list("ABBA"), list("BAAB")]
    diffpair.check_pattern(diffpair.read_pattern(["AB", "BA"]), 2)
    diffpair.check_pattern(diffpair.read_pattern("ABBA"), 2)
    diffpair.check_pattern(diffpair.read_pattern("AABB/BBAA"), 4)


def changed(**change):
    description = copy.deepcopy(DESCRIPTION)
    for key, value in change.items():
        if key in diffpair.NETS or key == "supply":
            description["nets"][key] = value
        else:
            description[key] = value
    return description


@pytest.mark.parametrize("change, message", [
    ({"pattern": ["ABCA", "BAAB"]}, "unknown token 'C'"),
    ({"pattern": ["ABBA", "BAA"]}, "unequal length"),
    ({"pattern": ["ABBA", "BAAB", ""]}, "empty row"),
    ({"fingers": 3}, "has 4 A units, not fingers = 3"),
    ({"pattern": "AABB/AABB", "fingers": 4}, "cannot be centred"),
    ({"pattern": "AABB", "fingers": 2}, "cannot be centred"),
    ({"pattern": "AB", "fingers": 1}, "cannot be centred"),
    ({"pattern": ["AB", "AB"], "fingers": 2}, "cannot be centred"),
    ({"gate_b": "INP"}, "not distinct"),
    ({"supply": "TAIL"}, "not distinct"),
    ({"w": 12.0}, "wider than a finger may be"),
    ({"w": 0.1}, "below the kit's minimum"),
    ({"fingers": 0}, "not a whole count"),
    ({"dummies": -1}, "not a whole count"),
    ({"device": "sg13_lv_nmos"}, "unknown device"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
])
def test_bad_descriptions_refused(change, message):
    with pytest.raises(ValueError, match=message):
        diffpair.DiffPair(changed(**change))


def test_missing_net_refused():
    description = copy.deepcopy(DESCRIPTION)
    del description["nets"]["source"]
    with pytest.raises(ValueError, match="lack source"):
        diffpair.DiffPair(description)


def test_nmos_pair_and_default_supply():
    description = changed(device="sg13_hv_nmos")
    del description["nets"]["supply"]
    pair = diffpair.DiffPair(description)
    pair.draw()
    assert pair.supply == "VSS" and pair.ports()[-1] == "VSS"
    assert pair.intent()["rings"][0]["kind"] == "ptap"


def test_rows_for_a_larger_block():
    pair = diffpair.DiffPair(DESCRIPTION)
    specs = pair.rows("DP_")
    assert len(specs) == len(DESCRIPTION["pattern"]) + 2 * DESCRIPTION["dummy_rows"]
    assert {spec["band"] for spec in specs} == {"DP_pair"}
    assert len({len(spec["units"]) for spec in specs}) == 1
    assert all(unit["name"].startswith("DP_") for spec in specs for unit in spec["units"])
    block = rows.Block("larger", pair.device, specs, pair.supply, pair.ports())
    assert len({row.pitch for row in block.rows}) == 1
    steps = {round(a.y0 - b.y0, 6) for a, b in zip(block.rows, block.rows[1:])}
    assert len(steps) == 1


def test_intent(built):
    pair = diffpair.DiffPair(DESCRIPTION)
    pair.draw()
    intent = pair.intent()
    assert intent["groups"] == {"DA": FINGERS, "DB": FINGERS}
    assert intent["gate_nets"] == {"DA": "INP", "DB": "INN"}
    assert intent["source_net"] == "TAIL" and intent["dummy_net"] == "VDD"
    assert intent["gate_net"] is None
    assert sorted(intent["nets"]) == sorted(CELL.PORTS)
    assert intent["rings"] == [{"supply": "VDD", "kind": "ntap", "outer": list(pair.block.outer)}]


def test_pmos_block_without_labels():
    layout, top = pmos_block().draw(labels=False)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        assert not list(top.shapes(index).each(db.Shapes.STexts)), info
        if info.datatype == 2:
            assert top.shapes(index).is_empty(), info
    for name in ("Metal1.text", "Metal2.text", "Metal3.text"):
        index = layout.find_layer(*pdk.LAYERS[name])
        if index is not None:
            assert db.Texts(top.begin_shapes_rec(index)).is_empty(), name

    layout, top = pmos_block().draw()
    labels = {shape.text.string
              for name in ("Metal1.text", "Metal3.text")
              for shape in top.shapes(layout.layer(*pdk.LAYERS[name])).each(db.Shapes.STexts)}
    assert labels == {"D", "G", "S", "VDD"}


def test_built_pair_passes_the_checks(built):
    results = run_all(built["gds"], built["json"])
    assert all(result.ok for result in results), [result.line() for result in results]


def test_unit_moved_one_finger_fails_centroid(built, tmp_path, monkeypatch):
    assert check_centroid(built["gds"], built["json"]).ok

    # the last A of the lower row swapped with the B beside it
    monkeypatch.setattr(diffpair, "check_pattern", lambda rows, fingers: None)
    variant = changed(pattern=["ABBA", "BABA"])
    paths = {kind: str(tmp_path / f"diffpair.{kind}") for kind in ("gds", "json")}
    diffpair.build(variant, paths["gds"], None, paths["json"], CELL.PORTS)
    result = check_centroid(paths["gds"], paths["json"])
    assert not result.ok
    assert "DA off by" in result.message and "DB off by" in result.message
