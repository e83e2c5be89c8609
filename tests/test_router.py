"""Tests of loris.router's channel router: doglegs, refusals and the drawn channel."""

import dataclasses
import math
import random

import klayout.db as db
import pytest

from loris import geom, pdk, router

# A needs a dogleg at x = 1.1: above B at x = 0, below it at x = 2.2
DOGLEG_TOP = [(0.0, "A"), (1.1, "A"), (2.2, "B")]
DOGLEG_BOTTOM = [(0.0, "B"), (2.2, "A")]


def fixed_channel(seed=3, nets=30, columns=60, pins=4, pitch=1.1):
    rng = random.Random(seed)
    slots = [(c, edge) for c in range(columns) for edge in ("top", "bottom")]
    rng.shuffle(slots)
    top, bottom = [], []
    for i in range(nets):
        for c, edge in slots[pins * i:pins * (i + 1)]:
            (top if edge == "top" else bottom).append((round(c * pitch, 6), f"N{i}"))
    return top, bottom


def depth(level, route):
    return {"top": -1, "bottom": route.tracks}.get(level, level)


def check_route(route, top, bottom, left=(), right=()):
    branch_at = {(net, x): (depth(upper, route), depth(lower, route)) for net, x, upper, lower in route.branches}

    # vertical constraints
    bottom_net = dict(bottom)
    for x, net in top:
        other = bottom_net.get(x)
        if other is not None and other != net:
            assert branch_at[(net, x)][1] < branch_at[(other, x)][0], (net, other, x)

    # runs on one track keep the gap
    for track in range(route.tracks):
        runs = sorted((x1, x2) for _, x1, x2, t in route.runs if t == track)
        for (_, end), (start, _) in zip(runs, runs[1:]):
            assert start >= end + router.MIN_GAP - 1e-9

    # one tree per net, touching all its terminals
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    for net, x, upper, lower in route.branches:
        if upper == "top":
            join(("top", x), ("branch", net, x))
        if lower == "bottom":
            join(("bottom", x), ("branch", net, x))
    for net, x1, x2, track in route.runs:
        run = ("run", net, x1, track)
        if x1 == -math.inf:
            join(("left", net), run)
        if x2 == math.inf:
            join(("right", net), run)
        for name, x, upper, lower in route.branches:
            if name == net and x1 <= x <= x2 and depth(upper, route) <= track <= depth(lower, route):
                join(run, ("branch", net, x))
    nets = {net for _, net in top + bottom} | set(left) | set(right)
    for net in nets:
        nodes = [("top", x) for x, name in top if name == net] + [("bottom", x) for x, name in bottom if name == net]
        nodes += [("left", net)] * (net in left) + [("right", net)] * (net in right)
        nodes += [("run", name, x1, t) for name, x1, _, t in route.runs if name == net]
        nodes += [("branch", name, x) for name, x, _, _ in route.branches if name == net]
        assert len({find(node) for node in nodes}) == 1, net


def test_dogleg_splits_net_across_two_tracks():
    route = router.route_channel(DOGLEG_TOP, DOGLEG_BOTTOM)
    check_route(route, DOGLEG_TOP, DOGLEG_BOTTOM)
    runs = {(x1, x2): track for net, x1, x2, track in route.runs if net == "A"}
    assert set(runs) == {(0.0, 1.1), (1.1, 2.2)}
    assert runs[(0.0, 1.1)] != runs[(1.1, 2.2)]
    assert ("A", 1.1, "top", max(runs.values())) in route.branches
    assert route.tracks == 3


def test_cyclic_vertical_constraint_refused():
    with pytest.raises(ValueError, match="cyclic vertical constraint") as error:
        router.route_channel([(0.0, "A"), (1.1, "B")], [(0.0, "B"), (1.1, "A")])
    assert "A above B at x = 0" in str(error.value) and "B above A at x = 1.1" in str(error.value)


def test_fixed_channel_keeps_constraints_and_connects():
    top, bottom = fixed_channel()
    route = router.route_channel(top, bottom, left=["N0", "N1"], right=["N2"])
    check_route(route, top, bottom, ["N0", "N1"], ["N2"])
    assert set(route.left) == {"N0", "N1"} and set(route.right) == {"N2"}


def test_straight_net_and_exits():
    top, bottom = [(0.0, "A"), (1.1, "B")], [(0.0, "A"), (2.2, "B")]
    route = router.route_channel(top, bottom, left=["C"], right=["C", "B"])
    check_route(route, top, bottom, ["C"], ["C", "B"])
    assert ("A", 0.0, "top", "bottom") in route.branches
    assert not [run for run in route.runs if run[0] == "A"]
    assert ("C", -math.inf, math.inf, route.left["C"]) in route.runs


def test_close_columns_refused():
    with pytest.raises(ValueError, match=r"x = 1.1 \(top A\) and x = 1.5 \(bottom B\)"):
        router.route_channel([(1.1, "A"), (3.3, "A")], [(1.5, "B"), (4.4, "B")])


def test_one_terminal_net_refused():
    with pytest.raises(ValueError, match="net B has one terminal"):
        router.route_channel([(0.0, "A"), (1.1, "B")], [(2.2, "A")])
    with pytest.raises(ValueError, match="net C has one terminal"):
        router.route_channel([(0.0, "A")], [(1.1, "A")], left=["C"])


@pytest.mark.parametrize("pin", [("1.1", "A"), (1.1, 3), (1.1,), None, (True, "A"), (math.nan, "A")])
def test_garbled_pin_refused(pin):
    with pytest.raises((TypeError, ValueError)):
        router.route_channel([(0.0, "A"), pin], [(2.2, "A")])


def shapes(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name])))


def connected(metal2, via2, metal3):
    metal2, metal3 = metal2.merged(), metal3.merged()
    reached2, reached3 = db.Region(next(iter(metal2.each()))), db.Region()
    while True:
        vias = via2.interacting(reached2) + via2.interacting(reached3)
        grown2 = (metal2.interacting(reached2) + metal2.interacting(vias)).merged()
        grown3 = (metal3.interacting(reached3) + metal3.interacting(vias)).merged()
        if (grown2.count(), grown3.count()) == (reached2.count(), reached3.count()):
            break
        reached2, reached3 = grown2, grown3
    return grown2.count() == metal2.count() and grown3.count() == metal3.count()


@pytest.mark.parametrize("channel", ["dogleg", "fixed"])
def test_drawn_channel_nets_apart_and_connected(channel):
    if channel == "dogleg":
        top, bottom, left, right = DOGLEG_TOP + [(3.3, "C")], DOGLEG_BOTTOM + [(3.3, "C")], ["B"], ["A", "D"]
        top, left = top + [(4.4, "D")], left + ["D"]
    else:
        (top, bottom), left, right = fixed_channel(pitch=router.COLUMN_PITCH), ["N0", "N1"], ["N2"]
    route = router.route_channel(top, bottom, left, right)
    layout = db.Layout()
    layout.dbu = pdk.DBU
    x_left = min(x for x, _ in top + bottom) - 1.0
    x_right = max(x for x, _ in top + bottom) + 1.0
    whole = layout.create_cell("channel")
    height = route.draw(geom.Canvas(layout, whole), 10.0, x_left, x_right)
    assert height == router.channel_height(route.tracks)

    # one cell per net
    nets = sorted({net for _, net in top + bottom} | set(left) | set(right))
    drawn = {}
    for net in nets:
        part = dataclasses.replace(
            route, runs=[run for run in route.runs if run[0] == net],
            branches=[branch for branch in route.branches if branch[0] == net],
            left={name: t for name, t in route.left.items() if name == net},
            right={name: t for name, t in route.right.items() if name == net})
        cell = layout.create_cell(f"net_{net}")
        router.draw_channel(geom.Canvas(layout, cell), part, 10.0, x_left, x_right)
        drawn[net] = {name: shapes(layout, cell, name) for name in ("Metal2", "Via2", "Metal3")}
        assert connected(drawn[net]["Metal2"], drawn[net]["Via2"], drawn[net]["Metal3"]), net

    # nets apart by Mn.b on both metals
    space = geom.dbu(pdk.RULES["Mn.b"])
    for metal in ("Metal2", "Metal3"):
        total = shapes(layout, whole, metal).merged()
        assert total.count() == sum(drawn[net][metal].merged().count() for net in nets)
        assert total.space_check(space).is_empty()
        assert total.width_check(geom.dbu(0.2)).is_empty()

    # every net labelled once
    labels = []
    for name in ("Metal2.text", "Metal3.text"):
        iterator = whole.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))
        while not iterator.at_end():
            labels.append(iterator.shape().text_string)
            iterator.next()
    assert sorted(labels) == nets
