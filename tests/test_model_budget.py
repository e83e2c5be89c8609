"""loris.model.budget: row 5's terms by hand, the share of samples within one step and its refusals."""

import math

import pytest

from loris.model import budget, kaneko, ladder, mirror, mismatch


@pytest.fixture(scope="module")
def model():
    return budget.Budget()


@pytest.fixture(scope="module")
def uniform():
    return budget.Budget(ladder_gm_id=30)


def test_steps_per_output():
    assert [budget.steps(code) for code in (0, 15, 16, 31, 32, 127)] == [0.5, 15.5, 16.5, 31.5, 16.5, 31.5]


def test_decoder_model_follows_the_law():
    # W(L) I_m times the ladder's share is y I_u, and y / D(L) is the output in steps
    for code in kaneko.CODES:
        assert 32 * ladder.group_units(code) * ladder.code_fraction(code) == kaneko.y(code)
        assert budget.steps(code) == kaneko.y(code) / kaneko.step(code)


def test_terms_at_code_31_by_hand(uniform):
    # group-1 unit 5/10 um, gm/Id 5.22: sqrt((5.22 * 0.7)^2 + 0.5^2) % um / sqrt(50 um2) = 0.52157 %;
    # with dW 3 nm / 5 um = 0.06 % and dL 3 nm / 10 um = 0.03 %: 0.52587 %
    # four-unit replica: 0.52587 / 2 = 0.26293 %
    # mirror, the cascode's hand figure at tt: 0.20191 % (its bottom pair 0.20192 %, test_model_mirror)
    # ladder, every device at gm/Id 30: leg 320/2 0.84377 %, series 640/2 0.60599 % (test_model_ladder);
    # code 31 = 1 - f_T, and the squares of d ln f_T / d e sum to 1.288636 over the legs and
    # termination and 0.488961 over the series devices, so sigma(ln f_T) =
    # sqrt(1.288636 * 0.84377^2 + 0.488961 * 0.60599^2) = 1.04738 %, over 63 (f_T / (1 - f_T)): 0.016625 %
    # total: sqrt(0.52587^2 + 0.26293^2 + 0.20191^2 + 0.016625^2) = 0.62186 %, times 31.5 / 100: 0.19589 step
    terms = uniform.terms(31)
    assert terms["group"] == pytest.approx(0.52587, abs=1e-5)
    assert terms["replica"] == pytest.approx(0.26293, abs=1e-5)
    assert terms["mirror"] == pytest.approx(0.20191, abs=1e-5)
    assert terms["ladder"] == pytest.approx(0.016625, abs=1e-6)
    assert uniform.sigma_pct(31) == pytest.approx(0.62186, abs=1e-5)
    assert uniform.sigma_steps(31) == pytest.approx(0.19589, abs=1e-5)
    assert uniform.terms(15)["group"] == terms["group"]


def test_terms_follow_their_sources(model):
    nmos = mismatch.kit_coefficients("sg13_hv_nmos")
    assert model.mirror_pct == pytest.approx(mirror.sigma_pct("cascode", mirror.read_table()["tt"]))
    assert model.terms(31)["ladder"] == pytest.approx(ladder.code_sigma_pct(31, coeffs=nmos))
    assert model.terms(15)["ladder"] == pytest.approx(ladder.code_sigma_pct(15, coeffs=nmos))
    assert model.terms(127)["group"] == pytest.approx(model.unit_pct / 8)
    for units in budget.GROUPS:
        assert model.group_pct(units) == pytest.approx(mismatch.ratio_sigma_pct(units, 5, 10, 5.22, nmos))
    assert model.sigma_steps(15) == pytest.approx(model.sigma_pct(15) * 15.5 / 100)


def test_doubled_term_moves_the_total_as_root_sum_square(uniform):
    term = uniform.mirror_pct
    doubled = budget.Budget(mirror_pct=2 * term, ladder_gm_id=30)
    assert doubled.sigma_pct(31) ** 2 == pytest.approx(uniform.sigma_pct(31) ** 2 + 3 * term ** 2)
    assert doubled.sigma_pct(31) < uniform.sigma_pct(31) + term
    zero = budget.Budget(mirror_pct=0, ladder_gm_id=30)
    assert zero.sigma_pct(31) ** 2 == pytest.approx(uniform.sigma_pct(31) ** 2 - term ** 2)


def test_worst_code_in_both_orders():
    assert budget.worst_code({15: 0.12, 31: 0.2}) == 31
    assert budget.worst_code({31: 0.2, 15: 0.12}) == 31
    assert budget.worst_code({31: 0.1, 15: 0.12}) == 15
    assert budget.worst_code({15: 0.12, 31: 0.1}) == 15
    assert budget.worst_code({47: 0.2, 31: 0.2}) == budget.worst_code({31: 0.2, 47: 0.2}) == 31


def test_worst_code_refusals():
    for sigmas in ({}, {128: 0.1}, {31: -0.1}, {31: "0.1"}, {31: math.nan}):
        with pytest.raises(ValueError):
            budget.worst_code(sigmas)


def test_dominant_code_is_31(model):
    assert budget.worst_code({code: model.sigma_steps(code) for code in kaneko.CODES}) == 31


def test_share_within():
    assert budget.share_within(0) == 1
    assert budget.share_within(1) == pytest.approx(0.682689, abs=1e-6)
    assert budget.share_within(0.5) == pytest.approx(0.954500, abs=1e-6)
    # 0.3 % outside one step: 2 Phi(1/sigma) - 1 = 0.997 at 1/sigma = 2.9677
    assert budget.share_within(1 / 2.9677) == pytest.approx(0.997, abs=1e-5)


@pytest.mark.parametrize("sigma", [-1e-9, -0.2, math.nan, math.inf, "0.2", None, True, [0.2]])
def test_share_within_refusals(sigma):
    with pytest.raises(ValueError):
        budget.share_within(sigma)


def test_at_least():
    # 38 or more of 40 at 0.95: 0.95^40 + 40 * 0.95^39 * 0.05 + 780 * 0.95^38 * 0.05^2
    # = 0.128512 + 0.270552 + 0.277672 = 0.676736
    assert budget.at_least(0.95) == pytest.approx(0.676736, abs=1e-6)
    # 0.3 % failing: 0.997^40 + 40 * 0.997^39 * 0.003 + 780 * 0.997^38 * 0.003^2 = 0.999755
    assert budget.at_least(0.997) == pytest.approx(0.999755, abs=1e-6)
    assert budget.at_least(1) == 1
    assert budget.at_least(0) == 0
    # 1 - 0.999755 = 0.000245, and far out where 1 - at_least rounds to zero: 3 of 40 failing at 1e-6,
    # C(40, 3) 1e-18 = 9.88e-15 to first order
    assert budget.fewer(0.997) == pytest.approx(1 - budget.at_least(0.997), rel=1e-9)
    assert budget.fewer(1 - 1e-6) == pytest.approx(9.88e-15, rel=1e-3)
    for share in (-1e-9, 1 + 1e-9, "0.9", None):
        with pytest.raises(ValueError):
            budget.at_least(share)
    with pytest.raises(ValueError):
        budget.at_least(0.9, samples=40, needed=41)


def test_budget_refusals():
    for mirror in (-0.01, "0.2", math.nan):
        with pytest.raises(ValueError):
            budget.Budget(mirror_pct=mirror)
    with pytest.raises(ValueError):
        budget.Budget(leg=(0, 2))
    with pytest.raises(ValueError):
        budget.Budget().monte_carlo(0)
    with pytest.raises(ValueError):
        budget.Budget().group_pct(3)


def test_monte_carlo_with_the_mirror_alone():
    # units and ladder devices made huge leave the mirror's 2 %: every code's error is 32 f e_m, the worst
    # is 31.5 |e_m| steps, sigma 0.63 step, within one step in 2 Phi(1 / 0.63) - 1 = 0.8876 of draws,
    # median 0.6745 * 0.63 = 0.4249 step; 4000 draws give the share to about 0.005.
    model = budget.Budget(mirror_pct=2.0, unit=(5000, 10000), leg=(320000, 2000), ladder_gm_id=30)
    assert model.sigma_steps(31) == pytest.approx(0.63, abs=1e-4)
    result = model.monte_carlo(4000, seed=3)
    assert result.share == pytest.approx(0.8876, abs=0.02)
    assert result.quantile(0.5) == pytest.approx(0.4249, rel=0.05)


def test_monte_carlo_against_the_analytic_share():
    # a 3 % mirror makes the common term dominate: code 31 alone has sigma 31.5 * sqrt(0.62^2 + 3^2 - 0.2^2) %,
    # about 0.96 step, within one step in about 70 % of samples; codes 47 to 127 at V = 15 carry nearly the
    # same error, so the worst-code share is a little below the single code's.
    model = budget.Budget(mirror_pct=3.0)
    analytic = budget.share_within(model.sigma_steps(31))
    assert 0.6 < analytic < 0.8
    result = model.monte_carlo(4000, seed=2)
    assert analytic - 0.06 < result.share <= analytic + 0.02
    assert result.worst.most_common(1)[0][0] in {16 * segment + 15 for segment in range(1, 8)}
    again = model.monte_carlo(4000, seed=2)
    assert again.errors == result.errors


def test_monte_carlo_at_the_first_cut(model):
    result = model.monte_carlo(2000)
    assert result.share == 1
    # each draw's worst error is at least the dominant code's, whose sigma is about 0.2 step
    assert 0.1 < result.quantile(0.5) < 0.4
    assert result.quantile(0.5) >= 0.6745 * model.sigma_steps(31) * 0.9


def test_report_lines(model):
    lines = budget.report(model, draws=200)
    assert all(isinstance(line, str) for line in lines)
    assert any(line.startswith("| root-sum-square |") for line in lines)
    assert any(line.startswith("dominant code 31:") for line in lines)
    assert any(line.startswith("| 7 | ") for line in lines)
