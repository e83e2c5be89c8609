"""Guard rings: both kinds draw a closed loop; an unknown kind is refused."""

import klayout.db as db
import pytest

from loris import geom, pdk, rings


def ring_layout(kind):
    layout = db.Layout()
    layout.dbu = pdk.DBU
    top = layout.create_cell("ring_" + kind)
    canvas = geom.Canvas(layout, top)
    outer = rings.guard_ring(canvas, 0, 0, 10, 6, supply="VDD" if kind == "ntap" else "VSS", kind=kind)
    return layout, top, outer


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_one_closed_loop(kind):
    layout, top, outer = ring_layout(kind)
    for layer in ("Activ", "Metal1"):
        merged = region(layout, top, layer)
        assert merged.count() == 1
        poly = next(iter(merged.each()))
        assert poly.holes() == 1
    assert not region(layout, top, "Cont").is_empty()
    if kind == "ntap":
        nwell = region(layout, top, "NWell")
        assert nwell.bbox().left <= geom.dbu(outer[0] - rings.NW_ENC)
        assert region(layout, top, "pSD").is_empty()
    else:
        assert region(layout, top, "NWell").is_empty()
        assert not region(layout, top, "pSD").is_empty()


def test_unknown_kind_refused():
    layout = db.Layout()
    canvas = geom.Canvas(layout, layout.create_cell("x"))
    with pytest.raises(ValueError, match="unknown tie kind 'nokind'"):
        rings.guard_ring(canvas, 0, 0, 5, 5, kind="nokind")


def test_ring_without_label():
    layout = db.Layout()
    layout.dbu = pdk.DBU
    top = layout.create_cell("ring_bare")
    rings.guard_ring(geom.Canvas(layout, top), 0, 0, 10, 6, supply="VDD", kind="ntap", label=False)
    assert region(layout, top, "Metal1").count() == 1
    assert layout.find_layer(*pdk.LAYERS["Metal1.text"]) is None
    assert layout.find_layer(*pdk.LAYERS["Metal1.pin"]) is None
