"""Guard rings: both kinds draw a closed loop; an unknown kind is refused."""

import klayout.db as db
import pytest

from loris import geom, pdk, rings


def ring_layout(kind):
    ly = db.Layout()
    ly.dbu = pdk.DBU
    top = ly.create_cell("ring_" + kind)
    cv = geom.Canvas(ly, top)
    outer = rings.guard_ring(cv, 0, 0, 10, 6, supply="VDD" if kind == "ntap" else "VSS", kind=kind)
    return ly, top, outer


def region(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*pdk.LAYERS[name]))).merged()


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_one_closed_loop(kind):
    ly, top, outer = ring_layout(kind)
    for layer in ("Activ", "Metal1"):
        r = region(ly, top, layer)
        assert r.count() == 1
        poly = next(iter(r.each()))
        assert poly.holes() == 1
    assert not region(ly, top, "Cont").is_empty()
    if kind == "ntap":
        nw = region(ly, top, "NWell")
        assert nw.bbox().left <= geom.dbu(outer[0] - rings.NW_ENC)
        assert region(ly, top, "pSD").is_empty()
    else:
        assert region(ly, top, "NWell").is_empty()
        assert not region(ly, top, "pSD").is_empty()


def test_unknown_kind_refused():
    ly = db.Layout()
    cv = geom.Canvas(ly, ly.create_cell("x"))
    with pytest.raises(ValueError, match="unknown tie kind 'nokind'"):
        rings.guard_ring(cv, 0, 0, 5, 5, kind="nokind")
