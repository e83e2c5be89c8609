"""loris.model.drift: R_R from the kit's resistor models, I_REF drift, the rhigh share."""

import os
import shutil

import pytest

from loris.model import drift
from loris.model.mismatch import KitFileError, models_dir


@pytest.fixture(scope="module")
def kit():
    return drift.load_kit()


def test_hand_calculation(kit):
    # rppd w = 1 um, l = 50 um at bcs, 125 C (dT = 98 K):
    # body width 1 + 0.006 (subcircuit) + 0.006 (xw) = 1.012 um; 234 * 50 / 1.012 = 11561.2648 Ohm;
    # 1 + 98 * (170e-6 + 98 * 0.4e-6) = 1.0205016, body 11798.2892 Ohm;
    # two heads 2 * 35 Ohm um / 1 um = 70 Ohm at 1 - 98 * 950e-6 = 0.9069: 63.4830 Ohm; total 11861.7722 Ohm
    assert drift.segment_ohms(kit["rppd"], 1, 50, 125, "bcs") == pytest.approx(11861.7722, abs=1e-3)
    # rhigh w = 1 um, l = 20 um at wcs, -40 C (dT = -67 K):
    # body width 1 - 0.04 - 0.04 = 0.92 um; 1700 * 20 / 0.92 = 36956.5217 Ohm; heads 2 * 80 = 160 Ohm;
    # body and heads share 1 - 67 * (-2300e-6 - 67 * 2.1e-6) = 1.1635269; (36956.5217 + 160) * 1.1635269 = 43186.0715
    assert drift.segment_ohms(kit["rhigh"], 1, 20, -40, "wcs") == pytest.approx(43186.0715, abs=1e-3)


def test_rppd_body_alone_moves_as_its_coefficients_say(kit):
    # heads negligible on a 100 mm segment: 1 - 67 * (170e-6 - 67 * 0.4e-6) = 0.990406, 1.0205016 at 125 C
    long = drift.Geometry((drift.Segment("rppd", 1, 1e5),))
    base = drift.r_ref(long, 27, "typ", kit)
    assert 100 * (drift.r_ref(long, -40, "typ", kit) / base - 1) == pytest.approx(-0.9594, abs=1e-3)
    assert 100 * (drift.r_ref(long, 125, "typ", kit) / base - 1) == pytest.approx(2.0502, abs=1e-3)


def test_geometry_gives_the_nominal_resistor(kit):
    for share in (0.0, 0.07, 0.12):
        geometry = drift.geometry_for(share, kit)
        assert drift.r_ref(geometry, 27, "typ", kit) == pytest.approx(drift.R_NOMINAL, rel=1e-9)
        assert drift.rhigh_share(geometry, kit) == pytest.approx(share, abs=1e-12)
    chosen = drift.chosen_geometry(kit)
    assert drift.i_ref(chosen, 27, "typ", kit) == pytest.approx(drift.I_MASTER, rel=1e-4)


def test_all_rppd_current_falls_with_temperature(kit):
    plain = drift.geometry_for(0.0, kit)
    for corner in drift.RES_CORNERS:
        cold, room, hot = (drift.i_ref(plain, t, corner, kit) for t in drift.TEMPERATURES)
        assert cold > room > hot
        assert drift.spread_pct(plain, corner, kit) == pytest.approx(100 * (cold - hot) / room)
    # rhigh alone runs the other way
    only = drift.Geometry((drift.Segment("rhigh", 1, 20),))
    assert drift.i_ref(only, -40, "typ", kit) < drift.i_ref(only, 125, "typ", kit)


def test_share_past_the_optimum_is_worse(kit):
    best = drift.best_share(kit)
    at_best = drift.worst_spread(drift.geometry_for(best, kit), kit)[1]
    for step in (-0.002, 0.002):
        assert drift.worst_spread(drift.geometry_for(best + step, kit), kit)[1] > at_best
    assert 0.05 < best < 0.10
    assert at_best < drift.worst_spread(drift.geometry_for(0.0, kit), kit)[1] / 4


def test_worst_picks_the_greatest_in_either_order():
    assert drift.worst({"typ": 0.38, "bcs": 0.54}) == ("bcs", 0.54)
    assert drift.worst({"bcs": 0.54, "typ": 0.38}) == ("bcs", 0.54)
    with pytest.raises(ValueError):
        drift.worst({})


def test_bad_arguments(kit):
    with pytest.raises(ValueError):
        drift.segment_ohms(kit["rppd"], 0, 50, 27, "typ")
    with pytest.raises(KeyError):
        drift.segment_ohms(kit["rppd"], 1, 50, 27, "fast")
    with pytest.raises(ValueError):
        drift.geometry_for(1.0, kit)


def _kit_copy(tmp_path):
    for name in (drift.MODEL_FILE, drift.CORNER_FILE):
        shutil.copy(os.path.join(models_dir(), name), tmp_path / name)
    return tmp_path


def _edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))


def test_copy_reads_like_the_kit(tmp_path, kit):
    assert drift.load_kit(_kit_copy(tmp_path)) == kit


@pytest.mark.parametrize("missing", [drift.MODEL_FILE, drift.CORNER_FILE])
def test_missing_file_fails(tmp_path, missing):
    folder = _kit_copy(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(KitFileError):
        drift.load_kit(folder)


@pytest.mark.parametrize("old, new", [
    ("+tc1=170e-6", "+tc1=17O e-6"),                          # not a number
    ("+tc1=-2300e-6\n+tc2=2.1e-6\n+tc1rc", "+tc1=-2300e-6\n+tc1rc"),  # rhigh tc2 gone
    ("+tc1=170e-6", "+tc1=0.02"),                             # just past the range
    ("+tc1rc=-950e-6", "+tc1rc=-950e-6\n+tc1l=1e-3"),         # a length term this model leaves out
    ("+rsh=rsh_rppd", "+rsh=rsh_rhigh"),                      # wrong sheet
    ("+weff=w+0.006e-6", "+weff=w*1.01"),                     # another width form
    ("+rz=rzspec/w-(postsim>0)*rqrc/w\n\nNR1 1 bn 2 dt res_rppd", "+rz=rzspec\n\nNR1 1 bn 2 dt res_rppd"),
    (".model res_rppd r3_cmc", ".model res_rppd r2_cmc"),     # another model
    ("NR1 1 bn 2 dt res_rppd L=leff W=weff m=m", "NR1 1 bn 2 dt res_rppd L=l W=weff m=m"),
    ("+c1=1 c2=1\n+trise=trise\n+sw_et=sw_et\n+sw_mman=0\n+nsmm_rsh=1 ; number of standard deviations for rsh\n"
     "+nsmm_w=1   ; number of standard deviations for w\n+nsmm_l=1   ; number of standard deviations for l\n\n"
     ".model res_rppd", "+c1=1 c2=0\n\n.model res_rppd"),      # one head only
    (".ends rppd", "* .ends rppd"),                           # block not closed
])
def test_garbled_model_file_fails(tmp_path, old, new):
    folder = _kit_copy(tmp_path)
    _edit(folder / drift.MODEL_FILE, old, new)
    with pytest.raises(KitFileError):
        drift.load_kit(folder)


@pytest.mark.parametrize("old, new", [
    ("  .param rsh_rppd  = 234.0", "  .param rsh_rpd  = 234.0"),   # bcs rppd sheet gone
    ("  .param rsh_rhigh = 1700", "  .param rsh_rhigh = 17OO"),     # not a number
    ("  .param rsh_rhigh = 1020", "  .param rsh_rhigh = 0.5"),      # out of range
    (".ENDL res_wcs\n", "\n"),                                      # section not closed
    ("  .param rsh_rppd  = 260.0", "  .param rsh_rppd  = 260.0\n  .param rsh_rppd = 261"),  # twice
])
def test_garbled_corner_file_fails(tmp_path, old, new):
    folder = _kit_copy(tmp_path)
    _edit(folder / drift.CORNER_FILE, old, new)
    with pytest.raises(KitFileError):
        drift.load_kit(folder)


def test_binary_file_fails(tmp_path):
    folder = _kit_copy(tmp_path)
    (folder / drift.MODEL_FILE).write_bytes(b"\xff\xfe\x00\x81" * 64)
    with pytest.raises(KitFileError):
        drift.load_kit(folder)


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitFileError):
        drift.load_kit()


def test_report_lines(kit):
    lines = drift.report(kit)
    assert any("worst-corner spread" in line for line in lines)
    assert all(isinstance(line, str) for line in lines)
