"""loris.model.mirror: hand figures at one point, garbled tables, and once against ngspice."""

import math
import os
import shutil
import statistics
import sys

import pytest

from loris.model import mirror, mismatch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools", "sizing"))
import mirror_study  # noqa: E402
import spice  # noqa: E402

HEADER = ("# gds_id: gds/Id at VSD = 0.5;1;1.5;2;2.5;3 V\n"
          "corner,role,w_um,l_um,id_a,vsg_v,vth_v,vdss_v,gm_id,gds_id\n")


def write_table(tmp_path, bottom_lam=0.002, top_lam=0.004, rows=None):
    def flat(lam):
        return ";".join([f"{lam}"] * 6)

    rows = rows or [f"tt,bottom,20,10,3.2e-06,1.0,0.7,0.25,5.5,{flat(bottom_lam)}",
                    f"tt,top,20,5,3.2e-06,0.9,0.7,0.2,8.0,{flat(top_lam)}"]
    path = tmp_path / "units.csv"
    path.write_text(HEADER + "\n".join(rows) + "\n")
    return str(path)


def test_simple_by_hand(tmp_path):
    units = mirror.read_table(write_table(tmp_path))["tt"]
    # VSD: 1.0 V on the diode, 3.3 - 1.2 = 2.1 V on the output; 0.002/V x 1.1 V = 0.22 %
    figures = mirror.figures("simple", units, 3.3)
    assert figures.error_pct == pytest.approx(0.22)
    assert mirror.supply_change_pct("simple", units) == pytest.approx(0.12)
    assert figures.rout == pytest.approx(1 / (0.002 * 3.2e-6))
    assert figures.vin == pytest.approx(2.3)
    assert figures.compliance == pytest.approx(3.05)


def test_cascode_and_wilson_by_hand(tmp_path):
    units = mirror.read_table(write_table(tmp_path))["tt"]
    # output top VSD 3.3 - 1.0 - 1.2 = 1.1 V against its diode's 0.9 V: VSG shift 0.004 x 0.2 / 8 = 1e-4 V;
    # the bottom drains move apart by that: 0.002/V x 1e-4 V = 2e-7 = 2e-5 %
    for kind in ("cascode", "wilson"):
        figures = mirror.figures(kind, units, 3.3)
        assert figures.error_pct == pytest.approx(2e-5)
        assert figures.rout == pytest.approx(8 / (0.004 * 0.002 * 3.2e-6))
        assert figures.vin == pytest.approx(1.4)
    assert mirror.figures("cascode", units, 3.3).compliance == pytest.approx(3.3 - 0.25 - 0.2)
    assert mirror.figures("wilson", units, 3.3).compliance == pytest.approx(3.3 - 1.0 - 0.2)
    # output higher than the diode point: the sign turns
    assert mirror.figures("cascode", units, 3.3, vout=1.6).error_pct == pytest.approx(-2e-5)


def test_kit_table_at_tt():
    units = mirror.read_table()["tt"]
    # the integral of gds/Id from 0.99905 V to 2.1 V over the tt bottom unit's column, trapezoids:
    # 2.298e-6 + 5.3414e-4 + 4.2068e-4 + 3.4754e-4 + 2.9645e-4 + 1.07495e-4 = 1.7086e-3
    assert mirror.figures("simple", units, 3.3).error_pct == pytest.approx(0.17086, abs=2e-5)
    # bottom 20/10 um at gm/Id 5.50547: 5.50547 x 0.45 = 2.4775 % um, with 0.4 % um 2.5095 % um,
    # over sqrt(200) 0.17745 %, with dW 0.015 % and dL 0.03 % 0.18060 %, times sqrt(1 + 1/4): 0.20192 %
    assert mirror.sigma_pct("simple", units) == pytest.approx(0.20192, abs=2e-5)
    assert mirror.sigma_pct("cascode", units) == pytest.approx(0.20192, abs=1e-4)


def test_sigma_falls_with_area(tmp_path):
    small = mirror.read_table(write_table(tmp_path))["tt"]
    big = mirror.read_table(write_table(tmp_path, rows=[
        "tt,bottom,40,10,3.2e-06,1.0,0.7,0.25,5.5,0.002;0.002;0.002;0.002;0.002;0.002",
        "tt,top,20,5,3.2e-06,0.9,0.7,0.2,8.0,0.004;0.004;0.004;0.004;0.004;0.004"]))["tt"]
    assert mirror.sigma_pct("simple", big) < mirror.sigma_pct("simple", small)


@pytest.mark.parametrize("change", [
    lambda t: t.replace("gm_id,gds_id", "gm_id,gds"),
    lambda t: t.replace("5.5,", "five,"),
    lambda t: t.replace("0.004;0.004;", "0.004;", 1),
    lambda t: t.replace("tt,top", "tt,bottom"),
    lambda t: t.replace("tt,top", "tt,middle"),
    lambda t: t.replace("1.0,0.7", "-1.0,0.7"),
    lambda t: t.replace("VSD = 0.5;1", "VSD = 1;0.5"),
    lambda t: t.replace("at VSD = ", "at "),
    lambda t: t.replace("0.9,0.7,0.2,8.0", "0.9,0.7,0.2,nan"),
])
def test_garbled_table_fails(tmp_path, change):
    path = write_table(tmp_path)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(change(text))
    with pytest.raises(mirror.TableError):
        mirror.read_table(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(mirror.TableError):
        mirror.read_table(str(tmp_path / "none.csv"))
    with pytest.raises(ValueError):
        mirror.report(limits=str(tmp_path / "none.toml"))
    units = mirror.read_table(write_table(tmp_path))["tt"]
    with pytest.raises(ValueError):
        mirror.figures("widlar", units, 3.3)
    with pytest.raises(ValueError):
        units["bottom"].lam(3.5)


def test_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    models = spice.kit_models()
    folder = spice.prepare(str(tmp_path))
    out = spice.run("tt", mirror_study.deck("tt", "tt", 3.3, 27, models), folder)
    ops = mirror_study.echoes(out, "op")
    units = mirror.read_table()["tt"]

    simple = mirror_study.error_pct(ops["simple"]["iout"], 4 * mirror_study.IM)
    assert simple == pytest.approx(mirror.figures("simple", units, 3.3).error_pct, rel=0.05)
    head, sweep = mirror_study.table(os.path.join(folder, "tt_vout.txt"))
    column = head.index("i(vcascode)")
    low = next(row for row in sweep if abs(row[0] - 1.0) < 1e-6)
    high = next(row for row in sweep if abs(row[0] - 1.4) < 1e-6)
    rout = 0.4 / (abs(low[column]) - abs(high[column]))
    assert rout == pytest.approx(mirror.figures("cascode", units, 3.3).rout, rel=0.2)
    for kind in ("cascode", "wilson"):
        assert ops[kind]["vin"] == pytest.approx(mirror.figures(kind, units, 3.3).vin, abs=0.005)

    errors = mirror_study.monte_carlo(models, folder, 40)
    for kind in mirror.KINDS:
        ratio = statistics.stdev(errors[kind]) / mirror.sigma_pct(kind, units)
        assert 0.7 < ratio < 1.3, (kind, ratio)
