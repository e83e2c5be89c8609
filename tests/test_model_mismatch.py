"""loris.model.mismatch: coefficients from the kit's files, Pelgrom figures by hand at one point."""

import math
import os
import shutil

import pytest

from loris.model import mismatch


@pytest.fixture(scope="module")
def coeffs():
    return mismatch.kit_coefficients("sg13_hv_nmos")


def test_kit_coefficients(coeffs):
    # sg13g2_moshv_mismatch.lib: delvto_mm = 0.007, factuo_mm = 0.005, dw_mm = dl_mm = 3e-9
    assert coeffs.a_vt == pytest.approx(0.007)
    assert coeffs.a_beta == pytest.approx(0.005)
    assert coeffs.sigma_w == pytest.approx(0.003)
    assert coeffs.sigma_l == pytest.approx(0.003)
    pmos = mismatch.kit_coefficients("sg13_hv_pmos")
    assert (pmos.a_vt, pmos.a_beta) == pytest.approx((0.0045, 0.004))


def test_hand_calculation(coeffs):
    # W/L = 5/10 um, gm/Id = 5.23 /V (tt, 27 C, 3.2 uA):
    # VT term 5.23 * 7 mV um = 3.661 % um; with 0.5 % um: sqrt(3.661^2 + 0.5^2) = 3.6950 % um;
    # over sqrt(50 um2) = 7.0711 um: 0.52255 %; dW 3 nm / 5 um = 0.06 %, dL 3 nm / 10 um = 0.03 %;
    # sqrt(0.52255^2 + 0.06^2 + 0.03^2) = 0.52683 %.
    unit = mismatch.unit_sigma_pct(5, 10, 5.23, coeffs)
    assert unit == pytest.approx(0.52683, abs=2e-5)
    assert mismatch.group_sigma_pct(4, 5, 10, 5.23, coeffs) == pytest.approx(0.52683 / 2, abs=2e-5)
    assert mismatch.group_sigma_pct(64, 5, 10, 5.23, coeffs) == pytest.approx(0.52683 / 8, abs=2e-5)
    # group 1 against the four-unit replica: 0.52683 * sqrt(1 + 1/4) = 0.58901 %
    assert mismatch.ratio_sigma_pct(1, 5, 10, 5.23, coeffs) == pytest.approx(0.58901, abs=2e-5)


def test_ratio_is_symmetric_and_falls_with_group_size(coeffs):
    one_on_four = mismatch.ratio_sigma_pct(1, 5, 10, 5.23, coeffs, replica=4)
    four_on_one = mismatch.ratio_sigma_pct(4, 5, 10, 5.23, coeffs, replica=1)
    assert one_on_four == pytest.approx(four_on_one)
    assert mismatch.ratio_sigma_pct(2, 5, 10, 5.23, coeffs) < mismatch.ratio_sigma_pct(1, 5, 10, 5.23, coeffs)
    # larger gm/Id (deeper toward weak inversion) gives more mismatch
    assert mismatch.unit_sigma_pct(5, 10, 6.0, coeffs) > mismatch.unit_sigma_pct(5, 10, 5.0, coeffs)


def test_bad_arguments(coeffs):
    with pytest.raises(ValueError):
        mismatch.group_sigma_pct(0, 5, 10, 5.23, coeffs)
    unit = mismatch.unit_sigma_pct(5, 10, 5.23, coeffs)
    assert mismatch.group_sigma_pct(1, 5, 10, 5.23, coeffs) == pytest.approx(unit)
    for w, l, gm_id in ((0, 10, 5.23), (5, 0, 5.23), (5, 10, 0)):
        with pytest.raises(ValueError):
            mismatch.unit_sigma_pct(w, l, gm_id, coeffs)
    with pytest.raises(KeyError):
        mismatch.kit_coefficients("rppd")


def _kit_copy(tmp_path):
    for name in (mismatch.PARAM_FILE, mismatch.MODEL_FILE):
        shutil.copy(os.path.join(mismatch.models_dir(), name), tmp_path / name)
    return tmp_path


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_copy_reads_like_the_kit(tmp_path, coeffs):
    assert mismatch.kit_coefficients("sg13_hv_nmos", _kit_copy(tmp_path)) == coeffs


@pytest.mark.parametrize("missing", [mismatch.PARAM_FILE, mismatch.MODEL_FILE])
def test_missing_file_fails(tmp_path, missing):
    folder = _kit_copy(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(mismatch.KitFileError):
        mismatch.kit_coefficients("sg13_hv_nmos", folder)


@pytest.mark.parametrize("old, new", [
    ("sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mm  = 0.0O7"),   # not a number
    ("sg13g2_hv_nmos_factuo_mm  = 0.005", "sg13g2_hv_nmos_factuo_mm  ="),        # no value
    (".param sg13g2_hv_nmos_dw_mm", "* .param sg13g2_hv_nmos_dw_mm"),             # parameter gone
    ("sg13g2_hv_nmos_dl_mm      = 3e-9", "sg13g2_hv_nmos_dl_mm      = 1.0"),     # just past the range
])
def test_garbled_parameter_file_fails(tmp_path, old, new):
    folder = _kit_copy(tmp_path)
    _edit(folder / mismatch.PARAM_FILE, old, new)
    with pytest.raises(mismatch.KitFileError):
        mismatch.kit_coefficients("sg13_hv_nmos", folder)


def test_value_just_inside_the_range_is_read(tmp_path):
    folder = _kit_copy(tmp_path)
    _edit(folder / mismatch.PARAM_FILE, "sg13g2_hv_nmos_dl_mm      = 3e-9", "sg13g2_hv_nmos_dl_mm      = 0.999")
    assert mismatch.kit_coefficients("sg13_hv_nmos", folder).sigma_l == pytest.approx(999000)


def test_duplicate_parameter_fails(tmp_path):
    folder = _kit_copy(tmp_path)
    path = folder / mismatch.PARAM_FILE
    path.write_text(path.read_text() + "\n.param sg13g2_hv_nmos_delvto_mm = 0.009\n")
    with pytest.raises(mismatch.KitFileError):
        mismatch.kit_coefficients("sg13_hv_nmos", folder)


def test_model_file_not_area_scaled_fails(tmp_path):
    folder = _kit_copy(tmp_path)
    text = (folder / mismatch.MODEL_FILE).read_text()
    unscaled = text.replace("sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_nmos_delvto_mm")
    (folder / mismatch.MODEL_FILE).write_text(unscaled)
    with pytest.raises(mismatch.KitFileError):
        mismatch.kit_coefficients("sg13_hv_nmos", folder)


def test_binary_file_fails(tmp_path):
    folder = _kit_copy(tmp_path)
    (folder / mismatch.PARAM_FILE).write_bytes(b"\xff\xfe\x00\x81" * 64)
    with pytest.raises(mismatch.KitFileError):
        mismatch.kit_coefficients("sg13_hv_nmos", folder)


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mismatch.KitFileError):
        mismatch.kit_coefficients("sg13_hv_nmos")
