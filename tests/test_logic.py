"""Tests of the logic cell's layout: its routed nets, its intent and its description's refusals."""

import copy
import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from loris import build, intent, logic, pdk  # noqa: E402
from loris.checks import InputError, check_connected, check_gates, extraction  # noqa: E402

CELL = build.load_cell("logic", ROOT)


@pytest.fixture(scope="module")
def drawn():
    cell = logic.Logic(CELL.DESCRIPTION)
    layout, top = cell.draw()
    return cell, layout, top


def fresh(drawn):
    cell, layout, _ = drawn
    copied = db.Layout()
    copied.assign(layout)
    return copied, copied.cell(cell.name), cell.intent()


def layer(layout, name):
    return layout.layer(*pdk.LAYERS[name])


def test_routed_nets_connected_and_clear_of_gates(drawn):
    cell, layout, _ = drawn
    results = [check_connected(layout, cell.intent()), check_gates(layout, cell.intent())]
    assert all(results), [result.line() for result in results]
    assert "374 gates on listed nets" in results[0].message


def test_intent_lists_every_routed_net_and_port(drawn):
    cell, _, _ = drawn
    nets = set(cell.intent()["nets"])
    assert set(CELL.PORTS) <= nets
    assert {"SA", "TAN", "SETA", "D5", "B2N"} <= nets


def test_deleted_via_opens_a_net(drawn):
    layout, top, wanted = fresh(drawn)
    vias = top.shapes(layer(layout, "Via2"))
    first = next(iter(vias.each()))
    vias.erase(first)
    result = check_connected(layout, wanted)
    assert not result.ok


def test_bridge_between_tracks_is_a_short(drawn):
    cell, _, _ = drawn
    layout, top, wanted = fresh(drawn)
    runs = [run for run in cell.route.runs if run[1] > -1e9 and run[2] < 1e9]
    a, b = next((a, b) for a in runs for b in runs
                if b[3] == a[3] + 1 and a[0] != b[0] and max(a[1], b[1]) < min(a[2], b[2]))
    x = pdk.snap((max(a[1], b[1]) + min(a[2], b[2])) / 2)
    y_top = cell.channel[1]
    ya, yb = (pdk.snap(y_top - logic.router.MARGIN - t * logic.TRACK_PITCH) for t in (a[3], b[3]))
    top.shapes(layer(layout, "Metal3")).insert(db.DBox(x - 0.15, yb, x + 0.15, ya))
    result = check_connected(layout, wanted)
    assert not result.ok and "short" in result.message
    assert a[0] in result.message and b[0] in result.message


def test_metal_over_a_gate_fails(drawn):
    layout, top, wanted = fresh(drawn)
    extracted = extraction(layout, wanted)
    box = extracted.units[0].box
    top.shapes(layer(layout, "Metal1")).insert(box)
    assert not check_gates(layout, wanted).ok


def test_logic_intent_refusals():
    with pytest.raises(InputError, match="lacks nets"):
        extraction(db.Layout(), {"kind": "logic", "cell": "logic", "grid": 0.005})
    with pytest.raises(InputError, match="kind 'gates' is unknown"):
        extraction(db.Layout(), {"kind": "gates", "cell": "logic", "grid": 0.005, "nets": ["A"]})
    with pytest.raises(InputError, match="non-empty list"):
        extraction(db.Layout(), intent.logic_cell("logic", 0.005, []))


def test_unit_array_checks_fail_on_a_logic_intent(drawn, tmp_path):
    cell, layout, _ = drawn
    gds, wanted = tmp_path / "logic.gds", tmp_path / "logic.json"
    layout.write(str(gds))
    wanted.write_text(json.dumps(cell.intent()))
    run = subprocess.run([sys.executable, "-m", "loris.checks", str(gds), "--intent", str(wanted)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "centroid FAIL" in run.stdout and "connected PASS" in run.stdout


def changed(edit):
    description = copy.deepcopy(CELL.DESCRIPTION)
    edit(description)
    return description


def test_description_refusals():
    def half_column(d):
        d["rows"][0]["offset"] = 10.5

    def output_above(d):
        d["rows"][0]["segments"][0]["gates"].append(
            {"name": "XEXTRA", "kind": "inv", "in": ["B1"], "out": "GM1", "wn": 1.0, "wp": 2.0, "l": 0.45})

    def undriven(d):
        d["rows"][1]["segments"][1]["gates"][0]["in"][0] = "NOWHERE"

    def swapped_rows(d):
        d["rows"].reverse()

    cases = ((half_column, "whole columns"), (output_above, "lower row.s lower edge"),
             (undriven, "NOWHERE has no driver"), (swapped_rows, "upper row must face down"))
    for edit, message in cases:
        with pytest.raises(ValueError, match=message):
            logic.Logic(changed(edit))


def test_cyclic_channel_names_the_nets():
    def shifted(d):
        d["rows"][0]["offset"] = 44

    with pytest.raises(ValueError, match="cyclic vertical constraint: .* above .* at x = "):
        logic.Logic(changed(shifted)).draw()


def test_netlist_ports_and_sizes():
    netlist = logic.Logic(CELL.DESCRIPTION).netlist(CELL.PORTS)
    head = netlist.splitlines()[0].split()
    assert head[:2] == [".subckt", "logic"] and head[2:] == CELL.PORTS
    widths = [float(word[2:-1]) for word in netlist.split() if word.startswith("w=")]
    assert len(widths) == 374 and max(widths) <= 10.0
    assert " m=1" in netlist and "m=2" not in netlist
