"""Static error of the decoder from the static bench's wrdata output."""

import re
from dataclasses import dataclass
from fractions import Fraction

from . import kaneko

COLUMNS = ("code", "ioutp", "ioutn", "iref")
CODES = 256
IREF_SPREAD = Fraction(1, 1_000_000)

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_NOT_FINITE = re.compile(r"[-+]?(?:nan|inf)", re.IGNORECASE)


class MeasureError(ValueError):
    """The static bench output cannot be read, or does not hold every code once."""


@dataclass(frozen=True)
class Readings:
    current: tuple   # A per code 0..255, at the pin its sign selects
    iref: Fraction   # A, mean over the rows


@dataclass(frozen=True)
class Static:
    err_steps: float
    err_code: int
    min_increment_steps: float
    increment_code: int
    worst_within_1step: int

    def lines(self):
        return [f"err_steps = {self.err_steps!r}",
                f"min_increment_steps = {self.min_increment_steps!r}",
                f"worst_within_1step = {self.worst_within_1step}"]


def pin(code):
    return "ioutp" if code >= 128 else "ioutn"


def _number(token, where):
    if _NOT_FINITE.match(token):
        raise MeasureError(f"{where}: {token} is not a finite number")
    if not _NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: {token!r} is not a number")
    return Fraction(token)


def read(path):
    """Pin currents and I_REF from the static bench's output, exactly.

    The file is written by ngspice's wrdata with wr_singlescale and wr_vecnames set, so its
    first line names the vectors and each further line holds one code. The columns code
    (128 B1 + magnitude), ioutp and ioutn (A sunk by the block at each pin) and iref (A at
    RREF_LO) are found by name. Other columns, such as the sweep, must hold numbers and are
    otherwise ignored. A repeat of the header line, as appendwrite writes it, is skipped.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0][1]
    for name in COLUMNS:
        if names.count(name) != 1:
            raise MeasureError(f"{path}: header has {names.count(name)} columns named {name!r}, expected 1")
    columns = [names.index(name) for name in COLUMNS]

    rows = []
    for number, tokens in lines[1:]:
        if tokens == names:
            continue
        where = f"{path}:{number}"
        if len(tokens) != len(names):
            raise MeasureError(f"{where}: {len(tokens)} values under {len(names)} names")
        values = [_number(token, where) for token in tokens]
        rows.append((where, *(values[column] for column in columns)))
    if len(rows) != CODES:
        raise MeasureError(f"{path}: {len(rows)} rows, expected {CODES}")

    current = [None] * CODES
    for where, value, ioutp, ioutn, iref in rows:
        if value.denominator != 1 or not 0 <= value < CODES:
            raise MeasureError(f"{where}: code {float(value):g} is not an integer in 0..255")
        code = int(value)
        if current[code] is not None:
            raise MeasureError(f"{where}: code {code} repeated")
        if iref <= 0:
            raise MeasureError(f"{where}: iref {float(iref)} A is not positive")
        current[code] = ioutp if code >= 128 else ioutn
    irefs = [row[4] for row in rows]
    if max(irefs) - min(irefs) > IREF_SPREAD * min(irefs):
        spread = float((max(irefs) - min(irefs)) / min(irefs))
        raise MeasureError(f"{path}: iref varies by {spread * 1e6:.3g} ppm between rows, more than 1 ppm")
    return Readings(tuple(current), sum(irefs) / len(irefs))


def errors(readings):
    """Signed error of every code 0..255 against y I_REF/32, in steps of its segment."""
    unit = readings.iref / 32
    return [(current / unit - kaneko.y(code % 128)) / kaneko.step(code % 128)
            for code, current in enumerate(readings.current)]


def increments(readings):
    """I(code + 1) - I(code) in steps of the segment of code, by code, for both signs."""
    unit = readings.iref / 32
    current = readings.current
    return {code: (current[code + 1] - current[code]) / unit / kaneko.step(code % 128)
            for code in range(CODES - 1) if code % 128 != 127}


def static(path):
    readings = read(path)
    error = errors(readings)
    steps = increments(readings)

    # worst first, then the lowest code
    err_code = min(range(CODES), key=lambda code: (-abs(error[code]), code))
    increment_code = min(steps, key=lambda code: (steps[code], code))
    worst = abs(error[err_code])
    return Static(float(worst), err_code, float(steps[increment_code]), increment_code, int(worst <= 1))
