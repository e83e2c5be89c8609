"""benches/logic_table.py on synthetic wrdata files from tests/cases/logic/make_cases.py, checked by hand."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic_table.py"
sys.path.insert(0, str(ROOT / "tests" / "cases" / "logic"))
import make_cases  # noqa: E402
from make_cases import transition_index  # noqa: E402

import logic_table  # noqa: E402  (put on the path by make_cases)

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return done, figures


def figures_of(folder):
    done, figures = run(folder)
    assert done.returncode == 0, done.stderr
    return figures


@pytest.fixture
def folder(tmp_path):
    make_cases.write_table(tmp_path / logic_table.TABLE)
    make_cases.write_steps(tmp_path / logic_table.STEPS)
    return tmp_path


def failed(folder):
    done, figures = run(folder)
    assert done.returncode != 0
    assert figures == {}
    assert done.stderr.strip()
    return done.stderr


# expected table

def test_expected_spot_codes():
    zero = logic_table.expected(0)
    assert [g for g, on in zero.items() if on] == ["gm1", "gd2", "gd4", "gd8", "gd16", "gd32", "gd64",
                                                   "g16d", "g8d", "g4d", "g2d", "g1d", "ghn"]
    full = logic_table.expected(255)
    assert [g for g, on in full.items() if on] == ["gd1", "gd2", "gd4", "gd8", "gd16", "gd32", "gm64",
                                                   "g16p", "g8p", "g4p", "g2p", "g1p", "ghp"]
    # segment 1 keeps the unit master group and turns leg 16 on
    sixteen = logic_table.expected(16)
    assert sixteen["gm1"] and sixteen["g16n"] and sixteen["g8d"]
    # segment 2 (code 37 = 0 010 0101) has master weight 2
    code = logic_table.expected(37)
    assert code["gm2"] and not code["gm1"] and code["g4n"] and code["g1n"] and code["g8d"]
    assert not any(on for gate, on in code.items() if gate.endswith("p"))


# ideal files

def test_ideal_files(folder):
    # the half-way rows hold every gate at 0.6 V, wrong for all, and must be passed over
    figures = figures_of(folder)
    assert figures["truth_errors"] == 0
    assert figures["level_error_mv"] == 0
    # on-going gate at 90 % at 2 + 0.9 * 4 ns, off-going at 10 + 0.1 * 4 ns
    assert figures["overlap_ns"] == pytest.approx(4.8, abs=1e-6)
    # a gate falling from 2.13 V over 10 to 14 ns is within 10 mV at 14 - 4 * 0.01 / 2.13 ns,
    # counted from the bits' half-way point at 1 ns
    assert figures["delay_ns"] == pytest.approx(13 - 0.04 / 2.13, abs=1e-6)
    assert figures["vbm_charge_pc"] == 0 and figures["vbl_charge_pc"] == 0


# truth table and levels

def test_one_wrong_gate(folder):
    # code 37 selects master group 2, so GM4 at VBM is one wrong gate
    make_cases.write_table(folder / logic_table.TABLE, offsets={(37, "gm4"): 1.33})
    assert figures_of(folder)["truth_errors"] == 1


def test_one_gate_below_half_bias(folder):
    # G16N of code 16 at 1.0 V is under half of 2.13 V
    make_cases.write_table(folder / logic_table.TABLE, offsets={(16, "g16n"): -1.13})
    figures = figures_of(folder)
    assert figures["truth_errors"] == 1
    assert figures["level_error_mv"] == pytest.approx(1130, rel=1e-9)


@pytest.mark.parametrize("offset, over", [(-0.0105, True), (0.0095, False)])
def test_level_error_either_side_of_limit(folder, offset, over):
    make_cases.write_table(folder / logic_table.TABLE, offsets={(200, "g8p"): offset})
    figures = figures_of(folder)
    assert figures["truth_errors"] == 0
    assert figures["level_error_mv"] == pytest.approx(abs(offset) * 1e3, rel=1e-6)
    assert (figures["level_error_mv"] > 10) == over


# make-before-break

@pytest.mark.parametrize("fall, overlap", [((6.0, 10.0), 0.8), ((4.0, 8.0), -1.2)])
def test_overlap_both_orders(folder, fall, overlap):
    # 111 to 112: GM64 rises at the default 2 to 6 ns (90 % at 5.6 ns), GD64 falls as given
    j = transition_index(111, 112)
    make_cases.write_steps(folder / logic_table.STEPS, ramps={(j, "gd64"): fall})
    done, figures = run(folder)
    assert done.returncode == 0, done.stderr
    assert figures["overlap_ns"] == pytest.approx(overlap, abs=1e-6)
    assert "worst overlap_ns: 111 to 112, GM64 on and GD64 off" in done.stdout


def test_off_gate_before_on_gate_at_a_sign_flip(folder):
    # leg 8 of 127 to 255 changes from N to P; G8N falls at 1 to 3 ns, 90 % at 1.2 ns
    j = transition_index(127, 255)
    make_cases.write_steps(folder / logic_table.STEPS, ramps={(j, "g8n"): (1.0, 3.0)})
    assert figures_of(folder)["overlap_ns"] == pytest.approx(1.2 - 5.6, abs=1e-6)


def test_gate_that_never_turns_on(folder):
    # GM64 rising after the window ends never reaches 90 % of VBM in it
    j = transition_index(111, 112)
    make_cases.write_steps(folder / logic_table.STEPS, ramps={(j, "gm64"): (420.0, 430.0)})
    assert "GM64 never passes" in failed(folder)


# settling

def glitch(end):
    """20 mV on top of a steady gate from 100 ns, falling back to nothing at `end` ns; it is
    10 mV off at end - 20 ns."""
    return [(100.0, 0.0), (101.0, 0.02), (end - 40.0, 0.02), (end, 0.0)]


@pytest.mark.parametrize("end, delay", [(221.5, 200.5), (220.5, 199.5)])
def test_delay_either_side_of_limit(folder, end, delay):
    # GD2 stays on through 63 to 64; 10 mV off at end - 20 ns after the start, the bits' half-way
    # point being at 1 ns
    j = transition_index(63, 64)
    make_cases.write_steps(folder / logic_table.STEPS, extra={(j, "gd2"): glitch(end)})
    figures = figures_of(folder)
    assert figures["delay_ns"] == pytest.approx(delay, abs=1e-6)
    assert (figures["delay_ns"] > 200) == (delay > 200)


# pickers

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_least_and_greatest_in_both_orders(order):
    items = [(float(v), f"item {v}") for v in order]
    assert logic_table.least(items) == (1.0, "item 1")
    assert logic_table.greatest(items) == (2.0, "item 2")


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_least_overlap_picked_in_both_orders(folder, first, second):
    # the off-going gate's 90 % point lands at 5.6 ns + the wanted overlap
    ramps = {}
    # GD64 goes off in 111 to 112, GM64 in 240 to 239
    for (before, after, gate), overlap in zip([(111, 112, "gd64"), (240, 239, "gm64")], (first, second)):
        start = 5.6 + overlap - 0.4
        ramps[(transition_index(before, after), gate)] = (start, start + 4.0)
    make_cases.write_steps(folder / logic_table.STEPS, ramps=ramps)
    done, figures = run(folder)
    assert done.returncode == 0, done.stderr
    assert figures["overlap_ns"] == pytest.approx(1.0, abs=1e-6)
    where = "111 to 112" if first < second else "240 to 239"
    assert f"worst overlap_ns: {where}," in done.stdout


@pytest.mark.parametrize("first, second", [(150.0, 180.0), (180.0, 150.0)])
def test_greatest_delay_picked_in_both_orders(folder, first, second):
    extra = {(transition_index(63, 64), "gd2"): glitch(first + 21.0),
             (transition_index(191, 192), "gd2"): glitch(second + 21.0)}
    make_cases.write_steps(folder / logic_table.STEPS, extra=extra)
    done, figures = run(folder)
    assert figures["delay_ns"] == pytest.approx(180.0, abs=1e-6)
    where = "63 to 64" if first > second else "191 to 192"
    assert f"worst delay_ns: {where}, GD2" in done.stdout


# bias charge

def test_charge_of_a_triangle(folder):
    # VBM: 0 at 1 ns, 2 mA at 11 ns, 0 at 31 ns after the edge starts, so 0.5 * 30 ns * 2 mA = 30 pC;
    # VBL: 1 mA peak over 1 to 9 ns, 0.5 * 8 ns * 1 mA = 4 pC; a smaller VBM pulse elsewhere
    big = transition_index(63, 64)
    small = transition_index(0, 128)
    currents = {(big, "ivbm"): [(1.0, 0.0), (11.0, 2e-3), (31.0, 0.0)],
                (small, "ivbm"): [(1.0, 0.0), (2.0, 1e-3), (3.0, 0.0)],
                (big, "ivbl"): [(1.0, 0.0), (5.0, 1e-3), (9.0, 0.0)]}
    make_cases.write_steps(folder / logic_table.STEPS, currents=currents)
    done, figures = run(folder)
    assert figures["vbm_charge_pc"] == pytest.approx(30.0, rel=1e-9)
    assert figures["vbl_charge_pc"] == pytest.approx(4.0, rel=1e-9)
    assert figures["vbm_peak_ma"] == pytest.approx(2.0, rel=1e-9)
    assert figures["vbl_peak_ma"] == pytest.approx(1.0, rel=1e-9)
    assert "worst vbm_charge_pc: 63 to 64" in done.stdout


# files that can't be read

@pytest.mark.parametrize("name", [logic_table.TABLE, logic_table.STEPS])
def test_missing_file(folder, name):
    (folder / name).unlink()
    assert "missing" in failed(folder)


def edit(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", [logic_table.TABLE, logic_table.STEPS])
def test_truncated_file(folder, name):
    path = folder / name
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    failed(folder)


@pytest.mark.parametrize("name", [logic_table.TABLE, logic_table.STEPS])
def test_garbled_number(folder, name):
    edit(folder / name, 5, lambda line: line.replace("e", "x", 3))
    assert "not a number" in failed(folder)


@pytest.mark.parametrize("name", [logic_table.TABLE, logic_table.STEPS])
def test_nan(folder, name):
    def nan_last(line):
        fields = line.split()
        return " ".join(fields[:-1] + ["nan"])
    edit(folder / name, 7, nan_last)
    assert "nan" in failed(folder)


def test_short_row(folder):
    edit(folder / logic_table.TABLE, 9, lambda line: " ".join(line.split()[:-2]))
    assert "columns" in failed(folder)


def test_whole_neither_0_nor_1(folder):
    edit(folder / logic_table.TABLE, 4, lambda line: " ".join([line.split()[0], "0.5"] + line.split()[2:]))
    assert "not 0 or 1" in failed(folder)


def test_too_few_codes(folder):
    make_cases.write_table(folder / logic_table.TABLE, codes=range(255))
    assert "255 codes" in failed(folder)


def test_repeated_code(folder):
    make_cases.write_table(folder / logic_table.TABLE, codes=list(range(255)) + [3])
    assert "twice" in failed(folder)


def test_missing_column(folder):
    edit(folder / logic_table.STEPS, 0, lambda line: line.replace("ivbl", "other"))
    assert "ivbl" in failed(folder)


def test_too_few_transitions(folder):
    # the run cut after 127 to 255 lacks every boundary with B1 set
    path = folder / logic_table.STEPS
    lines = path.read_text().splitlines()
    stop = (transition_index(127, 255) + 1) * make_cases.PERIOD
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= stop]
    path.write_text("\n".join(kept) + "\n")
    assert "lacks the transitions" in failed(folder)


def test_no_folder():
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    assert done.returncode != 0
    assert done.stdout == ""
