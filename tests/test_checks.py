"""Tests of loris.checks on small synthetic arrays (tests/cases/synth_layout.py),
drawn at test time; GDS files are written only under pytest's tmp_path."""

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

import synth_layout as S  # noqa: E402

from loris.checks import (InputError, check_centroid, check_connected, check_gates,  # noqa: E402
                          check_neighbours, check_ring, extraction, run_all)

BASE = ["XXX", "XAX", "XXX"]
TWO = ["XXXXX", "XABAX", "XXXXX"]   # D1 either side of the centre, D2 on it


def build(rows=BASE, **kw):
    ly, intent, info = S.build(rows, **kw)
    return ly, intent, info


def cli(*args):
    p = subprocess.run([sys.executable, "-m", "loris.checks", *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout + p.stderr


def write_case(tmp_path, rows=BASE, **kw):
    import json
    ly, intent, _ = build(rows, **kw)
    gds = tmp_path / "master_array.gds"
    ly.write(str(gds))
    js = tmp_path / "master_array.json"
    js.write_text(json.dumps(intent))
    return gds, js


# -- the clean cases pass -------------------------------------------------------------
@pytest.mark.parametrize("rows", [BASE, TWO])
@pytest.mark.parametrize("strips", [False, True])
def test_clean_arrays_pass(rows, strips):
    ly, intent, _ = build(rows, tie_strips=strips)
    results = run_all(ly, intent)
    assert [r.name for r in results] == ["centroid", "neighbours", "ring", "connected", "gates"]
    assert all(r.ok for r in results), [r.line() for r in results]


# -- inputs that cannot be read fail ------------------------------------------------
def test_missing_gds(tmp_path):
    _, js = write_case(tmp_path)
    with pytest.raises(InputError):
        run_all(tmp_path / "nope.gds", str(js))
    rc, out = cli(tmp_path / "nope.gds", "--intent", js)
    assert rc == 2 and "PASS" not in out


def test_garbled_text_file(tmp_path):
    _, js = write_case(tmp_path)
    bad = tmp_path / "bad.gds"
    bad.write_text("this is not a GDS stream\n" * 20)
    with pytest.raises(InputError):
        run_all(bad, str(js))
    rc, out = cli(bad, "--intent", js)
    assert rc == 2 and "PASS" not in out


def test_garbled_gds_body(tmp_path):
    gds, js = write_case(tmp_path)
    data = gds.read_bytes()
    trunc = tmp_path / "trunc.gds"
    trunc.write_bytes(data[: len(data) // 3])
    junk = tmp_path / "junk.gds"
    junk.write_bytes(data[:4] + bytes(range(256)) * 8)
    for f in (trunc, junk):
        with pytest.raises(InputError):
            run_all(f, str(js))
        rc, out = cli(f, "--intent", js)
        assert rc == 2 and "PASS" not in out, out


def test_missing_top_cell(tmp_path):
    import json
    ly, intent, _ = S.build(BASE, cell="other")
    gds = tmp_path / "x.gds"
    ly.write(str(gds))
    intent["cell"] = "master_array"
    js = tmp_path / "x.json"
    js.write_text(json.dumps(intent))
    with pytest.raises(InputError):
        run_all(gds, intent)
    rc, out = cli(gds, "--intent", js)
    assert rc == 2 and "PASS" not in out


def test_empty_top_cell_fails_every_check():
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    ly.create_cell("master_array")
    _, intent, _ = build()
    results = run_all(ly, intent)
    assert not any(r.ok for r in results), [r.line() for r in results]


def test_missing_or_garbled_intent(tmp_path):
    gds, js = write_case(tmp_path)
    rc, out = cli(gds, "--intent", tmp_path / "none.json")
    assert rc == 2 and "PASS" not in out
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    rc, out = cli(gds, "--intent", bad)
    assert rc == 2 and "PASS" not in out
    with pytest.raises(InputError):
        run_all(gds, {"cell": "master_array"})


def test_cli_pass_and_fail(tmp_path):
    gds, js = write_case(tmp_path)
    rc, out = cli(gds, "--intent", js)
    assert rc == 0, out
    lines = out.strip().splitlines()
    assert [ln.split()[:2] for ln in lines] == [[n, "PASS"] for n in
                                                ("centroid", "neighbours", "ring", "connected", "gates")]
    rc, out = cli(gds)  # intent beside the GDS
    assert rc == 0, out
    (tmp_path / "b").mkdir()
    gds, js = write_case(tmp_path / "b", ring_gaps={"ptap": ("left", None)})
    rc, out = cli(gds, "--intent", js)
    assert rc == 1
    assert "ring FAIL" in out and "centroid PASS" in out


# -- 1. centroid ----------------------------------------------------------------------
@pytest.mark.parametrize("off", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_centroid_one_grid_step_passes(off):
    ly, intent, _ = build(offsets={(1, 1): off})
    r = check_centroid(ly, intent)
    assert r.ok, r.message
    assert r.worst == ("D1", Fraction(5))


@pytest.mark.parametrize("off", [(6, 0), (-6, 0), (0, 6), (0, -6)])
def test_centroid_one_step_plus_1nm_fails(off):
    ly, intent, _ = build(offsets={(1, 1): off})
    r = check_centroid(ly, intent)
    assert not r.ok
    assert r.worst == ("D1", Fraction(6))


@pytest.mark.parametrize("move,ok", [(10, True), (11, False)])
def test_centroid_mean_of_two_units_exact(move, ok):
    # two D1 units symmetric about the centre; moving one by 11 nm puts the mean 5.5 nm off
    ly, intent, _ = build(["XXXXX", "XAXAX", "XXXXX"], offsets={(1, 1): (0, move)})
    r = check_centroid(ly, intent)
    assert r.ok is ok, r.message
    assert r.worst == ("D1", Fraction(move, 2))


def _two_groups(a, b, axis_b=0, order=("D1", "D2")):
    # D1 on columns 0 and 4 of the middle row, D2 on columns 1 and 3: both centred;
    # moving the right-hand unit inwards by 2a (2b) puts the group a (b) nm off.
    offs = {(4, 1): (-2 * a, 0)}
    offs[(3, 1)] = (-2 * b, 0) if axis_b == 0 else (0, -2 * b)
    ly, intent, _ = build(["XXXXX", "ABXBA", "XXXXX"], offsets=offs, group_order=order)
    return ly, intent


@pytest.mark.parametrize("order", [("D1", "D2"), ("D2", "D1")])
@pytest.mark.parametrize("a,b,worst,ok", [
    (10, 20, "D2", False), (20, 10, "D1", False),
    (10, 3, "D1", False), (3, 10, "D2", False),
    (2, 4, "D2", True), (4, 2, "D1", True),
])
def test_centroid_worst_group_in_both_orders(order, a, b, worst, ok):
    ly, intent = _two_groups(a, b, order=order)
    assert list(intent["groups"]) == list(order)
    r = check_centroid(ly, intent)
    assert r.ok is ok, r.message
    assert r.worst == (worst, Fraction(max(a, b)))
    if not ok:
        assert r.message.split(": ", 1)[1].startswith(worst + " off")


@pytest.mark.parametrize("a,b,worst", [(8, 12, "D2"), (12, 8, "D1")])
def test_centroid_worst_across_x_and_y(a, b, worst):
    ly, intent = _two_groups(a, b, axis_b=1)
    r = check_centroid(ly, intent)
    assert not r.ok
    assert r.worst == (worst, Fraction(max(a, b)))


def test_centroid_count_unlike_intent_fails():
    ly, intent, _ = build()
    intent["groups"]["D1"] = 2
    assert not check_centroid(ly, intent).ok
    ly, intent, _ = build(TWO)
    del intent["groups"]["D2"]
    intent["nets"].remove("D2")  # D2 unit now reaches an unlisted net
    assert not check_centroid(ly, intent).ok
    ly, intent, _ = build()
    intent["groups"]["D4"] = 1
    intent["nets"].insert(1, "D4")
    r = check_centroid(ly, intent)
    assert not r.ok and "D4 has 0 units" in r.message


def test_centroid_unit_on_no_known_net_fails():
    ly, intent, _ = build(break_drain={(1, 1)})
    r = check_centroid(ly, intent)
    assert not r.ok and "no known net" in r.message


# -- 2. neighbours --------------------------------------------------------------------
@pytest.mark.parametrize("rows", [
    ["XXX", "XA.", "XXX"], ["XXX", ".AX", "XXX"], ["X.X", "XAX", "XXX"], ["XXX", "XAX", "X.X"],
    ["XXX", "AXX", "XXX"], ["XAX", "XXX", "XXX"],
])
def test_neighbours_missing_side_fails(rows):
    ly, intent, _ = build(rows)
    r = check_neighbours(ly, intent)
    assert not r.ok, r.message


def test_neighbours_groups_side_by_side_pass():
    ly, intent, _ = build(TWO)
    assert check_neighbours(ly, intent).ok


@pytest.mark.parametrize("size", [(2001, 500), (2000, 501), (1999, 500)])
def test_neighbours_other_gate_size_fails(size):
    ly, intent, _ = build(sizes={(2, 1): size})
    r = check_neighbours(ly, intent)
    assert not r.ok and "right" in r.message, r.message


@pytest.mark.parametrize("size,off", [((2002, 500), (0, -1)), ((2000, 502), (-1, 0))])
def test_neighbours_same_centre_other_size_fails(size, off):
    # the right-hand dummy 2 nm taller (wider), moved back so that its centre is on pitch
    ly, intent, _ = build(sizes={(2, 1): size}, offsets={(2, 1): off})
    r = check_neighbours(ly, intent)
    assert not r.ok and "right (gate" in r.message, r.message


@pytest.mark.parametrize("off", [(1, 0), (0, 1), (-1, 0)])
def test_neighbours_off_pitch_by_1nm_fails(off):
    ly, intent, _ = build(offsets={(2, 1): off})
    r = check_neighbours(ly, intent)
    assert not r.ok, r.message


def test_neighbours_dummies_at_edge_need_none():
    ly, intent, _ = build(["XXXXX", "XAXAX", "XXXXX"])
    r = check_neighbours(ly, intent)
    assert r.ok and r.message.startswith("2 units"), r.message


# -- 3. ring --------------------------------------------------------------------------
MISS_STRIP_CLOSES = pytest.mark.xfail(strict=True, reason=(
    "tests/misses.md: with the ring's bottom tie side deleted, the bottom tie strip, which "
    "runs from the left side to the right side, closes the tie loop around all units"))


@pytest.mark.parametrize("layer,side,strips", [
    (layer, side, strips) if (layer, side, strips) != ("ptap", "bottom", True)
    else pytest.param(layer, side, strips, marks=MISS_STRIP_CLOSES)
    for layer in ("ptap", "Metal1") for side in ("left", "right", "bottom", "top")
    for strips in (False, True)])
def test_ring_side_deleted_fails(layer, side, strips):
    ly, intent, _ = build(ring_gaps={layer: (side, None)}, tie_strips=strips)
    r = check_ring(ly, intent)
    assert not r.ok, r.message


@pytest.mark.parametrize("layer", ["ptap", "Metal1"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_side_deleted_fails_with_outer_box_in_intent(layer, side):
    ly, intent, _ = build(ring_gaps={layer: (side, None)}, tie_strips=True, ring_outer=True)
    r = check_ring(ly, intent)
    assert not r.ok, r.message


@pytest.mark.parametrize("grow,ok", [(0, True), (1, False), (-1, False)])
def test_ring_outer_box_exact(grow, ok):
    ly, intent, _ = build(tie_strips=True, ring_outer=True)
    o = intent["rings"][0]["outer"]
    intent["rings"][0]["outer"] = [o[0], o[1], o[2], round(o[3] + grow / 1000, 3)]
    r = check_ring(ly, intent)
    assert r.ok is ok, r.message


@pytest.mark.parametrize("layer", ["ptap", "Metal1"])
def test_ring_1nm_slit_fails(layer):
    ly, intent, _ = build(ring_gaps={layer: ("right", 1)})
    r = check_ring(ly, intent)
    assert not r.ok, r.message


@pytest.mark.parametrize("net", ["VGM", None])
def test_ring_on_wrong_net_fails(net):
    ly, intent, _ = build(ring_net=net)
    r = check_ring(ly, intent)
    assert not r.ok and "not on VSS" in r.message, r.message


def test_ring_uncontacted_or_absent_fails():
    ly, intent, _ = build(ring_cont=False)
    assert not check_ring(ly, intent).ok
    ly, intent, _ = build(ring=False)
    assert not check_ring(ly, intent).ok
    ly, intent, _ = build()
    intent["rings"] = []
    assert not check_ring(ly, intent).ok


@pytest.mark.parametrize("into,ok", [(0, True), (1, False)])
def test_ring_gate_touching_vs_overlapping_tie(into, ok):
    # an extra gate (Activ = GatPoly box) whose right edge meets the ring's inner edge,
    # then 1 nm into the ring; pSD flush with the ring's Activ, so that the extra Activ
    # is no tie while it only touches the ring
    ly, intent, info = build(ring_psd=0)
    xi1, yi1, xi2, yi2 = info["ring_inner"]
    x2 = xi2 + into
    for layer in ("Activ", "GatPoly"):
        S.add_box(ly, layer, x2 - 500, yi1 + 2000, x2, yi1 + 4000)
    r = check_ring(ly, intent)
    assert r.ok is ok, r.message


def test_ring_unit_outside_fails():
    ly, intent, info = build()
    xi1, yi1, xi2, yi2 = info["ring_inner"]
    for layer in ("Activ", "GatPoly"):
        S.add_box(ly, layer, xi2 + 2000, yi1, xi2 + 2500, yi1 + 2000)
    assert not check_ring(ly, intent).ok


# -- 4. connected ---------------------------------------------------------------------
def test_connected_label_on_two_pieces_fails():
    ly, intent, info = build()
    S.add_box(ly, "Metal2", -2000, -600, -1800, -400)
    S.add_label(ly, "Metal2", "D1", -1900, -500)
    r = check_connected(ly, intent)
    assert not r.ok and "D1 labelled on 2" in r.message, r.message


def test_connected_short_fails():
    ly, intent, info = build(TWO)
    y1, y2 = info["bus_y"]["D1"], info["bus_y"]["D2"]
    S.add_box(ly, "Metal2", 0, y1, 300, y2 + 250)
    r = check_connected(ly, intent)
    assert not r.ok and "short" in r.message, r.message


def test_connected_floating_drain_fails():
    ly, intent, _ = build(TWO, break_drain={(1, 1)})
    r = check_connected(ly, intent)
    assert not r.ok and "no listed net" in r.message, r.message


def test_connected_missing_label_fails():
    ly, intent, _ = build()
    S.remove_label(ly, "VGM")
    r = check_connected(ly, intent)
    assert not r.ok, r.message


@pytest.mark.parametrize("dx,ok", [(0, True), (-1, False)])
def test_connected_label_on_edge_vs_1nm_off(dx, ok):
    ly, intent, info = build()
    x1, y1, x2, y2 = info["vgm_spine"]
    S.remove_label(ly, "VGM")
    S.add_label(ly, "Metal2", "VGM", x1 + dx, (y1 + y2) // 2)
    r = check_connected(ly, intent)
    assert r.ok is ok, r.message


def test_connected_gate_tied_to_source_is_a_short():
    # the D1 unit's source strip drawn up and over to its gate pad: VGM joins VSS
    ly, intent, info = build()
    gx1, gy1, gx2, gy2 = info["gates"][(1, 1)]
    S.add_box(ly, "Metal1", gx1 - 450, gy2 - 100, gx1 - 150, gy2 + 700)
    S.add_box(ly, "Metal1", gx1 - 450, gy2 + 300, gx1 + 250, gy2 + 700)
    assert check_gates(ly, intent).ok
    r = check_connected(ly, intent)
    assert not r.ok and "short" in r.message, r.message


# -- 5. gates -------------------------------------------------------------------------
@pytest.mark.parametrize("layer", ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"])
@pytest.mark.parametrize("into,ok", [(0, True), (1, False)])
def test_gates_touching_passes_overlap_fails(layer, into, ok):
    ly, intent, info = build()
    x1, y1, x2, y2 = info["gates"][(1, 1)]
    S.add_box(ly, layer, x2 - into, y1 + 500, x2 + 100, y1 + 700)
    r = check_gates(ly, intent)
    assert r.ok is ok, r.message
    if not ok:
        assert layer in r.message


# -- size and speed -------------------------------------------------------------------
def _symmetric_pattern(cols=17, rows=11):
    counts = [("B", 1), ("C", 2), ("D", 4), ("E", 8), ("F", 16), ("G", 32), ("R", 2)]
    pat = [["X"] * cols for _ in range(rows)]
    pat[rows // 2][cols // 2] = "A"
    free = [(r, c) for r in range(1, rows - 1) for c in range(1, cols - 1)
            if (r, c) < (rows - 1 - r, cols - 1 - c)]
    i = 0
    for key, n in counts:
        for _ in range(n):
            r, c = free[i]
            pat[r][c] = pat[rows - 1 - r][cols - 1 - c] = key
            i += 1
    return ["".join(row) for row in pat]


def test_full_size_array_is_fast():
    legend = {"A": "D1", "B": "D2", "C": "D4", "D": "D8", "E": "D16", "F": "D32",
              "G": "D64", "R": "DR"}
    ly, intent, _ = S.build(_symmetric_pattern(), legend, pitch=(10500, 12500), tie_strips=True)
    assert sum(intent["groups"].values()) == 131
    t = time.monotonic()
    ex = extraction(ly, intent)
    results = run_all(ex)
    dt = time.monotonic() - t
    assert len(ex.units) == 187
    assert all(r.ok for r in results), [r.line() for r in results]
    assert dt < 20, dt
