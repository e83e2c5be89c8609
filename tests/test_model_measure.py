"""loris.model.measure: static figures from wrdata files written in tmp_path, checked by hand."""

import os
import random
import re
import shutil
import subprocess
import tomllib
from decimal import Decimal, localcontext
from fractions import Fraction
from pathlib import Path

import pytest

from loris.model import kaneko, measure
from loris.model.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
IREF = Fraction("3.2e-6")   # I_REF/32 = I_u = 100 nA
NAMES = ("v-sweep", "code", "ioutp", "ioutn", "iref")


def spec_limit(row, bound):
    with open(ROOT / "signoff" / "decoder.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(spec[bound] for spec in rows if spec["name"] == row)


def ideal(iref=IREF):
    return {code: kaneko.y(code % 128) * iref / 32 for code in range(256)}


def shifted(moves, iref=IREF):
    """Ideal currents with each code in `moves` moved by the given steps of its segment."""
    currents = ideal(iref)
    for code, steps in moves.items():
        currents[code] += Fraction(steps) * kaneko.step(code % 128) * iref / 32
    return currents


def token(value):
    with localcontext() as context:
        context.prec = 60
        text = f"{Decimal(value.numerator) / Decimal(value.denominator):e}"
    assert Fraction(text) == value
    return text


def write(path, currents, iref=IREF, order=range(256), names=NAMES, swapped=False):
    lines = ["  ".join(names)]
    for sweep, code in enumerate(order):
        selected = (code >= 128) != swapped
        values = {"v-sweep": sweep, "code": code, "iref": iref,
                  "ioutp": currents[code] if selected else 0, "ioutn": 0 if selected else currents[code]}
        lines.append("  ".join(token(Fraction(values.get(name, 0))) for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def edit(path, number, column, new):
    lines = path.read_text().splitlines()
    tokens = lines[number].split()
    tokens[column] = new
    lines[number] = "  ".join(tokens)
    path.write_text("\n".join(lines) + "\n")
    return path


def orders():
    shuffled = list(range(256))
    random.Random(7).shuffle(shuffled)
    return [list(range(256)), list(range(255, -1, -1)), shuffled]


# ideal decoder

def test_ideal_decoder(tmp_path):
    readings = measure.read(write(tmp_path / "static.txt", ideal()))
    assert readings.iref == IREF
    assert measure.errors(readings) == [0] * 256
    steps = measure.increments(readings)
    assert len(steps) == 2 * 127

    # 15 -> 16: 16.5 - 15.5 = 1 step of segment 0
    # 31 -> 32: 33 - 31.5 = 1.5 steps of segment 1 (1 I_u)
    # 47 -> 48: 66 - 63 = 3 I_u = 1.5 steps of segment 2 (2 I_u), likewise up to 111 -> 112
    boundaries = {31, 47, 63, 79, 95, 111}
    for code, value in steps.items():
        assert value == (Fraction(3, 2) if code % 128 in boundaries else 1), code
    assert steps[15] == steps[128 + 15] == 1
    assert measure.static(tmp_path / "static.txt") == measure.Static(0.0, 0, 1.0, 0, 1)


def test_ngspice_output_reads(tmp_path):
    shutil.copy(CASES / "ideal_decoder.sp", tmp_path)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    run = subprocess.run(["ngspice", "-b", "ideal_decoder.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    path = tmp_path / "static.txt"
    assert path.read_text().split()[:5] == list(NAMES)
    figures = measure.static(path)
    assert figures.err_steps < 1e-6
    assert figures.min_increment_steps == pytest.approx(1, abs=1e-6)
    assert figures.worst_within_1step == 1
    assert measure.read(path).current[255] == Fraction("201.6e-6")


# hand calculation

def test_hand_calculation(tmp_path):
    # code 159: B1 = 1, magnitude 31, segment 1, y = 31.5, step 1 I_u = 100 nA;
    # +0.3 step: ioutp = 3.15 uA + 30 nA = 3.18 uA
    # code 100: B1 = 0, magnitude 100 = 16 * 6 + 4, y = 32 (4 + 16.5) = 656, step 32 I_u = 3.2 uA;
    # -0.7 step: ioutn = 65.6 uA - 2.24 uA = 63.36 uA
    currents = ideal()
    currents[159] = Fraction("3.18e-6")
    currents[100] = Fraction("63.36e-6")
    path = write(tmp_path / "static.txt", currents)
    error = measure.errors(measure.read(path))
    assert (error[159], error[100]) == (Fraction("0.3"), Fraction("-0.7"))
    assert sum(value != 0 for value in error) == 2

    # increments: 158 -> 159 1.3, 159 -> 160 (33 - 31.8) / 1 = 1.2,
    # 99 -> 100 (63.36 - 62.4) / 3.2 = 0.3, 100 -> 101 (68.8 - 63.36) / 3.2 = 1.7
    steps = measure.increments(measure.read(path))
    assert [steps[code] for code in (158, 159, 99, 100)] == [Fraction(x) for x in ("1.3", "1.2", "0.3", "1.7")]
    figures = measure.static(path)
    assert figures == measure.Static(0.7, 100, 0.3, 99, 1)
    assert measure.pin(figures.err_code) == "ioutn" and measure.pin(159) == "ioutp"


# limits

def test_row_1_half_step_passes_and_just_past_fails(tmp_path):
    limit = spec_limit("static_error", "max")
    # code 200: magnitude 72, segment 4, step 8 I_u = 0.8 uA
    for sign in (1, -1):
        at = measure.static(write(tmp_path / "at.txt", shifted({200: sign * Fraction("0.5")})))
        past = measure.static(write(tmp_path / "past.txt", shifted({200: sign * Fraction("0.500000001")})))
        assert (at.err_steps, at.err_code) == (0.5, 200)
        assert at.err_steps <= limit
        assert past.err_code == 200
        assert not past.err_steps <= limit


def test_row_2_zero_increment_passes_and_just_past_fails(tmp_path):
    limit = spec_limit("monotonic", "min")
    # code 40 down one step of segment 2 meets code 39
    at = measure.static(write(tmp_path / "at.txt", shifted({40: -1})))
    past = measure.static(write(tmp_path / "past.txt", shifted({40: Fraction("-1.000000001")})))
    assert (at.min_increment_steps, at.increment_code) == (0.0, 39)
    assert at.min_increment_steps >= limit
    assert past.increment_code == 39
    assert not past.min_increment_steps >= limit


def test_row_5_sample_one_step_passes_and_just_past_fails(tmp_path):
    at = measure.static(write(tmp_path / "at.txt", shifted({77: -1})))
    past = measure.static(write(tmp_path / "past.txt", shifted({77: Fraction("-1.000000001")})))
    assert (at.err_steps, at.worst_within_1step) == (1.0, 1)
    assert past.worst_within_1step == 0


# worst code, both orders

@pytest.mark.parametrize("order", orders(), ids=["ascending", "descending", "shuffled"])
def test_worst_error_code_in_any_row_order(tmp_path, order):
    first = measure.static(write(tmp_path / "a.txt", shifted({40: "0.6", 200: "-0.4"}), order=order))
    second = measure.static(write(tmp_path / "b.txt", shifted({40: "0.4", 200: "-0.6"}), order=order))
    tie = measure.static(write(tmp_path / "c.txt", shifted({200: "-0.6", 40: "0.6"}), order=order))
    assert (first.err_steps, first.err_code) == (0.6, 40)
    assert (second.err_steps, second.err_code) == (0.6, 200)
    assert (tie.err_steps, tie.err_code) == (0.6, 40)


@pytest.mark.parametrize("order", orders(), ids=["ascending", "descending", "shuffled"])
def test_least_increment_code_in_any_row_order(tmp_path, order):
    first = measure.static(write(tmp_path / "a.txt", shifted({40: "-0.7", 200: "-0.6"}), order=order))
    second = measure.static(write(tmp_path / "b.txt", shifted({40: "-0.6", 200: "-0.7"}), order=order))
    tie = measure.static(write(tmp_path / "c.txt", shifted({200: "-0.7", 40: "-0.7"}), order=order))
    assert (first.min_increment_steps, first.increment_code) == (pytest.approx(0.3), 39)
    assert (second.min_increment_steps, second.increment_code) == (pytest.approx(0.3), 199)
    assert tie.increment_code == 39


# pins, sign and scale

def test_swapped_pins_give_a_large_error(tmp_path):
    # the selected pin reads nothing, so each code is short by y / D(L), most at V = 15 above
    # segment 0: 31.5 steps, first at code 31
    figures = measure.static(write(tmp_path / "static.txt", ideal(), swapped=True))
    assert (figures.err_steps, figures.err_code) == (31.5, 31)
    assert figures.worst_within_1step == 0


def test_negated_currents_fail_both_rows(tmp_path):
    currents = {code: -current for code, current in ideal().items()}
    figures = measure.static(write(tmp_path / "static.txt", currents))
    assert (figures.err_steps, figures.err_code) == (63.0, 31)
    assert figures.min_increment_steps == -1.5


def test_iref_reported_twice_too_large_fails_row_1(tmp_path):
    # expected currents double, so each code is short by y / (2 D(L)): 15.75 steps at code 31
    figures = measure.static(write(tmp_path / "static.txt", ideal(), iref=2 * IREF))
    assert (figures.err_steps, figures.err_code) == (15.75, 31)
    assert not figures.err_steps <= spec_limit("static_error", "max")


# file format

def test_columns_found_by_name(tmp_path):
    names = ("iref", "ioutn", "isupply", "code", "ioutp")
    moved = shifted({5: "0.25"})
    figures = measure.static(write(tmp_path / "a.txt", moved, names=names))
    assert figures == measure.static(write(tmp_path / "b.txt", moved))
    assert (figures.err_steps, figures.err_code) == (0.25, 5)


def test_repeated_header_is_skipped(tmp_path):
    path = write(tmp_path / "static.txt", shifted({5: "0.25"}))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[0]] + lines[100:]) + "\n")
    assert measure.static(path).err_code == 5


def test_iref_spread_of_one_ppm_passes_and_just_past_fails(tmp_path):
    at = edit(write(tmp_path / "at.txt", ideal()), 9, 4, token(IREF * Fraction("1.000001")))
    past = edit(write(tmp_path / "past.txt", ideal()), 9, 4, token(IREF * Fraction("1.00000101")))
    assert measure.static(at).err_steps < 1e-5
    with pytest.raises(measure.MeasureError, match="ppm"):
        measure.static(past)


def _garbled_token(new, column=2):
    return lambda path: edit(write(path, ideal()), 11, column, new)


def _rewritten(data):
    def make(path):
        path.write_bytes(data)
        return path
    return make


GARBLED = {
    "missing file": (lambda path: path, "cannot read"),
    "empty file": (_rewritten(b""), "empty"),
    "binary file": (_rewritten(b"\xff\xfe\x00\x81" * 64), "cannot read"),
    "no iref column": (lambda path: write(path, ideal(), names=NAMES[:4]), "0 columns named 'iref'"),
    "no ioutn column": (lambda path: write(path, ideal(), names=("v-sweep", "code", "ioutp", "iref")),
                        "0 columns named 'ioutn'"),
    "code column twice": (lambda path: write(path, ideal(), names=NAMES + ("code",)), "2 columns named 'code'"),
    "comma": (_garbled_token("1,5e-07"), "not a number"),
    "letters": (_garbled_token("1.5e-07x"), "not a number"),
    "hexadecimal": (_garbled_token("0x10"), "not a number"),
    "underscore": (_garbled_token("1_0"), "not a number"),
    "nan": (_garbled_token("nan"), "not a finite number"),
    "minus nan": (_garbled_token("-nan"), "not a finite number"),
    "infinity": (_garbled_token("inf", column=4), "not a finite number"),
    "short row": (lambda path: edit(write(path, ideal()), 11, 4, ""), "4 values under 5 names"),
    "255 rows": (lambda path: write(path, ideal(), order=range(255)), "255 rows"),
    "257 rows": (lambda path: write(path, ideal(), order=list(range(256)) + [9]), "257 rows"),
    "duplicated code": (lambda path: write(path, ideal(), order=list(range(255)) + [9]), "code 9 repeated"),
    "fractional code": (_garbled_token("7.5", column=1), "code 7.5 is not an integer"),
    "code past 255": (_garbled_token("256", column=1), "code 256 is not an integer"),
    "negative code": (_garbled_token("-1", column=1), "code -1 is not an integer"),
    "zero iref": (lambda path: write(path, ideal(), iref=0), "not positive"),
    "negative iref": (lambda path: write(path, ideal(), iref=-IREF), "not positive"),
}


@pytest.mark.parametrize("make, reason", GARBLED.values(), ids=GARBLED.keys())
def test_bad_input_fails(tmp_path, make, reason):
    path = make(tmp_path / "static.txt")
    with pytest.raises(measure.MeasureError, match=re.escape(reason)):
        measure.static(path)


# command

def test_static_command(tmp_path, capsys):
    path = write(tmp_path / "static.txt", shifted({159: "0.3", 100: "-0.7"}))
    assert main(["static", str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "err_steps = 0.7", "min_increment_steps = 0.3", "worst_within_1step = 1"]


@pytest.mark.parametrize("case", ["missing file", "255 rows", "nan"])
def test_static_command_bad_input(tmp_path, capsys, case):
    make = GARBLED[case][0]
    path = make(tmp_path / "static.txt")
    assert main(["static", str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
