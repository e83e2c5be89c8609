"""Current out of VSS at full scale against the supply-current row, per locked corner."""

import math
import os
import tomllib
from dataclasses import dataclass

from loris.model import drift
from loris.model.mismatch import REPLICA_UNITS

LIMITS = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir,
                                       "signoff", "decoder.limits.toml"))
ROW = "supply_current"
FIGURE = "static.isupply_fs_ua"
GROUP_UNITS = 127
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class LimitsError(ValueError):
    """The limits file is missing or does not say what this model reads from it."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Budget:
    """Full-scale draw of one corner, in uA."""
    corner: Corner
    i_ref: float
    groups: float
    replica: float
    reference: float
    limit: float

    @property
    def fixed(self):
        return self.groups + self.replica + self.reference

    @property
    def left(self):
        return self.limit - self.fixed

    @property
    def passes(self):
        return self.left >= 0


def _real(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def load_limits(path=LIMITS):
    """The locked corners and row 6's limit (uA) from the limits file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise LimitsError(f"cannot read {path}: {error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitsError(f"{path} is not TOML: {error}") from None

    corners = []
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise LimitsError(f"{path}: no [[corner]] tables")
    for k, table in enumerate(tables):
        where = f"{path}: corner {k + 1}"
        if not isinstance(table, dict) or not isinstance(table.get("name"), str) or not table["name"]:
            raise LimitsError(f"{where} has no name")
        if table.get("process") not in PROCESSES:
            raise LimitsError(f"{where}: process {table.get('process')!r} is not one of {PROCESSES}")
        if table.get("res") not in drift.RES_CORNERS:
            raise LimitsError(f"{where}: res {table.get('res')!r} is not one of {drift.RES_CORNERS}")
        corners.append(Corner(table["name"], table["process"], table["res"], _real(table, "vdd", where),
                              _real(table, "temp", where)))
    if len({c.name for c in corners}) != len(corners):
        raise LimitsError(f"{path}: two corners share a name")

    rows = [s for s in data.get("spec", []) if isinstance(s, dict) and s.get("name") == ROW]
    if len(rows) != 1:
        raise LimitsError(f"{path}: expected one [[spec]] named {ROW}, found {len(rows)}")
    row = rows[0]
    if row.get("figure") != FIGURE or row.get("unit") != "uA" or "min" in row:
        raise LimitsError(f"{path}: {ROW} is not a maximum of {FIGURE} in uA")
    limit = _real(row, "max", f"{path}: {ROW}")
    if limit <= 0:
        raise LimitsError(f"{path}: {ROW} max = {limit} is not positive")
    return tuple(corners), limit


def budget(corner, limit, geometry, kit):
    i_ref = drift.i_ref(geometry, corner.temp, corner.res, kit) * 1e6
    return Budget(corner, i_ref, GROUP_UNITS * i_ref, REPLICA_UNITS * i_ref, i_ref, limit)


def budgets(path=LIMITS, kit=None, geometry=None):
    corners, limit = load_limits(path)
    kit = kit or drift.load_kit()
    geometry = geometry or drift.chosen_geometry(kit)
    return [budget(c, limit, geometry, kit) for c in corners]


def least_left(rows):
    """The budget that leaves least under the limit; the first such on a tie."""
    if not rows:
        raise ValueError("no budgets")
    return min(rows, key=lambda b: b.left)


def report(path=LIMITS, kit=None, geometry=None):
    rows = budgets(path, kit, geometry)
    lines = ["| corner | I_REF uA | groups (127) uA | replica (4) uA | R_R uA | fixed uA | left of "
             f"{rows[0].limit:g} uA |", "|---|---|---|---|---|---|---|"]
    for b in rows:
        lines.append(f"| {b.corner.name} | {b.i_ref:.4f} | {b.groups:.1f} | {b.replica:.2f} | {b.reference:.2f}"
                     f" | {b.fixed:.1f} | {b.left:.1f} |")
    worst = least_left(rows)
    verdict = "within" if worst.passes else "over"
    lines.append(f"least left: {worst.left:.1f} uA for op-amp, bias, drivers and logic at {worst.corner.name}"
                 f" (fixed draw {worst.fixed:.1f} uA, {verdict} the limit)")
    return lines
