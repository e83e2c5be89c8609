"""Tests of loris.rows and the row patterns: packing, bands, trunks and interleaving."""

from collections import Counter
from fractions import Fraction

import klayout.db as db
import pytest

from loris import patterns, pdk, rings, rows
from loris.checks.extract import Extraction, read_layout


def drawn_units(gds, intent):
    """(gate net, drain and source nets, doubled gate centre in dbu) of every unit in a
    GDS, the nets named by their labels through KLayout connectivity."""
    extraction = Extraction(read_layout(gds), intent, str(gds))

    def name(net):
        names = extraction.names_of.get(net, set())
        if len(names) != 1:
            raise AssertionError(f"net {net} carries the labels {sorted(names)}, not one")
        return next(iter(names))

    return [(name(unit.gate_net), tuple(sorted(name(net) for net in unit.sd_nets)),
             unit.double_centre) for unit in extraction.units]


def unit(name, d, g, s, w=2.0, l=0.5):
    return {"name": name, "d": d, "g": g, "s": s, "w": w, "l": l}


def small_block(banded):
    units = [unit(f"A_{i}", "D", "G", "S" if i % 2 else "T") for i in range(4)]
    ends = [rows.dummy("X0", "VSS", 2.0, 0.5), rows.dummy("X1", "VSS", 2.0, 0.5)]
    specs = [{"units": units[:2], "w": 2.0, "l": 0.5},
             {"units": ends[:1] + units + ends[1:], "w": 2.0, "l": 0.5}]
    if banded:
        for spec in specs:
            spec["band"] = "one"
    return rows.Block("small", "sg13_hv_nmos", specs, "VSS", ["D", "G", "S", "T", "VSS"])


def test_pack_first_fit_and_too_long_chunk():
    assert rows.pack([[1, 2, 3], [4, 5], [6], [7, 8]], 4) == [[1, 2, 3, 6], [4, 5, 7, 8]]
    with pytest.raises(ValueError, match="does not fit a row of 3"):
        rows.pack([[1, 2], [3, 4, 5, 6]], 3)


def test_subcircuit_lines():
    text = rows.subcircuit("c", ["A", "VSS"], [unit("U_0", "A", "B", "C", 9.375, 0.5)],
                           "sg13_hv_nmos", "VSS")
    assert text.splitlines() == [".subckt c A VSS",
                                 "XU_0 A B C VSS sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1",
                                 ".ends c"]


def test_band_rows_share_one_pitch_and_unbanded_do_not():
    shared, alone = small_block(True), small_block(False)
    assert len({count for _, count in shared.channels}) == 2   # unequal channels
    assert list(shared.tracks.values()) == [max(count for _, count in shared.channels)]
    assert len(alone.tracks) == 2
    first, second = shared.rows[0].y0 - shared.rows[1].y0, alone.rows[0].y0 - alone.rows[1].y0
    assert first > second


def test_block_draws_labels_and_pins(tmp_path):
    block = small_block(True)
    layout, top = block.draw()
    gds = tmp_path / "small.gds"
    layout.write(str(gds))
    texts = {}
    for name in ("Metal1.text", "Metal3.text"):
        for shape in top.shapes(layout.layer(*pdk.LAYERS[name])).each(db.Shapes.STexts):
            texts[shape.text.string] = name
    assert texts == {"D": "Metal3.text", "G": "Metal3.text", "S": "Metal3.text", "T": "Metal3.text",
                     "VSS": "Metal1.text"}
    intent = {"cell": "small", "grid": pdk.GRID, "groups": {}, "gate_net": None,
              "dummy_net": "VSS", "nets": [], "rings": []}
    found = Counter((gate, nets) for gate, nets, _ in drawn_units(gds, intent))
    assert found == {("G", ("D", "S")): 3, ("G", ("D", "T")): 3, ("VSS", ("VSS", "VSS")): 2}


def test_interleaved_centroids():
    for keys, count in (("MD", 2), ("MD", 64), ("PND", 32), ("PND", 2)):
        row = patterns.interleaved(keys, count)
        centres = {key: Fraction(sum(i for i, k in enumerate(row) if k == key), count)
                   for key in keys}
        assert Counter(row) == {key: count for key in keys}
        assert len(set(centres.values())) == 1, (keys, count)
    odd = patterns.interleaved("PND", 1)
    assert odd == ["P", "N", "D"]
    with pytest.raises(ValueError, match="cannot interleave 0"):
        patterns.interleaved("MD", 0)


def test_point_symmetric_pattern_even_grid():
    pairs = [("a", 2, "spread"), ("b", 4, "spread"), ("c", 2, "spread")]
    pattern = patterns.point_symmetric_pattern(4, 4, pairs)
    for r in range(4):
        for c in range(4):
            assert pattern[r][c] == pattern[3 - r][3 - c]
    assert Counter(key for row in pattern for key in row) == {"a": 4, "b": 8, "c": 4}
    assert patterns.point_symmetric_pattern(2, 1, [("a", 1, "spread")]) == [["a", "a"]]
    with pytest.raises(ValueError, match="needs an even side"):
        patterns.point_symmetric_pattern(3, 5, [("a", 7, "spread")])
    with pytest.raises(ValueError, match="need 7 pairs; the pattern has 8"):
        patterns.point_symmetric_pattern(4, 4, [("a", 7, "spread")])


def pmos_block():
    units = [unit(f"A_{i}", "D", "G", "S" if i % 2 else "T") for i in range(4)]
    ends = [rows.dummy(f"X{i}", "VDD", 2.0, 0.5) for i in range(8)]
    specs = [{"units": ends[:1] + units + ends[1:2], "w": 2.0, "l": 0.5, "band": "one"},
             {"units": ends[2:], "w": 2.0, "l": 0.5, "band": "one"}]
    return rows.Block("small_pmos", "sg13_hv_pmos", specs, "VDD", ["D", "G", "S", "T", "VDD"])


def test_pmos_block_ties_well_and_band_pitch():
    block = pmos_block()
    assert block.tie_kind == "ntap"
    assert [row.tied for row in block.rows] == [False, False]
    assert block.rows[0].pitch == block.rows[1].pitch
    assert block.rows[0].left == block.rows[1].left
    layout, top = block.draw()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()

    activ, implant, well = region("Activ"), region("pSD"), region("NWell")
    ties = activ - implant
    assert not ties.is_empty()
    assert (activ - well).is_empty()
    for name in ("pSD", "Substrate"):
        assert top.shapes(layout.layer(*pdk.LAYERS[name])).is_empty(), name
    X1, Y1, X2, Y2 = block.outer
    e = rings.NW_ENC
    assert well.bbox() == db.DBox(X1 - e, Y1 - e, X2 + e, Y2 + e).to_itype(pdk.DBU)
    oxide = db.DBox(X1 - 0.4, Y1 - 0.4, X2 + 0.4, Y2 + 0.4).to_itype(pdk.DBU)
    assert region("ThickGateOx").bbox() == oxide


def test_block_without_labels_draws_no_text_or_pin():
    for block in (small_block(True), pmos_block()):
        layout, top = block.draw(labels=False)
        for index in layout.layer_indexes():
            assert not list(top.shapes(index).each(db.Shapes.STexts)), layout.get_info(index)
            if layout.get_info(index).datatype == 2:
                assert top.shapes(index).is_empty(), layout.get_info(index)
