"""Tests of tools/lvs_klayout.py's own parsing (deck log, report cross reference, netlist
form) on inputs in tests/cases/lvs_klayout/. The kit's deck is not run here."""

import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "lvs_klayout")

_spec = importlib.util.spec_from_file_location("lvs_klayout",
                                               os.path.join(ROOT, "tools", "lvs_klayout.py"))
T = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(T)


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---- deck log

def test_log_match_passes():
    assert T.read_log(os.path.join(CASES, "match_log.txt")) is True


def test_log_mismatch_fails():
    assert T.read_log(os.path.join(CASES, "mismatch_log.txt")) is False


def test_log_missing_fails(tmp_path):
    with pytest.raises(T.LvsError):
        T.read_log(str(tmp_path / "absent.log"))


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    "Memory Usage (1K) : Starting SG13G2 LVS Comparison\n",          # cut before the verdict
    case("match_log.txt") + case("mismatch_log.txt"),                         # both verdicts
    case("mismatch_log.txt") + case("match_log.txt"),                         # both, other order
    case("match_log.txt") * 2,                                            # verdict twice
    case("match_log.txt").replace("LVS Total Run time", "LVS Total"),     # deck did not finish
    case("match_log.txt").replace("Netlists match.", "Netlists mat"),     # garbled verdict
])
def test_log_garbled_fails(text):
    with pytest.raises(T.LvsError):
        T.parse_log(text)


# ---- report cross reference

def test_report_missing_fails(tmp_path):
    with pytest.raises(T.LvsError):
        T.read_xref(str(tmp_path / "absent.lvsdb"))


def test_report_garbled_fails():
    with pytest.raises(T.LvsError):
        T.read_xref(os.path.join(CASES, "garbled.lvsdb"))


MATCH = ("tiny", "TINY", "Match", [], [], [])
NOMATCH = ("tiny", "TINY", "NoMatch", ["D1/-"], ["$1/-"], [])
SUB_BAD = ("unit", "UNIT", "Mismatch", [], ["$2/M2"], [])
SUB_OK = ("unit", "UNIT", "Match", [], [], [])


def test_xref_all_match_passes():
    assert T.summarize_xref([SUB_OK, MATCH], "tiny") == (True, "")


@pytest.mark.parametrize("pairs", [[NOMATCH], [SUB_OK, NOMATCH], [NOMATCH, SUB_OK],
                                   [SUB_BAD, MATCH], [MATCH, SUB_BAD]])
def test_xref_any_unmatched_fails(pairs):
    ok, reason = T.summarize_xref(pairs, "tiny")
    assert not ok and "unmatched" in reason


@pytest.mark.parametrize("pairs", [[], [SUB_OK], [(None, "TINY", "NoMatch", [], [], [])]])
def test_xref_without_top_pair_is_unparsed(pairs):
    with pytest.raises(T.LvsError):
        T.summarize_xref(pairs, "tiny")


def test_decide():
    assert T.decide(0, True, True, "")[0] == "MATCH"
    assert T.decide(0, False, False, "x")[0] == "MISMATCH"
    assert T.decide(0, True, False, "x")[0] == "MISMATCH"    # log and report disagree
    assert T.decide(0, False, True, "")[0] == "MISMATCH"
    with pytest.raises(T.LvsError):
        T.decide(1, True, True, "")


# ---- netlist form

def test_convert_x_to_m():
    text, n = T.convert_netlist(case("tiny.spice"), "tiny")
    assert n == 2
    assert "MU0_0 VSS VSS VSS VSS sg13_hv_nmos w=5u l=9u ng=1 m=1" in text
    assert "MU1_0 D1 VGM VSS VSS sg13_hv_nmos w=5u l=9u ng=1 m=1" in text
    assert not any(l.startswith("X") for l in text.splitlines())


@pytest.mark.parametrize("old,new", [
    ("sg13_hv_nmos w=5u\n", "mystery_fet w=5u\n"),       # unknown model
    ("XU0_0 VSS VSS VSS VSS", "XU0_0 VSS VSS VSS"),      # 3 nets
    (".subckt tiny", ".subckt other"),                    # no subckt for the cell
])
def test_convert_bad_netlist_fails(old, new):
    bad = case("tiny.spice").replace(old, new)
    assert bad != case("tiny.spice")
    with pytest.raises(T.LvsError):
        T.convert_netlist(bad, "tiny")


# ---- command line: no verdict without inputs

def test_cli_missing_build_exits_nonzero(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "lvs_klayout.py"), "tiny",
                        "--build", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert p.returncode == 2
    assert p.stdout.startswith("lvs-klayout tiny: ERROR")
