"""loris.lvs parsing on inputs in tests/cases/lvs_klayout/, and the kit deck on a built
resistor cell with a netlist made wrong on purpose."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from loris import lvs, pdk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "lvs_klayout")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_log_match_passes():
    assert lvs.read_log(os.path.join(CASES, "match_log.txt")) is True


def test_log_mismatch_fails():
    assert lvs.read_log(os.path.join(CASES, "mismatch_log.txt")) is False


def test_log_missing_fails(tmp_path):
    with pytest.raises(lvs.LvsError):
        lvs.read_log(str(tmp_path / "absent.log"))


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
    with pytest.raises(lvs.LvsError):
        lvs.parse_log(text)


def test_report_missing_fails(tmp_path):
    with pytest.raises(lvs.LvsError):
        lvs.read_xref(str(tmp_path / "absent.lvsdb"))


def test_report_garbled_fails():
    with pytest.raises(lvs.LvsError):
        lvs.read_xref(os.path.join(CASES, "garbled.lvsdb"))


MATCH = ("tiny", "TINY", "Match", [], [], [])
NOMATCH = ("tiny", "TINY", "NoMatch", ["D1/-"], ["$1/-"], [])
SUB_BAD = ("unit", "UNIT", "Mismatch", [], ["$2/M2"], [])
SUB_OK = ("unit", "UNIT", "Match", [], [], [])


def test_xref_all_match_passes():
    assert lvs.summarize_xref([SUB_OK, MATCH], "tiny") == (True, "")


@pytest.mark.parametrize("pairs", [[NOMATCH], [SUB_OK, NOMATCH], [NOMATCH, SUB_OK],
                                   [SUB_BAD, MATCH], [MATCH, SUB_BAD]])
def test_xref_any_unmatched_fails(pairs):
    ok, reason = lvs.summarize_xref(pairs, "tiny")
    assert not ok and "unmatched" in reason


@pytest.mark.parametrize("pairs", [[], [SUB_OK], [(None, "TINY", "NoMatch", [], [], [])]])
def test_xref_without_top_pair_is_unparsed(pairs):
    with pytest.raises(lvs.LvsError):
        lvs.summarize_xref(pairs, "tiny")


def test_decide():
    assert lvs.decide(True, True, "")[0] == "MATCH"
    assert lvs.decide(False, False, "x")[0] == "MISMATCH"
    assert lvs.decide(True, False, "x")[0] == "MISMATCH"    # log and report disagree
    assert lvs.decide(False, True, "")[0] == "MISMATCH"


def convert(tmp_path, text):
    spice, cdl = tmp_path / "tiny.spice", tmp_path / "tiny.cdl"
    spice.write_text(text)
    count = lvs.convert_netlist(str(spice), str(cdl), "tiny")
    return cdl.read_text(), count


def test_convert_x_to_m(tmp_path):
    text, n = convert(tmp_path, case("tiny.spice"))
    assert n == 2
    assert "MU0_0 VSS VSS VSS VSS sg13_hv_nmos L=9U W=5U " in text
    assert "MU1_0 D1 VGM VSS VSS sg13_hv_nmos L=9U W=5U " in text
    assert not any(l.startswith("X") for l in text.splitlines())


def test_convert_m_scales_w(tmp_path):
    text, _ = convert(tmp_path, case("tiny.spice").replace("l=9u ng=1 m=1", "l=9u ng=1 m=3"))
    assert "MU0_0 VSS VSS VSS VSS sg13_hv_nmos L=9U W=15U " in text
    assert "MU1_0 D1 VGM VSS VSS sg13_hv_nmos L=9U W=15U " in text


def test_convert_keeps_own_subckt_calls(tmp_path):
    top = ".subckt pair D1 VGM VSS\nXA D1 VGM VSS tiny\n.ends pair\n"
    text, n = convert(tmp_path, case("tiny.spice") + top)
    assert n == 2
    assert "XA D1 VGM VSS TINY" in text


@pytest.mark.parametrize("old,new", [
    ("sg13_hv_nmos w=5u\n", "mystery_fet w=5u\n"),       # unknown model
    ("XU0_0 VSS VSS VSS VSS", "XU0_0 VSS VSS VSS"),      # 3 nets
    (".subckt tiny", ".subckt other"),                    # no subckt for the cell
    ("sg13_hv_nmos w=5u l=9u", "sg13_hv_nmos l=9u"),     # no w
    ("sg13_hv_nmos w=5u\n+ l=9u ng=1 m=1", "hole"),       # call of an empty .subckt
])
def test_convert_bad_netlist_fails(tmp_path, old, new):
    bad = case("tiny.spice").replace(old, new)
    if "hole" in new:
        bad += ".subckt hole A B C D\n.ends hole\n"
    assert bad != case("tiny.spice")
    with pytest.raises(lvs.LvsError):
        convert(tmp_path, bad)


DIVIDER = """.subckt tiny A B VSS
XR1 A N1 VSS rppd w=1u l=49.7u b=0 m=1
XR2 N1 B VSS rhigh w=0.5u
+ l=19.06u b=0 m=2
XD1 VSS VSS VSS rppd w=1u l=49.7u b=0 m=1
.ends tiny
"""


def test_convert_resistors(tmp_path):
    text, n = convert(tmp_path, DIVIDER)
    lines = text.splitlines()
    assert n == 4
    assert "RR1 A N1 VSS rppd w=1u l=49.7u ps=0u b=0 m=1" in lines
    assert "RR2_0 N1 B VSS rhigh w=0.5u l=19.06u ps=0u b=0 m=1" in lines
    assert "RR2_1 N1 B VSS rhigh w=0.5u l=19.06u ps=0u b=0 m=1" in lines
    assert "RD1 VSS VSS VSS rppd w=1u l=49.7u ps=0u b=0 m=1" in lines
    assert not any(l.startswith("X") for l in lines)


def test_convert_resistors_with_mos(tmp_path):
    text, n = convert(tmp_path, case("tiny.spice").replace(
        ".ends tiny", "XR1 D1 VGM VSS rppd w=1u l=20u b=0 m=1\n.ends tiny"))
    assert n == 3
    assert "MU1_0 D1 VGM VSS VSS sg13_hv_nmos L=9U W=5U " in text
    assert "RR1 D1 VGM VSS rppd w=1u l=20u ps=0u b=0 m=1" in text


@pytest.mark.parametrize("old,new", [
    ("XR1 A N1 VSS rppd", "XR1 A N1 VSS rsilicide"),     # unknown model
    ("XR1 A N1 VSS rppd", "XR1 A N1 rppd"),              # no bulk
    ("rppd w=1u l=49.7u b=0 m=1\nXR2", "rppd w=1u b=0 m=1\nXR2"),   # no l
    ("b=0 m=2", "b=0 m=1.5"),                            # part of a unit
])
def test_convert_bad_resistor_fails(tmp_path, old, new):
    bad = DIVIDER.replace(old, new)
    assert bad != DIVIDER
    with pytest.raises(lvs.LvsError):
        convert(tmp_path, bad)


def kit_deck_ready():
    if shutil.which("klayout") is None:
        return False
    try:
        kit = pdk.kit_path()
    except pdk.KitError:
        return False
    built = all(os.path.isfile(os.path.join(ROOT, "build", view, f"rref_array.{view}"))
                for view in ("gds", "spice"))
    return built and os.path.isfile(os.path.join(kit, "tech", "lvs", "run_lvs.py"))


def first_resistor(text):
    for match in re.finditer(r"^(X\S+) (\S+) (\S+) VSS rppd (.*)$", text, re.M):
        if "VSS" not in match.group(2, 3) and match.group(2) != match.group(3):
            return match
    pytest.fail("no rppd between two signal nets in build/spice/rref_array.spice")


def longer(match):
    rest = re.sub(r"\bl=([0-9.]+)u", lambda m: f"l={float(m.group(1)) + 0.1:g}u",
                  match.group(4))
    return f"{match.group(1)} {match.group(2)} {match.group(3)} VSS rppd {rest}"


def moved(match):
    return f"{match.group(1)} {match.group(2)} VSS VSS rppd {match.group(4)}"


@pytest.mark.parametrize("change,verdict", [(None, "MATCH"), (longer, "MISMATCH"),
                                            (moved, "MISMATCH")])
def test_kit_deck_resistor_verdict(tmp_path, change, verdict):
    # a missing tool or view fails the test: make test builds the views before pytest runs
    assert kit_deck_ready(), "klayout, the kit deck or the built rref_array views are missing"
    for view in ("gds", "spice"):
        os.makedirs(tmp_path / view)
        shutil.copy(os.path.join(ROOT, "build", view, f"rref_array.{view}"), tmp_path / view)
    spice = tmp_path / "spice" / "rref_array.spice"
    text = spice.read_text()
    if change is not None:
        match = first_resistor(text)
        text = text.replace(match.group(0), change(match))
        assert text != spice.read_text()
        spice.write_text(text)
    assert lvs.run("rref_array", str(tmp_path), 300)[0] == verdict


def test_cli_missing_build_exits_nonzero(tmp_path):
    p = subprocess.run([sys.executable, "-m", "loris.lvs", "tiny", "--build", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 2
    assert p.stdout.startswith("lvs-klayout tiny: ERROR")
