"""Tests of the rules and sizes read from the kit's technology file."""

import pytest

from loris import devices, pdk


def test_rules_read_by_name():
    # values as printed in "SG13G2 Layout Rules", sections 3.1, 5.8, 5.14 and 5.16
    assert pdk.GRID == 0.005
    assert pdk.RULES["Gat.a3"] == 0.45
    assert pdk.RULES["Cnt.a"] == 0.16
    assert pdk.RULES["M1.b"] == 0.18
    assert devices.min_size("sg13_hv_nmos") == (0.30, 0.45)
    assert devices.min_size("sg13_hv_pmos") == (0.30, 0.40)


def test_missing_rule_refused():
    with pytest.raises(pdk.KitError, match="has no M1_nokey"):
        pdk.RULES["M1.nokey"]


@pytest.mark.parametrize("text", [None, "{", '{"Layers": {}}', '{"techParams": []}'])
def test_missing_or_garbled_tech_file_refused(tmp_path, text):
    path = tmp_path / "sg13g2_tech.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pdk.KitError):
        pdk.read_tech(str(path))


def test_unset_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT"):
        pdk.tech_file()


def test_garbled_values_refused(monkeypatch):
    monkeypatch.setattr(pdk, "tech", lambda: {"M1_b": "0.18", "nmosHV_minW": "0.30",
                                              "nmosHV_minL": "0.45u"})
    with pytest.raises(pdk.KitError, match="not a length"):
        pdk.RULES["M1.b"]
    with pytest.raises(pdk.KitError, match="no length"):
        devices.min_size("sg13_hv_nmos")
