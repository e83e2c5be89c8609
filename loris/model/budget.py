"""Row 5 of the decoder (worst code within one step in 38 of 40 samples): the mismatch budget."""

import math
import operator
import random
from collections import Counter
from dataclasses import dataclass
from numbers import Real

from loris.model import kaneko, ladder, mirror, mismatch

UNIT = (5, 10)
UNIT_GM_ID = 5.22
GROUPS = (1, 2, 4, 8, 16, 32, 64)
TERMS = ("group", "replica", "mirror", "ladder")
SAMPLES = 40
NEEDED = 38
DRAWS = 20000
SEED = 1
AIM_FAILING = 0.003


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def steps(code):
    """Output at `code` in steps of its own segment: y / D(L) = 16 eta + V + 1/2."""
    return kaneko.y(code) / kaneko.step(code)


def mirror_sigma_pct(pmos=None):
    """Hand figure for the 4:1 cascode mirror's ratio at tt (loris.model.mirror)."""
    return mirror.sigma_pct("cascode", mirror.read_table()["tt"], pmos)


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def share_within(sigma_steps):
    """Share of samples whose error, normal with this sigma in steps, is within one step: 2 Phi(1/sigma) - 1."""
    sigma = _number(sigma_steps, "sigma in steps")
    if sigma < 0:
        raise ValueError(f"a sigma cannot be negative ({sigma})")
    if sigma == 0:
        return 1.0
    return math.erf(1 / (sigma * math.sqrt(2)))


def _binomial(share, samples, needed):
    share = _number(share, "share")
    if not 0 <= share <= 1:
        raise ValueError(f"a share lies in 0 to 1, not {share}")
    for value in (samples, needed):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"sample counts are integers, not {value!r}")
    if not 0 <= needed <= samples:
        raise ValueError(f"need 0 to {samples} samples, not {needed}")
    return [math.comb(samples, k) * share ** k * (1 - share) ** (samples - k) for k in range(samples + 1)]


def at_least(share, samples=SAMPLES, needed=NEEDED):
    """Probability that `needed` or more of `samples` independent samples hold, each with probability `share`."""
    return math.fsum(_binomial(share, samples, needed)[needed:])


def fewer(share, samples=SAMPLES, needed=NEEDED):
    """Probability that fewer than `needed` hold: 1 - at_least, summed on its own to keep small values."""
    return math.fsum(_binomial(share, samples, needed)[:needed])


def worst_code(sigmas):
    """The code of greatest sigma in a {code: sigma} mapping; of equal ones, the lowest code."""
    if not sigmas:
        raise ValueError("no codes to choose from")
    for code, sigma in sigmas.items():
        kaneko.segment(code)
        if _number(sigma, f"sigma of code {code}") < 0:
            raise ValueError(f"sigma of code {code} is negative")
    return min(sigmas, key=lambda code: (-sigmas[code], code))


@dataclass(frozen=True)
class Draws:
    errors: tuple       # each draw's worst-code error, steps
    worst: Counter      # how often each code was the worst

    @property
    def within(self):
        return sum(error <= 1 for error in self.errors)

    @property
    def share(self):
        return self.within / len(self.errors)

    def quantile(self, share):
        ordered = sorted(self.errors)
        return ordered[min(len(ordered) - 1, math.ceil(share * len(ordered)) - 1)]


class Budget:
    """Relative error of a code: eps(group : replica) - eps(mirror) + eps(ladder fraction at W(L))."""

    def __init__(self, mirror_pct=None, unit=UNIT, unit_gm_id=UNIT_GM_ID, leg=ladder.LEG, series=None,
                 termination=None, ladder_gm_id=None, nmos=None, pmos=None):
        self.nmos = nmos or mismatch.kit_coefficients("sg13_hv_nmos")
        self.unit_pct = mismatch.unit_sigma_pct(*unit, unit_gm_id, self.nmos)
        if mirror_pct is None:
            mirror_pct = mirror_sigma_pct(pmos)
        self.mirror_pct = _number(mirror_pct, "mirror sigma")
        if self.mirror_pct < 0:
            raise ValueError(f"the mirror's sigma cannot be negative ({mirror_pct})")
        self.sizes = (6, leg, series, termination)
        self.ladder_gm_id = ladder_gm_id
        self.sensitivity = ladder.sensitivities(*self.sizes)
        self.nominal = ladder.nominal_fractions(*self.sizes)
        self.device_sigma = {units: ladder.device_sigma_pct(units, ladder_gm_id, self.nmos, *self.sizes)
                             for units in GROUPS}

    def ladder_pct(self, code):
        """sigma of the code's ladder fraction, in % of that fraction."""
        return ladder.sum_sigma_pct(ladder.code_legs(code), self.sensitivity,
                                    self.device_sigma[ladder.group_units(code)], self.nominal)

    def terms(self, code):
        """Each term's sigma at `code`, in % of the code's output."""
        units = ladder.group_units(code)
        return {"group": self.unit_pct / math.sqrt(units), "replica": self.unit_pct / math.sqrt(mismatch.REPLICA_UNITS),
                "mirror": self.mirror_pct, "ladder": self.ladder_pct(code)}

    def sigma_pct(self, code):
        return rss(self.terms(code).values())

    def sigma_steps(self, code):
        return self.sigma_pct(code) * float(steps(code)) / 100

    def group_pct(self, units):
        """sigma of a group's current against the replica, in %."""
        if units not in GROUPS:
            raise ValueError(f"the master groups have {GROUPS} units, not {units!r}")
        return self.unit_pct * math.sqrt(1 / units + 1 / mismatch.REPLICA_UNITS)

    def _coefficients(self):
        """32 d(leg fraction)/d(normal): per group over each device's VT normal, and once over its other normal."""
        parts = {units: ladder.device_parts(units, self.ladder_gm_id, self.nmos, *self.sizes) for units in GROUPS}
        names = list(parts[1])
        weights = {leg: [32 * float(self.sensitivity[leg][name]) for name in names] for leg in ladder.LEGS}
        threshold = {units: [[w * parts[units][name][0] for w, name in zip(weights[leg], names)]
                             for leg in ladder.LEGS] for units in GROUPS}
        rest = [[w * parts[1][name][1] for w, name in zip(weights[leg], names)] for leg in ladder.LEGS]
        return threshold, rest, len(names)

    def monte_carlo(self, draws=DRAWS, seed=SEED):
        """Draws of the linear model over all 128 codes, each draw's worst code and its error in steps."""
        if isinstance(draws, bool) or not isinstance(draws, int) or draws < 1:
            raise ValueError(f"draws must be a positive integer, not {draws!r}")
        threshold, rest, count = self._coefficients()
        gauss = random.Random(seed).gauss
        unit = self.unit_pct / 100
        replica = unit / math.sqrt(mismatch.REPLICA_UNITS)
        mirror = self.mirror_pct / 100
        spread = {units: unit / math.sqrt(units) for units in GROUPS}
        bits = [ladder.LEGS.index(name) for name in reversed(ladder.BITS)]
        top, half = ladder.LEGS.index("leg_16"), ladder.LEGS.index("leg_half")
        plan = [(segment, ladder.GROUP_UNITS[segment], [16 * (segment > 0) + 0.5 + step for step in range(16)])
                for segment in range(8)]
        worst_errors = []
        worst_codes = Counter()
        for _ in range(draws):
            common = gauss(0, replica) + gauss(0, mirror)
            group = {units: gauss(0, spread[units]) - common for units in GROUPS}
            normals = [gauss(0, 1) for _ in range(count)]
            others = [gauss(0, 1) for _ in range(count)]
            fixed = [sum(map(operator.mul, row, others)) for row in rest]
            shifts = {units: [a + sum(map(operator.mul, row, normals)) for a, row in zip(fixed, threshold[units])]
                      for units in GROUPS}
            worst, where = -1.0, 0
            for segment, units, bases in plan:
                shift = shifts[units]
                partial = [shift[half] + (shift[top] if segment else 0.0)]
                for index in bits:
                    partial += [value + shift[index] for value in partial]
                factor = group[units]
                errors = [base * factor + value for base, value in zip(bases, partial)]
                high, low = max(errors), min(errors)
                if high > worst or -low > worst:
                    largest = high if high >= -low else low
                    worst, where = abs(largest), 16 * segment + errors.index(largest)
            worst_errors.append(worst)
            worst_codes[where] += 1
        return Draws(tuple(worst_errors), worst_codes)


def report(budget=None, draws=DRAWS, seed=SEED):
    budget = budget or Budget()
    lines = ["Row 5 mismatch budget at tt (hand model, sigma)",
             "| term | code 15 % | code 15 steps | code 31 % | code 31 steps |", "|---|---|---|---|---|"]
    labels = {"group": "group-1 unit", "replica": "four-unit replica", "mirror": "mirror ratio 4:1",
              "ladder": "ladder at W = 1"}
    figures = {code: budget.terms(code) for code in (15, 31)}
    for term in TERMS:
        cells = [f"{figures[code][term]:.4f} | {figures[code][term] * float(steps(code)) / 100:.4f}" for code in (15, 31)]
        lines.append(f"| {labels[term]} | " + " | ".join(cells) + " |")
    cells = [f"{budget.sigma_pct(code):.4f} | {budget.sigma_steps(code):.4f}" for code in (15, 31)]
    lines += ["| root-sum-square | " + " | ".join(cells) + " |", ""]
    lines += ["| master group | sigma against the replica % |", "|---|---|"]
    lines += [f"| {units} | {budget.group_pct(units):.4f} |" for units in GROUPS]
    lines += ["", "sigma of each code's output in steps (rows L, columns V)",
              "| L | " + " | ".join(str(step) for step in range(16)) + " |", "|---" * 17 + "|"]
    sigmas = {code: budget.sigma_steps(code) for code in kaneko.CODES}
    for segment in range(8):
        lines.append(f"| {segment} | " + " | ".join(f"{sigmas[16 * segment + step]:.3f}" for step in range(16)) + " |")
    dominant = worst_code(sigmas)
    analytic = share_within(sigmas[dominant])
    result = budget.monte_carlo(draws, seed)
    common = ", ".join(f"{code} ({count})" for code, count in result.worst.most_common(4))
    lines += ["",
              f"dominant code {dominant}: sigma {sigmas[dominant]:.4f} steps, outside one step in "
              f"{1 - analytic:.3g} of samples, P(fewer than {NEEDED} of {SAMPLES} hold) = {fewer(analytic):.3g}",
              f"Monte Carlo of the linear model over 128 codes: {len(result.errors)} draws (seed {seed}), "
              f"{len(result.errors) - result.within} outside one step, share within {result.share:.5f}, "
              f"P({NEEDED} or more of {SAMPLES}) = {at_least(result.share):.6f}",
              f"worst-code error exceeded by {100 * AIM_FAILING:g} % of the draws: "
              f"{result.quantile(1 - AIM_FAILING):.3f} steps; largest drawn: {max(result.errors):.3f} steps",
              f"codes most often the worst (draws): {common}",
              f"aim: at most {100 * AIM_FAILING:g} % of samples failing, "
              f"{'met' if 1 - min(analytic, result.share) <= AIM_FAILING else 'not met'}"]
    return lines
