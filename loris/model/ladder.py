"""The decoder's M-2M ladder as a linear conductance network, and its mismatch."""

import math
from dataclasses import dataclass
from fractions import Fraction
from numbers import Real

from loris.model import kaneko, mismatch

LEGS = ("leg_16", "leg_8", "leg_4", "leg_2", "leg_1", "leg_half")
TERMINATION = "termination"
SERIES = ("series_1", "series_2", "series_3", "series_4", "series_5")
DEVICES = LEGS + (TERMINATION,) + SERIES
BITS = ("leg_8", "leg_4", "leg_2", "leg_1")
GROUP_UNITS = (1, 1, 2, 4, 8, 16, 32, 64)

LEG = (320, 2)

# gm/Id in 1/V of every device, in DEVICES order, at tt 27 C with W(L) master units into the
# ladder, VGL = 1.72 V and every drain held at 1.24 V; printed by tools/sizing/ladder_mc.py
GM_ID_TT = {
    1: (29.87, 30.57, 30.95, 31.14, 31.24, 31.29, 31.29, 29.10, 30.16, 30.73, 31.03, 31.18),
    2: (28.64, 29.88, 30.58, 30.95, 31.14, 31.24, 31.24, 27.32, 29.12, 30.17, 30.73, 31.03),
    4: (26.66, 28.67, 29.90, 30.59, 30.95, 31.14, 31.14, 24.62, 27.36, 29.14, 30.18, 30.74),
    8: (23.83, 26.70, 28.69, 29.91, 30.60, 30.96, 30.96, 21.09, 24.68, 27.40, 29.17, 30.19),
    16: (20.38, 23.89, 26.74, 28.72, 29.93, 30.61, 30.61, 17.16, 21.15, 24.73, 27.44, 29.19),
    32: (16.73, 20.44, 23.94, 26.78, 28.75, 29.95, 29.95, 13.41, 17.22, 21.21, 24.79, 27.48),
    64: (13.30, 16.77, 20.48, 23.98, 26.81, 28.78, 28.78, 10.20, 13.45, 17.27, 21.26, 24.83),
}


@dataclass(frozen=True)
class Device:
    name: str
    node: int
    other: int | None   # None: a leg's drain, held outside the ladder
    w: float
    l: float


def _size(size, what):
    try:
        w, l = size
    except (TypeError, ValueError):
        raise ValueError(f"{what} size must be a pair (W, L) in um, not {size!r}") from None
    for value in (w, l):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{what} size {size!r}: W and L must be positive numbers of um")
    return w, l


def network(nodes=6, leg=LEG, series=None, termination=None):
    """Devices of a ladder with `nodes` nodes; series devices default to twice the leg's W at its L."""
    if isinstance(nodes, bool) or not isinstance(nodes, int) or not 1 <= nodes <= len(LEGS):
        raise ValueError(f"a ladder has 1 to {len(LEGS)} nodes, not {nodes!r}")
    leg = _size(leg, "leg")
    series = _size(series, "series") if series is not None else (2 * leg[0], leg[1])
    termination = _size(termination, "termination") if termination is not None else leg
    devices = [Device(LEGS[k], k, None, *leg) for k in range(nodes)]
    devices.append(Device(TERMINATION, nodes - 1, None, *termination))
    devices += [Device(SERIES[k], k, k + 1, *series) for k in range(nodes - 1)]
    return devices


def _conductance(device):
    return Fraction(device.w) / Fraction(device.l)


def _inverse(matrix):
    size = len(matrix)
    rows = [list(row) + [Fraction(int(i == j)) for j in range(size)] for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = next(r for r in range(column, size) if rows[r][column] != 0)
        rows[column], rows[pivot] = rows[pivot], rows[column]
        scale = rows[column][column]
        rows[column] = [value / scale for value in rows[column]]
        for r in range(size):
            if r != column and rows[r][column] != 0:
                factor = rows[r][column]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    return [row[size:] for row in rows]


def _solve(devices):
    nodes = 1 + max(device.node for device in devices)
    matrix = [[Fraction(0)] * nodes for _ in range(nodes)]
    for device in devices:
        g = _conductance(device)
        matrix[device.node][device.node] += g
        if device.other is not None:
            matrix[device.other][device.other] += g
            matrix[device.node][device.other] -= g
            matrix[device.other][device.node] -= g
    inverse = _inverse(matrix)
    potential = [row[0] for row in inverse]
    return inverse, potential


def nominal_fractions(nodes=6, leg=LEG, series=None, termination=None):
    """Each leg's and the termination's share of the ladder's input current, exact."""
    devices = network(nodes, leg, series, termination)
    _, potential = _solve(devices)
    return {d.name: _conductance(d) * potential[d.node] for d in devices if d.other is None}


def sensitivities(nodes=6, leg=LEG, series=None, termination=None):
    """d(fraction of each leg) / d(relative conductance error of each device), exact, first order."""
    # with a common gate and bulk the ladder is linear in the channel's pseudo-voltage at any inversion
    # level, so a device's mismatch acts as a relative error of its conductance W/L.
    devices = network(nodes, leg, series, termination)
    inverse, potential = _solve(devices)
    outputs = [d for d in devices if d.other is None]
    table = {d.name: {} for d in outputs}
    for device in devices:
        drop = potential[device.node] - (potential[device.other] if device.other is not None else 0)
        injected = _conductance(device) * drop
        for output in outputs:
            shift = -injected * inverse[output.node][device.node]
            if device.other is not None:
                shift += injected * inverse[output.node][device.other]
            change = _conductance(output) * shift
            if output.name == device.name:
                change += _conductance(output) * potential[output.node]
            table[output.name][device.name] = change
    return table


def _gm_id(gm_id, group, devices):
    names = [d.name for d in devices]
    if gm_id is None:
        if group not in GM_ID_TT:
            raise ValueError(f"no tt gm/Id table for a group of {group!r} units")
        if devices != network():
            raise ValueError("the tt gm/Id table holds for the probe's ladder only: give gm_id for other sizes")
        gm_id = dict(zip(DEVICES, GM_ID_TT[group]))
    elif isinstance(gm_id, Real) and not isinstance(gm_id, bool):
        gm_id = {name: gm_id for name in names}
    missing = [name for name in names if name not in gm_id]
    if missing:
        raise ValueError(f"no gm/Id for {', '.join(missing)}")
    return gm_id


def device_parts(group=1, gm_id=None, coeffs=None, nodes=6, leg=LEG, series=None, termination=None):
    """Each device's relative conductance sigma, split into its VT part and the rest (fractions, not %)."""
    coeffs = coeffs or mismatch.kit_coefficients("sg13_hv_nmos")
    devices = network(nodes, leg, series, termination)
    gm_id = _gm_id(gm_id, group, devices)
    parts = {}
    for d in devices:
        if not gm_id[d.name] > 0:
            raise ValueError(f"gm/Id of {d.name} must be positive, not {gm_id[d.name]!r}")
        area = math.sqrt(d.w * d.l)
        threshold = gm_id[d.name] * coeffs.a_vt / area
        rest = math.sqrt((coeffs.a_beta / area) ** 2 + (coeffs.sigma_w / d.w) ** 2 + (coeffs.sigma_l / d.l) ** 2)
        parts[d.name] = (threshold, rest)
    return parts


def device_sigma_pct(group=1, gm_id=None, coeffs=None, nodes=6, leg=LEG, series=None, termination=None):
    """Relative conductance sigma of each device, in %, from the kit's Pelgrom coefficients."""
    coeffs = coeffs or mismatch.kit_coefficients("sg13_hv_nmos")
    devices = network(nodes, leg, series, termination)
    gm_id = _gm_id(gm_id, group, devices)
    return {d.name: mismatch.unit_sigma_pct(d.w, d.l, gm_id[d.name], coeffs) for d in devices}


def _spread(weights, sigmas):
    return math.sqrt(sum((float(weights[name]) * sigmas[name]) ** 2 for name in sigmas))


def leg_sigma_pct(group=1, gm_id=None, coeffs=None, nodes=6, leg=LEG, series=None, termination=None):
    """sigma of each leg's fraction (and the termination's), in % of the ladder's input current."""
    sizes = (nodes, leg, series, termination)
    sigmas = device_sigma_pct(group, gm_id, coeffs, *sizes)
    return {name: _spread(row, sigmas) for name, row in sensitivities(*sizes).items()}


def group_units(code):
    """Master units feeding the ladder at `code`: W(L)."""
    return GROUP_UNITS[kaneko.segment(code)]


def code_legs(code):
    legs = ["leg_16"] if kaneko.segment(code) >= 1 else []
    legs += [name for bit, name in zip((8, 4, 2, 1), BITS) if code % kaneko.N & bit]
    return tuple(legs + ["leg_half"])


def code_fraction(code):
    """The ladder's ideal share of its input at `code`: (16 eta + V + 1/2) / 32."""
    return kaneko.y(code) / kaneko.step(code) / 32


def code_sigma_pct(code, gm_id=None, coeffs=None, leg=LEG, series=None, termination=None):
    """sigma of the code's ladder fraction (sum of its legs), in % of that fraction."""
    sizes = (6, leg, series, termination)
    sigmas = device_sigma_pct(group_units(code), gm_id, coeffs, *sizes)
    return sum_sigma_pct(code_legs(code), sensitivities(*sizes), sigmas, nominal_fractions(*sizes))


def sum_sigma_pct(legs, table, sigmas, nominal):
    """sigma of the sum of `legs`, in % of that sum, from sensitivities, device sigmas (%) and nominal fractions."""
    weights = {name: sum(table[output][name] for output in legs) for name in sigmas}
    return _spread(weights, sigmas) / float(sum(nominal[output] for output in legs))


def report(coeffs=None):
    coeffs = coeffs or mismatch.kit_coefficients("sg13_hv_nmos")
    nominal = nominal_fractions()
    devices = device_sigma_pct(1, coeffs=coeffs)
    legs = leg_sigma_pct(1, coeffs=coeffs)
    lines = [f"M-2M ladder, legs {LEG[0]}/{LEG[1]} um, series {2 * LEG[0]}/{LEG[1]} um, tt gm/Id at W = 1",
             "| device | gm/Id 1/V | sigma(g)/g % | fraction | sigma % of input |", "|---|---|---|---|---|"]
    for name, gm_id in zip(DEVICES, GM_ID_TT[1]):
        share = f"{nominal[name]} | {legs[name]:.4f}" if name in nominal else "- | -"
        lines.append(f"| {name} | {gm_id:.2f} | {devices[name]:.4f} | {share} |")
    lines += ["", "| code | ladder fraction | master units | sigma % of the fraction |", "|---|---|---|---|"]
    for code in (0, 15, 16, 31, 127):
        fraction = float(code_fraction(code) * 32)
        lines.append(f"| {code} | {fraction:g}/32 | {group_units(code)} | {code_sigma_pct(code, coeffs=coeffs):.4f} |")
    return lines
