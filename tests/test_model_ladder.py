"""loris.model.ladder: exact fractions, first-order sensitivities and sigmas, and a short ngspice comparison."""

import importlib.util
import math
import os
import statistics
from fractions import Fraction

import pytest

from loris.model import kaneko, ladder, mismatch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def coeffs():
    return mismatch.kit_coefficients("sg13_hv_nmos")


def test_nominal_fractions_are_exact():
    fractions = ladder.nominal_fractions()
    expected = [Fraction(1, 2 ** k) for k in range(1, 7)] + [Fraction(1, 64)]
    assert [fractions[name] for name in ladder.LEGS + (ladder.TERMINATION,)] == expected
    assert sum(fractions.values()) == 1
    # the same with the sizes scaled, and a two-node ladder
    assert ladder.nominal_fractions(leg=(10, 0.5)) == fractions
    assert ladder.nominal_fractions(2, (1, 1)) == {"leg_16": Fraction(1, 2), "leg_8": Fraction(1, 4),
                                                   "termination": Fraction(1, 4)}


def test_unequal_series_breaks_the_split():
    fractions = ladder.nominal_fractions(leg=(320, 2), series=(600, 2))
    assert fractions["leg_16"] > Fraction(1, 2)
    assert sum(fractions.values()) == 1


def test_code_fractions_are_the_sums_of_their_legs():
    fractions = ladder.nominal_fractions()
    for code in kaneko.CODES:
        assert sum(fractions[name] for name in ladder.code_legs(code)) == ladder.code_fraction(code)
    assert ladder.code_fraction(0) == Fraction(1, 64)
    assert ladder.code_fraction(15) == Fraction(31, 64)
    assert ladder.code_fraction(31) == ladder.code_fraction(127) == Fraction(63, 64)
    assert ladder.code_legs(0) == ("leg_half",)
    assert ladder.code_legs(16) == ("leg_16", "leg_half")
    assert ladder.code_legs(31) == ladder.LEGS
    assert ladder.code_legs(37) == ("leg_16", "leg_4", "leg_1", "leg_half")
    assert [ladder.group_units(code) for code in (0, 15, 16, 31, 32, 127)] == [1, 1, 1, 1, 2, 64]


def test_two_node_sensitivities_by_hand():
    # legs A (node 1), B and T (node 2) of conductance 1, series S of 2, nominal shares 1/2, 1/4, 1/4.
    # rest seen from node 1: g_r = g_S g_2 / (g_S + g_2), g_2 = g_B + g_T = 2, so g_r = 1.
    # f_A = g_A / (g_A + g_r): df_A/de_A = g_A g_r / 4 = 1/4; dg_r/de_S = g_S g_2^2 / 16 = 1/2 and
    # df_A/dg_r = -1/4, so df_A/de_S = -1/8; dg_r/de_B = g_B g_S^2 / 16 = 1/4, df_A/de_B = -1/16, T alike.
    # f_B = (1 - f_A) g_B / g_2: df_B/de_A = -1/4 * 1/2 = -1/8, df_B/de_S = 1/8 * 1/2 = 1/16,
    # df_B/de_B = 1/16 * 1/2 + 1/2 * g_B g_T / g_2^2 = 1/32 + 1/8 = 5/32, df_B/de_T = 1/32 - 1/8 = -3/32.
    table = ladder.sensitivities(2, (1, 1))
    assert table["leg_16"] == {"leg_16": Fraction(1, 4), "series_1": Fraction(-1, 8),
                               "leg_8": Fraction(-1, 16), "termination": Fraction(-1, 16)}
    assert table["leg_8"] == {"leg_16": Fraction(-1, 8), "series_1": Fraction(1, 16),
                              "leg_8": Fraction(5, 32), "termination": Fraction(-3, 32)}
    assert table["termination"] == {"leg_16": Fraction(-1, 8), "series_1": Fraction(1, 16),
                                    "leg_8": Fraction(-3, 32), "termination": Fraction(5, 32)}


def test_termination_sensitivities_by_hand():
    # f_T is the product of the five splits r_k (share past node k) and the last split t.
    # d ln r_k = (d ln g_rest_k - e_leg_k) / 2, d ln t = (e_T - e_half) / 2, and with every node at
    # conductance 2: d ln g_rest_k = e_series_k / 2 + d ln g_node_(k+1) / 2, d ln g_node = (e_leg + d ln g_rest) / 2.
    # each step back along the ladder quarters a device's weight, so d ln f_T / d e is:
    # leg_16 -1/2; the leg at node j = 1..5 -(1/3 + 4^-j / 6); termination 2/3 - 4^-5 / 6;
    # series_k (k = 1..5) (1 - 4^-k) / 3.
    row = {name: 64 * value for name, value in ladder.sensitivities()["termination"].items()}
    assert row["leg_16"] == Fraction(-1, 2)
    for j, name in enumerate(ladder.LEGS[1:], start=1):
        assert row[name] == -(Fraction(1, 3) + Fraction(1, 6 * 4 ** j))
    assert row["termination"] == Fraction(2, 3) - Fraction(1, 6 * 4 ** 5)
    for k, name in enumerate(ladder.SERIES, start=1):
        assert row[name] == (1 - Fraction(1, 4 ** k)) / 3


def test_sensitivities_sum_to_zero():
    # a common scale on every device moves no share
    for row in ladder.sensitivities().values():
        assert sum(row.values()) == 0


def test_device_sigma_is_the_kits_pelgrom(coeffs):
    # leg 320/2 at gm/Id 30: sqrt((30 * 0.7)^2 + 0.5^2) % um / sqrt(640 um2) = 0.83034 %, dL 3 nm / 2 um
    # = 0.15 %, dW 0.0009 %: 0.84377 %; series 640/2: 21.006 / sqrt(1280) = 0.58713 %, with dL 0.60599 %.
    sigmas = ladder.device_sigma_pct(gm_id=30, coeffs=coeffs)
    assert sigmas["leg_16"] == pytest.approx(0.84377, abs=1e-5)
    assert sigmas["termination"] == sigmas["leg_16"]
    assert sigmas["series_3"] == pytest.approx(0.60599, abs=1e-5)
    parts = ladder.device_parts(gm_id=30, coeffs=coeffs)
    for name, (threshold, rest) in parts.items():
        assert 100 * math.hypot(threshold, rest) == pytest.approx(sigmas[name], rel=1e-12)
    assert parts["leg_16"][0] == pytest.approx(30 * 0.007 / math.sqrt(640))


def test_sigma_scales_as_one_over_root_area(coeffs):
    # W and L both four times: area 16 times, and dW/W, dL/L also fall by 4
    small = ladder.leg_sigma_pct(gm_id=30, coeffs=coeffs)
    large = ladder.leg_sigma_pct(gm_id=30, coeffs=coeffs, leg=(1280, 8))
    for name in small:
        assert large[name] == pytest.approx(small[name] / 4, rel=1e-12)
    # W alone four times with no width or length sigma: area 4 times, sigma halves
    pelgrom = mismatch.Coefficients("sg13_hv_nmos", coeffs.a_vt, coeffs.a_beta, 0.0, 0.0)
    assert ladder.code_sigma_pct(15, 30, pelgrom, leg=(1280, 2)) == pytest.approx(
        ladder.code_sigma_pct(15, 30, pelgrom) / 2, rel=1e-12)


def test_code_sigma(coeffs):
    # code 31 takes every leg but the termination, so its error is the termination's, over 63/64
    legs = ladder.leg_sigma_pct(1, coeffs=coeffs)
    assert ladder.code_sigma_pct(31, coeffs=coeffs) == pytest.approx(legs["termination"] * 64 / 63)
    assert ladder.code_sigma_pct(0, coeffs=coeffs) == pytest.approx(legs["leg_half"] * 64)
    # a larger group runs the ladder at lower gm/Id
    assert ladder.code_sigma_pct(127, coeffs=coeffs) < ladder.code_sigma_pct(31, coeffs=coeffs)


@pytest.mark.parametrize("size", [(0, 2), (320, 0), (-320, 2), (320, -2), (320, math.nan), (320, math.inf),
                                  (True, 2), ("320", 2), (320,), (320, 2, 1), None, 320])
def test_bad_sizes_refused(size):
    with pytest.raises(ValueError):
        ladder.nominal_fractions(leg=size)
    if size is not None:
        with pytest.raises(ValueError):
            ladder.sensitivities(series=size)
        with pytest.raises(ValueError):
            ladder.leg_sigma_pct(gm_id=30, termination=size)


def test_smallest_sizes_accepted():
    assert ladder.nominal_fractions(leg=(1e-3, 1e-3))["leg_16"] == Fraction(1, 2)


@pytest.mark.parametrize("code", [-1, 128, 31.0, True, "31", None])
def test_unknown_code_refused(code, coeffs):
    with pytest.raises(ValueError):
        ladder.code_legs(code)
    with pytest.raises(ValueError):
        ladder.code_fraction(code)
    with pytest.raises(ValueError):
        ladder.code_sigma_pct(code, coeffs=coeffs)


def test_edge_codes_accepted(coeffs):
    assert ladder.code_sigma_pct(0, coeffs=coeffs) > 0
    assert ladder.code_sigma_pct(127, coeffs=coeffs) > 0


@pytest.mark.parametrize("nodes", [0, 7, 2.0, True])
def test_bad_node_count_refused(nodes):
    with pytest.raises(ValueError):
        ladder.network(nodes)


def test_node_counts_at_the_limits():
    assert len(ladder.network(1)) == 2
    assert len(ladder.network(6)) == len(ladder.DEVICES)


def test_bad_gm_id_refused(coeffs):
    partial = dict(zip(ladder.DEVICES[:-1], ladder.GM_ID_TT[1]))
    with pytest.raises(ValueError):
        ladder.leg_sigma_pct(gm_id=partial, coeffs=coeffs)
    with pytest.raises(ValueError):
        ladder.device_parts(gm_id=0, coeffs=coeffs)
    with pytest.raises(ValueError):
        ladder.device_sigma_pct(gm_id=-30, coeffs=coeffs)
    with pytest.raises(ValueError):
        ladder.leg_sigma_pct(3, coeffs=coeffs)
    # the simulated table belongs to the probe's sizes
    with pytest.raises(ValueError):
        ladder.leg_sigma_pct(1, coeffs=coeffs, leg=(160, 2))
    assert ladder.leg_sigma_pct(1, coeffs=coeffs, leg=(320, 2), series=(640, 2), termination=(320, 2))


def test_report_lines():
    lines = ladder.report()
    assert all(isinstance(line, str) for line in lines)
    assert any(line.startswith("| 31 | 31.5/32 | 1 |") for line in lines)


def _tool():
    spec = importlib.util.spec_from_file_location("ladder_mc", os.path.join(ROOT, "tools", "sizing", "ladder_mc.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ngspice_against_the_hand_model(tmp_path, coeffs):
    tool = _tool()
    models = tool.setup(str(tmp_path))
    found, gm_id = tool.operating_points(models, str(tmp_path))

    # the gm/Id table is the simulation's, to its two decimals
    for units in tool.GROUPS:
        assert gm_id[units] == pytest.approx(ladder.GM_ID_TT[units], abs=0.006)

    # planted faults: +0.5 step at code 31, -0.5 step at code 0
    healthy = tool.fractions(found, 1)
    assert 32 * tool.code_share(healthy, ladder.LEGS) == pytest.approx(31.5, abs=0.05)
    rows = {fault: after - before for fault, _, before, after in tool.fault_runs(models, healthy, str(tmp_path))}
    assert rows["termination opened"] == pytest.approx(0.5, abs=0.05)
    assert rows["leg 1/2 opened"] == pytest.approx(-0.5, abs=0.05)

    # 20 seeds: each sigma is uncertain by about 16 %
    legs, codes = tool.compare(tool.sample(models, range(1, 21), str(tmp_path)), gm_id[1], coeffs)
    ratios = [sigma / hand for _, _, sigma, hand in legs] + [sigma / hand for _, _, sigma, hand in codes]
    assert all(0.6 < ratio < 1.6 for ratio in ratios), ratios
    assert 0.8 < statistics.geometric_mean(ratios) < 1.25
