"""Tests of loris.gates and the logic cell: switch-level truth, Table 1, make-before-break,
taps and wells."""

import itertools
import os

import klayout.db as db
import pytest

from loris import build, gates, geom, logic, pdk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = build.load_cell("logic", ROOT)

RAILS = {"VDD": 1, "VBM": 1, "VBL": 1, "VSS": 0}
CONDUCTS_AT = {"sg13_hv_nmos": 1, "sg13_hv_pmos": 0}
BITS = [f"B{i}" for i in range(1, 9)]
LATE = [f"D{i}" for i in range(1, 9)]
GROUPS = (1, 2, 4, 8, 16, 32, 64)
LEGS = ("16", "8", "4", "2", "1", "H")
SIZE = {"wn": 1.0, "wp": 2.0, "l": 0.45}


class Switches:
    """A transistor netlist at switch level. The rails and the given input nets are
    sources; every other net takes the level of the single source it reaches through
    conducting devices. Each channel-connected group is solved once per set of gate
    levels and remembered."""

    def __init__(self, devices, inputs, rails=RAILS):
        self.rails, self.inputs = dict(rails), list(inputs)
        fixed = set(self.rails) | set(self.inputs)
        parent = {}

        def find(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for device in devices:
            if device["model"] not in CONDUCTS_AT:
                raise ValueError(f"device {device['name']}: unknown model {device['model']}")
            free = [net for net in (device["d"], device["s"]) if net not in fixed]
            for net in free:
                parent.setdefault(net, net)
            if len(free) == 2:
                parent[find(free[0])] = find(free[1])

        # channel-connected groups, each with its devices and the nets on their gates
        groups = {}
        for device in devices:
            free = [net for net in (device["d"], device["s"]) if net not in fixed]
            if free:
                groups.setdefault(find(free[0]), []).append(device)
        self.groups = []
        for members in groups.values():
            nets = sorted({net for device in members for net in (device["d"], device["s"])
                           if net not in fixed})
            controls = sorted({device["g"] for device in members})
            self.groups.append({"nets": nets, "devices": members, "gates": controls, "memo": {}})
        self.gate_nets = {device["g"] for device in devices} - fixed
        self._order()

    def _order(self):
        """Groups that drive others first, so one sweep usually settles."""
        driver = {net: i for i, group in enumerate(self.groups) for net in group["nets"]}
        done, order = set(), []

        def visit(i, path):
            if i in done or i in path:
                return
            path.add(i)
            for net in self.groups[i]["gates"]:
                if net in driver:
                    visit(driver[net], path)
            done.add(i)
            order.append(self.groups[i])

        for i in range(len(self.groups)):
            visit(i, set())
        self.groups = order

    def _solve(self, group, key):
        levels = dict(zip(group["gates"], key))
        parent = {net: net for net in group["nets"]}

        def find(net):
            while parent[net] != net:
                net = parent[net]
            return net

        attached = []
        for device in group["devices"]:
            if levels[device["g"]] != CONDUCTS_AT[device["model"]]:
                continue
            d, s = device["d"], device["s"]
            if d in parent and s in parent:
                parent[find(d)] = find(s)
            else:
                attached.append((d, s) if d in parent else (s, d))
        reached = {}
        for net, source in attached:
            reached.setdefault(find(net), set()).add(source)
        return {net: frozenset(reached.get(find(net), ())) for net in group["nets"]}

    def settle(self, given, driven=()):
        """Levels of every net for the input levels `given`, and the sources each net
        reaches. Every net on a gate and every net in `driven` must reach exactly one
        source, and no net two."""
        if set(given) != set(self.inputs):
            raise ValueError(f"inputs given {sorted(given)}, expected {sorted(self.inputs)}")
        levels = {**self.rails, **given}
        reached = {}
        for _ in range(len(self.groups) + 1):
            changed = False
            for group in self.groups:
                key = tuple(levels.get(net) for net in group["gates"])
                if key not in group["memo"]:
                    group["memo"][key] = self._solve(group, key)
                for net, sources in group["memo"][key].items():
                    level = levels[next(iter(sources))] if len(sources) == 1 else None
                    if net not in reached or levels[net] != level:
                        changed = True
                    levels[net], reached[net] = level, sources
            if not changed:
                break
        else:
            raise AssertionError("the netlist does not settle")

        shorted = {net: sorted(sources) for net, sources in reached.items() if len(sources) > 1}
        if shorted:
            raise AssertionError(f"nets reach more than one source: {shorted}")
        for net in sorted(self.gate_nets | set(driven)):
            if not reached.get(net):
                raise AssertionError(f"net {net} floats")
        return levels, reached


def bits(code):
    return {f"B{i}": (code >> (8 - i)) & 1 for i in range(1, 9)}


def expected_gates(code):
    """Switch gate levels for one code (1 = on): the master pair of the segment's weight,
    the legs from eta and B5 to B8 towards the sign's output, leg 1/2 by the sign alone."""
    b = bits(code)
    segment = 4 * b["B2"] + 2 * b["B3"] + b["B4"]
    weight = 1 if segment in (0, 1) else 2 ** (segment - 1)
    eta = int(segment != 0)
    table = {}
    for k in GROUPS:
        table[f"GM{k}"] = int(k == weight)
        table[f"GD{k}"] = 1 - table[f"GM{k}"]
    for leg, bit in (("16", eta), ("8", b["B5"]), ("4", b["B6"]), ("2", b["B7"]), ("1", b["B8"])):
        table[f"G{leg}P"] = bit & b["B1"]
        table[f"G{leg}N"] = bit & (1 - b["B1"])
        table[f"G{leg}D"] = 1 - bit
    table.update({"GHP": b["B1"], "GHN": 1 - b["B1"], "GHD": 0})
    return table


def switch_groups():
    """Each master pair and leg triple: one of its paths is on at a time."""
    return ([(f"GM{k}", f"GD{k}") for k in GROUPS]
            + [(f"G{leg}P", f"G{leg}N", f"G{leg}D") for leg in LEGS])


def table_one(b2, b3, b4):
    n2, n3, n4 = 1 - b2, 1 - b3, 1 - b4
    return {"A": b2 & b3 & b4, "B": b2 & b3 & n4, "C": b2 & n3 & b4, "D": b2 & n3 & n4,
            "E": n2 & b3 & b4, "F": n2 & b3 & n4, "G": n2 & n3, "ETA": 1 - (n2 & n3 & n4)}


@pytest.fixture(scope="module")
def cell_devices():
    return logic.Logic(CELL.DESCRIPTION).devices()


@pytest.fixture(scope="module")
def steady(cell_devices):
    return Switches(cell_devices, BITS)


# gate netlists

FUNCTIONS = {
    "inv": lambda a: 1 - a,
    "nand2": lambda a, b: 1 - (a & b),
    "nand3": lambda a, b, c: 1 - (a & b & c),
    "nor2": lambda a, b: 1 - (a | b),
    "nor3": lambda a, b, c: 1 - (a | b | c),
}


def one_gate(kind, inputs):
    return {"name": "X", "kind": kind, "in": list(inputs), "out": "Y", **SIZE}


@pytest.mark.parametrize("kind", sorted(FUNCTIONS))
def test_gate_truth_table(kind):
    names = gates.KINDS[kind]["inputs"]
    made = gates.transistors(one_gate(kind, names), "VDD", "VSS")
    network = Switches(made, names)
    for levels in itertools.product((0, 1), repeat=len(names)):
        _, reached = network.settle(dict(zip(names, levels)), driven=["Y"])
        out = FUNCTIONS[kind](*levels)
        assert reached["Y"] == {"VDD" if out else "VSS"}, (kind, levels)

    # bulks on the rails
    for device in made:
        assert device["b"] == ("VSS" if device["model"] == "sg13_hv_nmos" else "VDD")


def test_gate_refuses_wrong_input_count():
    with pytest.raises(ValueError, match="nand2 takes 2 inputs, not 3"):
        gates.transistors(one_gate("nand2", "ABC"), "VDD")
    with pytest.raises(ValueError, match="nor3 takes 3 inputs, not 2"):
        gates.transistors(one_gate("nor3", "AB"), "VDD")


def test_gate_refuses_unknown_kind():
    with pytest.raises(ValueError, match="unknown gate 'xor2'"):
        gates.GateRow([{"supply": "VDD", "gates": [one_gate("xor2", "AB")]}])
    with pytest.raises(ValueError, match="unknown gate 'xor2'"):
        gates.transistors(one_gate("xor2", "AB"), "VDD")


def test_settle_refuses_missing_input_and_floating_net():
    made = gates.transistors(one_gate("nand2", "AB"), "VDD")
    with pytest.raises(ValueError, match="inputs given"):
        Switches(made, "AB").settle({"A": 1})

    # B is on a gate but neither given nor driven
    with pytest.raises(AssertionError, match="net B floats"):
        Switches(made, "A").settle({"A": 1})


def test_settle_refuses_a_fight():
    made = (gates.transistors({**one_gate("inv", "A"), "name": "X1"}, "VDD")
            + gates.transistors({**one_gate("inv", "B"), "name": "X2"}, "VDD"))
    network = Switches(made, "AB")
    network.settle({"A": 1, "B": 1})
    with pytest.raises(AssertionError, match="more than one source"):
        network.settle({"A": 1, "B": 0})


# decode and drivers

def test_table_one_decode(steady):
    for b1, b2, b3, b4 in itertools.product((0, 1), repeat=4):
        code = 128 * b1 + 64 * b2 + 32 * b3 + 16 * b4 + 5
        levels, _ = steady.settle(bits(code))
        assert [levels[net] for net in LATE] == [levels[net] for net in BITS]
        for name, value in table_one(b2, b3, b4).items():
            assert levels["S" + name] == value, (code, "S" + name)
            assert levels["T" + name] == value, (code, "T" + name)


def test_switch_gates_for_every_code(steady):
    names = set(expected_gates(0))
    assert set(CELL.DESCRIPTION["outputs"]) == names
    for code in range(256):
        expect = expected_gates(code)
        levels, reached = steady.settle(bits(code), driven=names)
        assert {name: levels[name] for name in names} == expect, code
        for name in names:
            high = "VBM" if name.startswith(("GM", "GD")) else "VBL"
            assert reached[name] == {high if expect[name] else "VSS"}, (code, name)
        for group in switch_groups():
            assert sum(expect[name] for name in group) == 1, (code, group)


def test_make_before_break(cell_devices):
    # the delay chain is cut: the late bits are held at the old code
    network = Switches(cell_devices, BITS + LATE)
    names = set(expected_gates(0))
    for old, new in itertools.product(range(256), repeat=2):
        given = {**bits(new), **{f"D{i}": bits(old)[f"B{i}"] for i in range(1, 9)}}
        levels, _ = network.settle(given, driven=names)
        before, after = expected_gates(old), expected_gates(new)
        for group in switch_groups():
            on = {name for name in group if levels[name]}
            assert on, (old, new, group)
            assert on == {name for name in group if before[name] or after[name]}, (old, new, group)


# latch-up taps

def regions(layout, cell):
    """Merged drawing layers and the device and tap Activ derived from them."""
    found = {}
    for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1"):
        found[name] = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name])))
    activ = found["Activ"]
    mos = activ.interacting(found["GatPoly"])
    taps = activ.not_interacting(found["GatPoly"]).interacting(found["Cont"])
    found["nmos"] = mos - found["pSD"]
    found["pmos"] = mos & found["pSD"]
    found["ptap"] = (taps & found["pSD"]) - found["NWell"]
    found["ntap"] = (taps & found["NWell"]) - found["pSD"]
    return found


def beyond(devices, taps, distance):
    """The parts of `devices` farther than `distance` um from every tap."""
    if devices.is_empty():
        raise ValueError("no device Activ to check")
    # a 128-gon inside the circle, so the reach is never overstated
    radius = geom.dbu(distance) - 1
    disk = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 128)
    reach = taps.minkowski_sum(disk) if not taps.is_empty() else db.Region()
    return devices - reach


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = tmp_path_factory.mktemp("logic") / "logic.gds"
    logic.build(CELL.DESCRIPTION, str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def test_every_device_near_a_tap(built):
    found = regions(*built)
    assert (found["nmos"] & found["NWell"]).is_empty()
    assert (found["pmos"] - found["NWell"]).is_empty()
    assert beyond(found["nmos"], found["ptap"], pdk.RULES["LU.b"]).is_empty()
    assert beyond(found["pmos"], found["ntap"], pdk.RULES["LU.a"]).is_empty()


def long_row():
    layout = db.Layout()
    layout.dbu = pdk.DBU
    cell = layout.create_cell("row")
    row = gates.GateRow([{"supply": "VDD", "gates": [
        {**one_gate("inv", [f"A{i}"]), "name": f"X{i}", "out": f"Y{i}"} for i in range(30)]}])
    rails = row.draw(geom.Canvas(layout, cell), 0.0, 0.0)[1]
    return layout, cell, rails


def test_tap_check_catches_a_missing_tap():
    found = regions(*long_row()[:2])
    nmos, ptap = found["nmos"], found["ptap"]
    assert nmos.bbox().width() > geom.dbu(50)
    assert beyond(nmos, ptap, 20).is_empty()

    # strip removed: every n device misses
    strip = ptap.bbox()
    assert (beyond(nmos, ptap - db.Region(strip), 20) ^ nmos).is_empty()

    # strip cut to its first 5 um: only what lies past 25 um misses
    kept = ptap & db.Region(db.Box(strip.left, strip.bottom, strip.left + geom.dbu(5), strip.top))
    missed = beyond(nmos, kept, 20)
    assert not missed.is_empty()
    reach = kept.bbox().right + geom.dbu(20)
    assert missed.bbox().left > reach - geom.dbu(0.1)
    far = db.Region(db.Box(reach, strip.bottom, nmos.bbox().right, nmos.bbox().top))
    assert ((nmos & far) - missed).is_empty()


def test_tap_check_refuses_no_devices():
    with pytest.raises(ValueError, match="no device Activ"):
        beyond(db.Region(), db.Region(db.Box(0, 0, 1000, 1000)), 20)


# wells

def wells_by_supply(found, metal, supplies):
    """NWell polygons by the supply whose Metal1 reaches their ntap; every supply must own
    one and no well two supplies."""
    wells = {}
    for supply in supplies:
        wells[supply] = found["NWell"].interacting(found["ntap"].interacting(metal[supply]))
        if wells[supply].is_empty():
            raise ValueError(f"supply {supply} has no NWell")
    for a, b in itertools.combinations(supplies, 2):
        if not (wells[a] & wells[b]).is_empty():
            raise ValueError(f"supplies {a} and {b} share an NWell")
    return wells


def check_well_spacing(wells):
    space = geom.dbu(pdk.RULES["NW.b1"])
    for a, b in itertools.combinations(sorted(wells), 2):
        assert wells[a].separation_check(wells[b], space).is_empty(), (a, b)


@pytest.mark.parametrize("index", [0, 1])
def test_row_wells_by_supply(index):
    spec = CELL.DESCRIPTION["rows"][index]
    layout = db.Layout()
    layout.dbu = pdk.DBU
    cell = layout.create_cell("row")
    row = gates.GateRow(spec["segments"], spec["facing"])
    rails = row.draw(geom.Canvas(layout, cell), 0.0, 0.0)[1]
    found = regions(layout, cell)
    metal = {net: db.Region([db.DBox(*box).to_itype(pdk.DBU) for box in boxes])
             for net, boxes in rails.items()}
    supplies = sorted({segment["supply"] for segment in spec["segments"]})
    wells = wells_by_supply(found, metal, supplies)

    assert found["NWell"].merged().count() == len(spec["segments"])
    for supply in supplies:
        count = sum(segment["supply"] == supply for segment in spec["segments"])
        assert wells[supply].merged().count() == count
    assert (found["pmos"] - found["NWell"]).is_empty()
    check_well_spacing(wells)


def test_cell_wells_by_supply(built):
    layout, cell = built
    found = regions(layout, cell)
    labels = db.Texts(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal1.text"])))
    metal = {}
    for supply in ("VDD", "VBM", "VBL"):
        metal[supply] = found["Metal1"].interacting(labels.with_text(supply, False))
    wells = wells_by_supply(found, metal, sorted(metal))
    assert (found["NWell"] - wells["VDD"] - wells["VBM"] - wells["VBL"]).is_empty()
    check_well_spacing(wells)


def test_wells_refuse_a_missing_well():
    layout, cell, rails = long_row()
    found = regions(layout, cell)
    metal = {net: db.Region([db.DBox(*box).to_itype(pdk.DBU) for box in boxes])
             for net, boxes in rails.items()}
    found["NWell"] = db.Region()
    with pytest.raises(ValueError, match="supply VDD has no NWell"):
        wells_by_supply(found, metal, ["VDD"])


def test_well_spacing_catches_close_wells():
    near = {"VBM": db.Region(db.Box(0, 0, 5000, 5000)),
            "VBL": db.Region(db.Box(6000, 0, 11000, 5000))}
    with pytest.raises(AssertionError):
        check_well_spacing(near)
    near["VBL"].move(geom.dbu(1.0), 0)
    check_well_spacing(near)
