"""Tests of loris.checks on small synthetic arrays drawn at test time."""

import os
import subprocess
import sys
import time
from fractions import Fraction

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "cases"))
sys.path.insert(0, ROOT)

import synth_layout as synth  # noqa: E402

from loris.checks import (InputError, check_centroid, check_connected, check_gates,  # noqa: E402
                          check_neighbours, check_ring, extraction, run_all)

BASE = ["XXX", "XAX", "XXX"]
TWO = ["XXXXX", "XABAX", "XXXXX"]   # D1 either side of the centre, D2 on it


def build(rows=BASE, **options):
    layout, intent, info = synth.build(rows, **options)
    return layout, intent, info


def cli(*args):
    run = subprocess.run([sys.executable, "-m", "loris.checks", *map(str, args)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def write_case(tmp_path, rows=BASE, **options):
    import json
    layout, intent, _ = build(rows, **options)
    gds = tmp_path / "master_array.gds"
    layout.write(str(gds))
    intent_path = tmp_path / "master_array.json"
    intent_path.write_text(json.dumps(intent))
    return gds, intent_path


@pytest.mark.parametrize("rows", [BASE, TWO])
@pytest.mark.parametrize("strips", [False, True])
def test_clean_arrays_pass(rows, strips):
    layout, intent, _ = build(rows, tie_strips=strips)
    results = run_all(layout, intent)
    assert [result.name for result in results] == ["centroid", "neighbours", "ring", "connected", "gates"]
    assert all(result.ok for result in results), [result.line() for result in results]


def test_missing_gds(tmp_path):
    _, intent_path = write_case(tmp_path)
    with pytest.raises(InputError):
        run_all(tmp_path / "nope.gds", str(intent_path))
    status, out = cli(tmp_path / "nope.gds", "--intent", intent_path)
    assert status == 2 and "PASS" not in out


def test_garbled_text_file(tmp_path):
    _, intent_path = write_case(tmp_path)
    bad = tmp_path / "bad.gds"
    bad.write_text("this is not a GDS stream\n" * 20)
    with pytest.raises(InputError):
        run_all(bad, str(intent_path))
    status, out = cli(bad, "--intent", intent_path)
    assert status == 2 and "PASS" not in out


def test_garbled_gds_body(tmp_path):
    gds, intent_path = write_case(tmp_path)
    data = gds.read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[: len(data) // 3])
    junk = tmp_path / "junk.gds"
    junk.write_bytes(data[:4] + bytes(range(256)) * 8)
    for path in (truncated, junk):
        with pytest.raises(InputError):
            run_all(path, str(intent_path))
        status, out = cli(path, "--intent", intent_path)
        assert status == 2 and "PASS" not in out, out


def test_missing_top_cell(tmp_path):
    import json
    layout, intent, _ = synth.build(BASE, cell="other")
    gds = tmp_path / "x.gds"
    layout.write(str(gds))
    intent["cell"] = "master_array"
    intent_path = tmp_path / "x.json"
    intent_path.write_text(json.dumps(intent))
    with pytest.raises(InputError):
        run_all(gds, intent)
    status, out = cli(gds, "--intent", intent_path)
    assert status == 2 and "PASS" not in out


def test_empty_top_cell_fails_every_check():
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("master_array")
    _, intent, _ = build()
    results = run_all(layout, intent)
    assert not any(result.ok for result in results), [result.line() for result in results]


def test_missing_or_garbled_intent(tmp_path):
    gds, intent_path = write_case(tmp_path)
    status, out = cli(gds, "--intent", tmp_path / "none.json")
    assert status == 2 and "PASS" not in out
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    status, out = cli(gds, "--intent", bad)
    assert status == 2 and "PASS" not in out
    with pytest.raises(InputError):
        run_all(gds, {"cell": "master_array"})


def test_cli_pass_and_fail(tmp_path):
    gds, intent_path = write_case(tmp_path)
    status, out = cli(gds, "--intent", intent_path)
    assert status == 0, out
    lines = out.strip().splitlines()
    names = ("centroid", "neighbours", "ring", "connected", "gates")
    assert [line.split()[:2] for line in lines] == [[name, "PASS"] for name in names]
    status, out = cli(gds)  # intent beside the GDS
    assert status == 0, out
    (tmp_path / "b").mkdir()
    gds, intent_path = write_case(tmp_path / "b", ring_gaps={"ptap": ("left", None)})
    status, out = cli(gds, "--intent", intent_path)
    assert status == 1
    assert "ring FAIL" in out and "centroid PASS" in out


@pytest.mark.parametrize("offset", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_centroid_one_grid_step_passes(offset):
    layout, intent, _ = build(offsets={(1, 1): offset})
    result = check_centroid(layout, intent)
    assert result.ok, result.message
    assert result.worst == ("D1", Fraction(5))


@pytest.mark.parametrize("offset", [(6, 0), (-6, 0), (0, 6), (0, -6)])
def test_centroid_one_step_plus_1nm_fails(offset):
    layout, intent, _ = build(offsets={(1, 1): offset})
    result = check_centroid(layout, intent)
    assert not result.ok
    assert result.worst == ("D1", Fraction(6))


@pytest.mark.parametrize("move,ok", [(10, True), (11, False)])
def test_centroid_mean_of_two_units_exact(move, ok):
    # two D1 units symmetric about the centre; moving one by 11 nm puts the mean 5.5 nm off
    layout, intent, _ = build(["XXXXX", "XAXAX", "XXXXX"], offsets={(1, 1): (0, move)})
    result = check_centroid(layout, intent)
    assert result.ok is ok, result.message
    assert result.worst == ("D1", Fraction(move, 2))


def _two_groups(a, b, axis_b=0, order=("D1", "D2")):
    # D1 on columns 0 and 4 of the middle row, D2 on columns 1 and 3: both centred;
    # moving the right-hand unit inwards by 2a (2b) puts the group a (b) nm off.
    moves = {(4, 1): (-2 * a, 0)}
    moves[(3, 1)] = (-2 * b, 0) if axis_b == 0 else (0, -2 * b)
    layout, intent, _ = build(["XXXXX", "ABXBA", "XXXXX"], offsets=moves, group_order=order)
    return layout, intent


@pytest.mark.parametrize("order", [("D1", "D2"), ("D2", "D1")])
@pytest.mark.parametrize("a,b,worst,ok", [
    (10, 20, "D2", False), (20, 10, "D1", False),
    (10, 3, "D1", False), (3, 10, "D2", False),
    (2, 4, "D2", True), (4, 2, "D1", True),
])
def test_centroid_worst_group_in_both_orders(order, a, b, worst, ok):
    layout, intent = _two_groups(a, b, order=order)
    assert list(intent["groups"]) == list(order)
    result = check_centroid(layout, intent)
    assert result.ok is ok, result.message
    assert result.worst == (worst, Fraction(max(a, b)))
    if not ok:
        assert result.message.split(": ", 1)[1].startswith(worst + " off")


@pytest.mark.parametrize("a,b,worst", [(8, 12, "D2"), (12, 8, "D1")])
def test_centroid_worst_across_x_and_y(a, b, worst):
    layout, intent = _two_groups(a, b, axis_b=1)
    result = check_centroid(layout, intent)
    assert not result.ok
    assert result.worst == (worst, Fraction(max(a, b)))


def test_centroid_count_unlike_intent_fails():
    layout, intent, _ = build()
    intent["groups"]["D1"] = 2
    assert not check_centroid(layout, intent).ok
    layout, intent, _ = build(TWO)
    del intent["groups"]["D2"]
    intent["nets"].remove("D2")  # D2 unit now reaches an unlisted net
    assert not check_centroid(layout, intent).ok
    layout, intent, _ = build()
    intent["groups"]["D4"] = 1
    intent["nets"].insert(1, "D4")
    result = check_centroid(layout, intent)
    assert not result.ok and "D4 has 0 units" in result.message


def test_centroid_unit_on_no_known_net_fails():
    layout, intent, _ = build(break_drain={(1, 1)})
    result = check_centroid(layout, intent)
    assert not result.ok and "no known net" in result.message


@pytest.mark.parametrize("rows", [
    ["XXX", "XA.", "XXX"], ["XXX", ".AX", "XXX"], ["X.X", "XAX", "XXX"], ["XXX", "XAX", "X.X"],
    ["XXX", "AXX", "XXX"], ["XAX", "XXX", "XXX"],
])
def test_neighbours_missing_side_fails(rows):
    layout, intent, _ = build(rows)
    result = check_neighbours(layout, intent)
    assert not result.ok, result.message


def test_neighbours_groups_side_by_side_pass():
    layout, intent, _ = build(TWO)
    assert check_neighbours(layout, intent).ok


@pytest.mark.parametrize("size", [(2001, 500), (2000, 501), (1999, 500)])
def test_neighbours_other_gate_size_fails(size):
    layout, intent, _ = build(sizes={(2, 1): size})
    result = check_neighbours(layout, intent)
    assert not result.ok and "right" in result.message, result.message


@pytest.mark.parametrize("size,offset", [((2002, 500), (0, -1)), ((2000, 502), (-1, 0))])
def test_neighbours_same_centre_other_size_fails(size, offset):
    # the right-hand dummy 2 nm taller (wider), moved back so that its centre is on pitch
    layout, intent, _ = build(sizes={(2, 1): size}, offsets={(2, 1): offset})
    result = check_neighbours(layout, intent)
    assert not result.ok and "right (gate" in result.message, result.message


@pytest.mark.parametrize("offset", [(1, 0), (0, 1), (-1, 0)])
def test_neighbours_off_pitch_by_1nm_fails(offset):
    layout, intent, _ = build(offsets={(2, 1): offset})
    result = check_neighbours(layout, intent)
    assert not result.ok, result.message


def test_neighbours_dummies_at_edge_need_none():
    layout, intent, _ = build(["XXXXX", "XAXAX", "XXXXX"])
    result = check_neighbours(layout, intent)
    assert result.ok and result.message.startswith("2 units"), result.message


MISS_STRIP_CLOSES = pytest.mark.xfail(strict=True, reason=(
    "with the ring's bottom tie side deleted, the bottom tie strip, which "
    "runs from the left side to the right side, closes the tie loop around all units"))


@pytest.mark.parametrize("layer,side,strips", [
    (layer, side, strips) if (layer, side, strips) != ("ptap", "bottom", True)
    else pytest.param(layer, side, strips, marks=MISS_STRIP_CLOSES)
    for layer in ("ptap", "Metal1") for side in ("left", "right", "bottom", "top")
    for strips in (False, True)])
def test_ring_side_deleted_fails(layer, side, strips):
    layout, intent, _ = build(ring_gaps={layer: (side, None)}, tie_strips=strips)
    result = check_ring(layout, intent)
    assert not result.ok, result.message


@pytest.mark.parametrize("layer", ["ptap", "Metal1"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_side_deleted_fails_with_outer_box_in_intent(layer, side):
    layout, intent, _ = build(ring_gaps={layer: (side, None)}, tie_strips=True, ring_outer=True)
    result = check_ring(layout, intent)
    assert not result.ok, result.message


@pytest.mark.parametrize("grow,ok", [(0, True), (1, False), (-1, False)])
def test_ring_outer_box_exact(grow, ok):
    layout, intent, _ = build(tie_strips=True, ring_outer=True)
    outer = intent["rings"][0]["outer"]
    intent["rings"][0]["outer"] = [outer[0], outer[1], outer[2], round(outer[3] + grow / 1000, 3)]
    result = check_ring(layout, intent)
    assert result.ok is ok, result.message


@pytest.mark.parametrize("layer", ["ptap", "Metal1"])
def test_ring_1nm_slit_fails(layer):
    layout, intent, _ = build(ring_gaps={layer: ("right", 1)})
    result = check_ring(layout, intent)
    assert not result.ok, result.message


@pytest.mark.parametrize("net", ["VGM", None])
def test_ring_on_wrong_net_fails(net):
    layout, intent, _ = build(ring_net=net)
    result = check_ring(layout, intent)
    assert not result.ok and "not on VSS" in result.message, result.message


def test_ring_uncontacted_or_absent_fails():
    layout, intent, _ = build(ring_cont=False)
    assert not check_ring(layout, intent).ok
    layout, intent, _ = build(ring=False)
    assert not check_ring(layout, intent).ok
    layout, intent, _ = build()
    intent["rings"] = []
    assert not check_ring(layout, intent).ok


@pytest.mark.parametrize("into,ok", [(0, True), (1, False)])
def test_ring_gate_touching_vs_overlapping_tie(into, ok):
    # an extra gate (Activ = GatPoly box) whose right edge meets the ring's inner edge,
    # then 1 nm into the ring; pSD flush with the ring's Activ, so that the extra Activ
    # is no tie while it only touches the ring
    layout, intent, info = build(ring_psd=0)
    xi1, yi1, xi2, yi2 = info["ring_inner"]
    x2 = xi2 + into
    for layer in ("Activ", "GatPoly"):
        synth.add_box(layout, layer, x2 - 500, yi1 + 2000, x2, yi1 + 4000)
    result = check_ring(layout, intent)
    assert result.ok is ok, result.message


def test_ring_unit_outside_fails():
    layout, intent, info = build()
    xi1, yi1, xi2, yi2 = info["ring_inner"]
    for layer in ("Activ", "GatPoly"):
        synth.add_box(layout, layer, xi2 + 2000, yi1, xi2 + 2500, yi1 + 2000)
    assert not check_ring(layout, intent).ok


def test_connected_label_on_two_pieces_fails():
    layout, intent, info = build()
    synth.add_box(layout, "Metal2", -2000, -600, -1800, -400)
    synth.add_label(layout, "Metal2", "D1", -1900, -500)
    result = check_connected(layout, intent)
    assert not result.ok and "D1 labelled on 2" in result.message, result.message


def test_connected_short_fails():
    layout, intent, info = build(TWO)
    y1, y2 = info["bus_y"]["D1"], info["bus_y"]["D2"]
    synth.add_box(layout, "Metal2", 0, y1, 300, y2 + 250)
    result = check_connected(layout, intent)
    assert not result.ok and "short" in result.message, result.message


def test_connected_floating_drain_fails():
    layout, intent, _ = build(TWO, break_drain={(1, 1)})
    result = check_connected(layout, intent)
    assert not result.ok and "no listed net" in result.message, result.message


def test_connected_missing_label_fails():
    layout, intent, _ = build()
    synth.remove_label(layout, "VGM")
    result = check_connected(layout, intent)
    assert not result.ok, result.message


@pytest.mark.parametrize("dx,ok", [(0, True), (-1, False)])
def test_connected_label_on_edge_vs_1nm_off(dx, ok):
    layout, intent, info = build()
    x1, y1, x2, y2 = info["vgm_spine"]
    synth.remove_label(layout, "VGM")
    synth.add_label(layout, "Metal2", "VGM", x1 + dx, (y1 + y2) // 2)
    result = check_connected(layout, intent)
    assert result.ok is ok, result.message


def test_connected_gate_tied_to_source_is_a_short():
    # the D1 unit's source strip drawn up and over to its gate pad: VGM joins VSS
    layout, intent, info = build()
    gx1, gy1, gx2, gy2 = info["gates"][(1, 1)]
    synth.add_box(layout, "Metal1", gx1 - 450, gy2 - 100, gx1 - 150, gy2 + 700)
    synth.add_box(layout, "Metal1", gx1 - 450, gy2 + 300, gx1 + 250, gy2 + 700)
    assert check_gates(layout, intent).ok
    result = check_connected(layout, intent)
    assert not result.ok and "short" in result.message, result.message


@pytest.mark.parametrize("layer", ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"])
@pytest.mark.parametrize("into,ok", [(0, True), (1, False)])
def test_gates_touching_passes_overlap_fails(layer, into, ok):
    layout, intent, info = build()
    x1, y1, x2, y2 = info["gates"][(1, 1)]
    synth.add_box(layout, layer, x2 - into, y1 + 500, x2 + 100, y1 + 700)
    result = check_gates(layout, intent)
    assert result.ok is ok, result.message
    if not ok:
        assert layer in result.message


def _symmetric_pattern(columns=17, rows=11):
    counts = [("B", 1), ("C", 2), ("D", 4), ("E", 8), ("F", 16), ("G", 32), ("R", 2)]
    pattern = [["X"] * columns for _ in range(rows)]
    pattern[rows // 2][columns // 2] = "A"
    free = [(r, c) for r in range(1, rows - 1) for c in range(1, columns - 1)
            if (r, c) < (rows - 1 - r, columns - 1 - c)]
    i = 0
    for key, count in counts:
        for _ in range(count):
            r, c = free[i]
            pattern[r][c] = pattern[rows - 1 - r][columns - 1 - c] = key
            i += 1
    return ["".join(row) for row in pattern]


def test_full_size_array_is_fast():
    legend = {"A": "D1", "B": "D2", "C": "D4", "D": "D8", "E": "D16", "F": "D32",
              "G": "D64", "R": "DR"}
    layout, intent, _ = synth.build(_symmetric_pattern(), legend, pitch=(10500, 12500), tie_strips=True)
    assert sum(intent["groups"].values()) == 131
    start = time.monotonic()
    extracted = extraction(layout, intent)
    results = run_all(extracted)
    elapsed = time.monotonic() - start
    assert len(extracted.units) == 187
    assert all(result.ok for result in results), [result.line() for result in results]
    assert elapsed < 20, elapsed


PAIR = ["XXXXXX", "XABBAX", "XBAABX", "XXXXXX"]
PAIR_MOVED = ["XXXXXX", "AXBBAX", "XBAABX", "XXXXXX"]   # one DA unit a slot to the left


def build_pair(rows=PAIR, **options):
    return synth.build(rows, {"A": "DA", "B": "DB"}, pmos=True, gate_nets={"DA": "INP", "DB": "INN"},
                       source_net="TAIL", **options)


@pytest.mark.parametrize("strips", [False, True])
@pytest.mark.parametrize("outer", [False, True])
def test_pair_clean_passes(strips, outer):
    layout, intent, _ = build_pair(tie_strips=strips, ring_outer=outer)
    assert intent["rings"][0]["kind"] == "ntap" and intent["gate_net"] is None
    results = run_all(layout, intent)
    assert all(result.ok for result in results), [result.line() for result in results]
    assert results[2].message.startswith("ring 0 (ntap, VDD)")


def test_pair_cli_pass(tmp_path):
    gds, intent_path = write_case(tmp_path, PAIR, legend={"A": "DA", "B": "DB"}, pmos=True,
                                  gate_nets={"DA": "INP", "DB": "INN"}, source_net="TAIL")
    status, out = cli(gds, "--intent", intent_path)
    assert status == 0, out
    assert [line.split()[1] for line in out.strip().splitlines()] == ["PASS"] * 5


def test_pair_centroid_unit_moved_one_slot_fails():
    layout, intent, info = build_pair(PAIR_MOVED)
    result = check_centroid(layout, intent)
    assert not result.ok
    assert result.worst == ("DA", Fraction(info["pitch"][0], 4))


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("width", [None, 1])
@pytest.mark.parametrize("outer", [False, True])
def test_pair_ring_ntap_side_deleted_fails(side, width, outer):
    layout, intent, _ = build_pair(ring_gaps={"ntap": (side, width)}, ring_outer=outer)
    result = check_ring(layout, intent)
    assert not result.ok, result.message


def test_pair_ring_drawn_as_ptap_fails():
    layout, intent, _ = build_pair(ring_kind="ptap")
    result = check_ring(layout, intent)
    assert not result.ok and "no closed well-tie loop" in result.message, result.message


def test_ring_ptap_layout_under_ntap_intent_fails():
    layout, intent, _ = build()
    intent["rings"][0]["kind"] = "ntap"
    result = check_ring(layout, intent)
    assert not result.ok and "well-tie" in result.message, result.message


def test_pair_connected_gate_on_other_gate_net_fails():
    layout, intent, _ = build_pair(unit_gates={(1, 1): "INN"})
    result = check_connected(layout, intent)
    assert not result.ok and "of DA with gate on INN, not INP" in result.message, result.message


def test_pair_connected_source_on_dummy_net_fails():
    layout, intent, _ = build_pair(unit_sources={(2, 1): "VDD"})
    result = check_connected(layout, intent)
    assert not result.ok and "of DB: diffusions on VDD, DB, not DB and TAIL" in result.message, result.message
