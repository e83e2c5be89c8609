"""loris.model.supply: full-scale draw out of VSS per locked corner against the supply-current row."""

import shutil

import pytest

from loris.model import drift, supply

ROW_TEXT = 'figure = "static.isupply_fs_ua"\nmax = 600'


@pytest.fixture(scope="module")
def kit():
    return drift.load_kit()


@pytest.fixture(scope="module")
def chosen(kit):
    return drift.chosen_geometry(kit)


def _limits_copy(tmp_path, old=None, new=None):
    path = tmp_path / "decoder.limits.toml"
    shutil.copy(supply.LIMITS, path)
    if old is not None:
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    return path


def test_limits_file():
    corners, limit = supply.load_limits()
    assert limit == 600
    assert len(corners) == 7 and corners[0] == supply.Corner("tt", "tt", "typ", 3.3, 27.0)
    assert {corner.res for corner in corners} == {"typ", "bcs", "wcs"}


def test_hand_calculation(kit):
    # one rppd segment, w = 1 um, l = 1012 um, at typ, 27 C: 260 * 1012 / 1.012 + 2 * 35 = 260070 Ohm;
    # I_REF = 1.2 / 260070 = 4.614142 uA; 127 + 4 + 1 = 132 of them: 609.0668 uA, 9.0668 uA over 600
    geometry = drift.Geometry((drift.Segment("rppd", 1, 1012),))
    budget = supply.budget(supply.Corner("tt", "tt", "typ", 3.3, 27.0), 600.0, geometry, kit)
    assert budget.i_ref == pytest.approx(4.614142, abs=1e-6)
    assert budget.groups == pytest.approx(127 * 4.614142, abs=1e-4)
    assert budget.replica == pytest.approx(4 * 4.614142, abs=1e-5)
    assert budget.fixed == pytest.approx(609.0668, abs=1e-3)
    assert budget.left == pytest.approx(-9.0668, abs=1e-3)
    assert not budget.passes


def test_master_at_bcs_cold(kit, chosen):
    rows = {budget.corner.name: budget for budget in supply.budgets(kit=kit, geometry=chosen)}
    cold = rows["ss_resbcs_3v0_m40"]
    assert cold.groups == pytest.approx(456, abs=1.0)
    assert cold.left == pytest.approx(125.9, abs=0.2)
    assert rows["tt"].fixed == pytest.approx(132 * 3.2, rel=1e-4)


def test_limit_just_past_the_worst_corner(tmp_path, kit, chosen):
    worst = supply.least_left(supply.budgets(kit=kit, geometry=chosen))
    for step, passes in ((-0.01, False), (0.01, True)):
        limit = round(worst.fixed + step, 2)
        path = _limits_copy(tmp_path, ROW_TEXT, f'figure = "static.isupply_fs_ua"\nmax = {limit}')
        rows = supply.budgets(path, kit, chosen)
        assert supply.least_left(rows).passes is passes
        assert ("over the limit" in supply.report(path, kit, chosen)[-1]) is not passes


def test_least_left_in_either_order(kit, chosen):
    low = supply.Corner("a", "tt", "typ", 3.3, 27.0)
    high = supply.Corner("b", "ss", "bcs", 3.0, -40.0)
    first = supply.budget(low, 600.0, chosen, kit)
    second = supply.budget(high, 600.0, chosen, kit)
    assert second.left < first.left
    assert supply.least_left([first, second]) is second
    assert supply.least_left([second, first]) is second
    with pytest.raises(ValueError):
        supply.least_left([])


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(supply.LimitsError):
        supply.load_limits(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new", [
    ('name = "tt"\nprocess = "tt"', 'name = "tt"\nprocess = "tt'),              # not TOML
    (ROW_TEXT, 'figure = "static.isupply_fs_ua"\nmax = "600"'),               # not a number
    (ROW_TEXT, 'figure = "static.isupply_fs_ua"\nmax = -1'),                  # not positive
    (ROW_TEXT, 'figure = "static.isupply_fs_ua"\nmin = 600'),                 # no maximum
    ('name = "supply_current"', 'name = "supply"'),                           # row gone
    ('name = "fs_3v6_m40"\nprocess = "fs"\nres = "typ"', 'name = "fs_3v6_m40"\nprocess = "fs"\nres = "fast"'),
    ('name = "fs_3v6_m40"\nprocess = "fs"', 'name = "fs_3v6_m40"\nprocess = "zz"'),
    ('name = "fs_3v6_m40"\nprocess = "fs"\nres = "typ"\nvdd = 3.6\ntemp = -40',
     'name = "fs_3v6_m40"\nprocess = "fs"\nres = "typ"\nvdd = 3.6'),           # no temperature
    ('name = "fs_3v6_m40"', 'name = "tt"'),                                   # two corners named tt
])
def test_garbled_limits_file_fails(tmp_path, old, new):
    with pytest.raises(supply.LimitsError):
        supply.load_limits(_limits_copy(tmp_path, old, new))


def test_binary_limits_file_fails(tmp_path):
    path = tmp_path / "decoder.limits.toml"
    path.write_bytes(b"\xff\xfe\x00\x81" * 64)
    with pytest.raises(supply.LimitsError):
        supply.load_limits(path)


def test_report_lines(kit, chosen):
    lines = supply.report(kit=kit, geometry=chosen)
    assert len(lines) == 2 + 7 + 1
    assert "ss_resbcs_3v0_m40" in lines[-1] and "within the limit" in lines[-1]
