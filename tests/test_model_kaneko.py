"""loris.model.kaneko: the decoding table against the A-law's own segment intervals."""

import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from loris.model import kaneko
from loris.model.__main__ import main

ROOT = Path(__file__).resolve().parents[1]


def alaw_outputs():
    # 12-bit units: segment 0 spans 0..32 in intervals of 2, segment L spans 2^(L+4)..2^(L+5)
    # in intervals of 2^L, and each output is the midpoint of its interval
    outputs = []
    for L in range(8):
        start, interval = (0, 2) if L == 0 else (2 ** (L + 4), 2 ** L)
        outputs += [start + interval * V + Fraction(interval, 2) for V in range(16)]
    return outputs


def test_table_is_half_the_alaw_outputs():
    outputs = alaw_outputs()
    assert outputs[16 * 7] == 2048 + 64 and outputs[-1] == 4032
    assert kaneko.table() == [output / 2 for output in outputs]


def test_anchors():
    assert kaneko.y(0) == Fraction(1, 2)
    assert kaneko.y(15) == Fraction(31, 2)
    assert kaneko.y(16) == Fraction(33, 2)
    assert kaneko.y(31) == Fraction(63, 2)
    assert kaneko.y(32) == 33
    assert kaneko.y(127) == 2016
    assert kaneko.y(127) * kaneko.UNIT_CURRENT == Fraction("201.6e-6")


def test_segments_and_steps():
    assert [kaneko.segment(code) for code in (0, 15, 16, 31, 32, 127)] == [0, 0, 1, 1, 2, 7]
    assert [kaneko.step(code) for code in (0, 15, 16, 31, 32, 112, 127)] == [1, 1, 1, 1, 2, 64, 64]
    assert kaneko.step(0) * kaneko.UNIT_CURRENT == Fraction("100e-9")
    assert kaneko.step(127) * kaneko.UNIT_CURRENT == Fraction("6.4e-6")


@pytest.mark.parametrize("code", [-1, 128, 1.0, "3", None, True, Fraction(3)])
def test_bad_code_fails(code):
    for function in (kaneko.y, kaneko.segment, kaneko.step):
        with pytest.raises(ValueError):
            function(code)


def test_table_command(capsys):
    assert main(["table"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 128
    assert lines[0] == "0 0.5" and lines[32] == "32 33" and lines[127] == "127 2016"
    for code, line in enumerate(lines):
        number, value = line.split()
        assert "/" not in value
        assert (int(number), Fraction(value)) == (code, kaneko.y(code))


def test_module_runs_and_refuses_unknown_command():
    run = subprocess.run([sys.executable, "-m", "loris.model", "table"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.splitlines()[31] == "31 31.5"
    run = subprocess.run([sys.executable, "-m", "loris.model", "tables"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.startswith("usage:")
