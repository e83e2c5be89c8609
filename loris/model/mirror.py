"""Transfer error of the 4:1 PMOS mirrors (simple, cascode, Wilson) by hand, from the units' operating points."""

import bisect
import math
import os
from dataclasses import dataclass

from . import drift, files, mismatch, supply

KINDS = ("simple", "cascode", "wilson")
RATIO = 4
VREF = drift.V_REF
TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "data", "mirror_units.csv")

COLUMNS = ["corner", "role", "w_um", "l_um", "id_a", "vsg_v", "vth_v", "vdss_v", "gm_id", "gds_id"]


class TableError(ValueError):
    """The operating-point table is missing, or does not read as its generator writes it."""


@dataclass(frozen=True)
class Unit:
    w: float
    l: float
    current: float
    vsg: float
    vth: float
    vdss: float
    gm_id: float
    grid: tuple
    gds_id: tuple

    def lam(self, vsd):
        """gds/Id in 1/V at `vsd`, linear between the table's points."""
        if not self.grid[0] <= vsd <= self.grid[-1]:
            raise ValueError(f"VSD = {vsd:.3f} V is outside the table ({self.grid[0]} to {self.grid[-1]} V)")
        k = min(max(bisect.bisect_left(self.grid, vsd), 1), len(self.grid) - 1)
        x0, x1 = self.grid[k - 1], self.grid[k]
        y0, y1 = self.gds_id[k - 1], self.gds_id[k]
        return y0 + (y1 - y0) * (vsd - x0) / (x1 - x0)

    def clm(self, a, b):
        """Relative current change from VSD = a to b at fixed VSG: the integral of gds/Id."""
        lo, hi = sorted((a, b))
        points = [lo] + [g for g in self.grid if lo < g < hi] + [hi]
        area = sum((points[k + 1] - points[k]) * (self.lam(points[k]) + self.lam(points[k + 1])) / 2
                   for k in range(len(points) - 1))
        return area if b >= a else -area


def _number(text, what):
    return files.number(text, what, TableError)


def read_table(path=TABLE):
    """{corner: {"bottom": Unit, "top": Unit}} from the generated table."""
    lines = files.read_text(path, TableError).splitlines()
    notes = [line for line in lines if line.startswith("#")]
    grid_note = next((n for n in notes if "VSD =" in n), None)
    if grid_note is None:
        raise TableError(f"{path}: no '# gds_id ... at VSD = ...' line")
    grid = tuple(_number(v, "VSD grid") for v in grid_note.split("VSD =")[1].split("V")[0].strip().split(";"))
    if list(grid) != sorted(set(grid)) or len(grid) < 2:
        raise TableError(f"{path}: the VSD grid does not rise")
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows or rows[0].split(",") != COLUMNS:
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
    units = {}
    for line in rows[1:]:
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}: row {line!r} has {len(cells)} fields, not {len(COLUMNS)}")
        corner, role = cells[0], cells[1]
        if role not in ("bottom", "top"):
            raise TableError(f"{path}: unknown role {role!r}")
        values = [_number(c, f"{corner} {role}") for c in cells[2:9]]
        ratios = tuple(_number(c, f"{corner} {role} gds_id") for c in cells[9].split(";"))
        if len(ratios) != len(grid):
            raise TableError(f"{path}: {corner} {role} has {len(ratios)} gds/Id values for {len(grid)} VSD points")
        if min(values) <= 0 or min(ratios) <= 0:
            raise TableError(f"{path}: {corner} {role} has a value that is not positive")
        if role in units.get(corner, {}):
            raise TableError(f"{path}: {corner} {role} is listed twice")
        units.setdefault(corner, {})[role] = Unit(*values, grid, ratios)
    for corner, pair in units.items():
        if set(pair) != {"bottom", "top"}:
            raise TableError(f"{path}: {corner} lacks a bottom or a top unit")
    if not units:
        raise TableError(f"{path}: no rows")
    return units


@dataclass(frozen=True)
class Figures:
    kind: str
    error_pct: float
    vin: float
    rout: float
    compliance: float


def figures(kind, units, vdd, vout=VREF):
    """Systematic error, input node voltage, output resistance and output compliance at one point.

    The input side carries RATIO units at the output side's current density, so any difference
    between the two sides comes from their drain voltages alone.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown mirror {kind!r}: the model knows {', '.join(KINDS)}")
    bottom, top = units["bottom"], units["top"]
    current = bottom.current
    if kind == "simple":
        vsd_out = vdd - vout
        error = bottom.clm(bottom.vsg, vsd_out)
        rout = 1 / (bottom.lam(vsd_out) * current)
        return Figures(kind, 100 * error, vdd - bottom.vsg, rout, vdd - bottom.vdss)
    # the output top device sees VSD = VDD - VSG(bottom) - VOUT against the diode's VSG(top);
    # its VSG shifts by that CLM over gm/Id, which moves the bottom pair's drains apart
    vsd_out = vdd - bottom.vsg - vout
    shift = top.clm(top.vsg, vsd_out) / top.gm_id
    error = bottom.lam(bottom.vsg) * shift
    rout = top.gm_id / (top.lam(vsd_out) * bottom.lam(bottom.vsg) * current)
    if kind == "cascode":
        compliance = vdd - bottom.vdss - top.vdss
    else:
        compliance = vdd - bottom.vsg - top.vdss
    return Figures(kind, 100 * error, vdd - bottom.vsg - top.vsg, rout, compliance)


def supply_change_pct(kind, units, low=3.0, high=3.6, vout=VREF):
    return figures(kind, units, high, vout).error_pct - figures(kind, units, low, vout).error_pct


def sigma_pct(kind, units, pmos=None):
    """Random ratio error of the mirror, in %: the bottom pair, and for the cascode and the Wilson
    the top pair's VSG mismatch, which moves the bottom drains apart and acts through the bottom's gds/Id."""
    if kind not in KINDS:
        raise ValueError(f"unknown mirror {kind!r}")
    pmos = pmos or mismatch.kit_coefficients("sg13_hv_pmos")
    bottom, top = units["bottom"], units["top"]
    pair = mismatch.ratio_sigma_pct(1, bottom.w, bottom.l, bottom.gm_id, pmos, replica=RATIO)
    if kind == "simple":
        return pair
    vsg_sigma = math.hypot(pmos.a_vt, pmos.a_beta / top.gm_id) / math.sqrt(top.w * top.l)
    top_term = 100 * bottom.lam(bottom.vsg) * vsg_sigma * math.sqrt(1 + 1 / RATIO)
    return math.hypot(pair, top_term)


def report(path=TABLE, limits=supply.LIMITS):
    """The mirror study by hand at the locked corners, output at V_REF."""
    units = read_table(path)
    corners, _ = supply.load_limits(limits)
    lines = ["| corner | mirror | error % | VDD 3.0 to 3.6 V % | sigma % | R_out GOhm | V(IN) V | compliance V |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        if corner.name not in units:
            raise TableError(f"{path}: no rows for corner {corner.name}")
        for kind in KINDS:
            f = figures(kind, units[corner.name], corner.vdd)
            lines.append(f"| {corner.name} | {kind} | {f.error_pct:+.5f} | {supply_change_pct(kind, units[corner.name]):+.5f} "
                         f"| {sigma_pct(kind, units[corner.name]):.3f} | {f.rout / 1e9:.3g} | {f.vin:.3f} "
                         f"| {f.compliance:.2f} |")
    return lines

