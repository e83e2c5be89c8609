"""The race behind make-before-break: a master driver's rise with the GM64 load against the
delay of the two delay inverters, over process and temperature (python3 tools/sizing/driver_race.py)."""

import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from loris import build  # noqa: E402

VBM = 1.33
# process, temperature, supply
CROSSINGS = [("tt", 27, 3.3), ("ss", -40, 3.0), ("ss", 125, 3.0), ("ff", -40, 3.6), ("ff", 125, 3.6),
             ("sf", 27, 3.3), ("fs", 27, 3.3)]
# the delayed bit's wiring in the channel, after the first and the second inverter
WIRING = (40e-15, 80e-15)
# the GM64 load: 64 master switch elements of 9.375/0.5 um at the unit drains' level
LOAD = "xload ld gm ld 0 sg13_hv_nmos w=600u l=0.5u ng=64 m=1"


def deck(models, process, temp, vdd, cell):
    logic, delay, driver = cell.LOGIC, cell.DELAY, cell.DRIVER
    mos = "sg13_hv_{}mos w={:g}u l={:g}u ng=1 m=1"
    return "\n".join([
        "* driver race", f".lib {models}/cornerMOShv.lib mos_{process}", f".temp {temp}",
        f"vdd vdd 0 {vdd}", f"vbm vbm 0 {VBM}", f"vin in 0 pwl(0 0 10n 0 12n {vdd})",
        f"xi1 inb in 0 0 {mos.format('n', logic['wn'], logic['l'])}",
        f"xi2 inb in vdd vdd {mos.format('p', logic['wp'], logic['l'])}",
        f"xdn gm inb 0 0 {mos.format('n', driver['wn'], driver['l'])}",
        f"xdp gm inb vbm vbm {mos.format('p', driver['wp'], driver['l'])}",
        "vld ld 0 0.56", LOAD,
        f"xa1 a in 0 0 {mos.format('n', delay['wn'], delay['l'])}",
        f"xa2 a in vdd vdd {mos.format('p', delay['wp'], delay['l'])}", f"ca a 0 {WIRING[0]:g}",
        f"xb1 b a 0 0 {mos.format('n', delay['wn'], delay['l'])}",
        f"xb2 b a vdd vdd {mos.format('p', delay['wp'], delay['l'])}", f"cb b 0 {WIRING[1]:g}",
        # two gate inputs of the late decoder on the delayed bit
        f"xc1 c b 0 0 {mos.format('n', 2 * logic['wn'], logic['l'])}",
        f"xc2 c b vdd vdd {mos.format('p', 2 * logic['wp'], logic['l'])}",
        ".control", "set num_threads=1", "tran 0.2n 800n",
        f"meas tran t90 when v(gm)={0.9 * VBM:g} rise=1",
        f"meas tran tb when v(b)={vdd / 2:g} rise=1",
        "let r = (t90 - 11n) * 1e9", "let d = (tb - 11n) * 1e9",
        'echo "rise90_ns = $&r"', 'echo "chain_ns = $&d"', ".endc", ".end"]) + "\n"


def main():
    cell = build.load_cell("logic", ROOT)
    print("| process | temp C | VDD V | GM64 rise to 90 % ns | delay pair ns | ratio |")
    print("|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        spice.prepare(folder)
        for process, temp, vdd in CROSSINGS:
            out = spice.run("race", deck(spice.kit_models(), process, temp, vdd, cell), folder)
            found = dict(re.findall(r"^(rise90_ns|chain_ns) = (\S+)$", out, re.M))
            if len(found) != 2:
                raise SystemExit(f"driver_race: no figures at {process} {temp} C")
            rise, chain = float(found["rise90_ns"]), float(found["chain_ns"])
            print(f"| {process} | {temp} | {vdd:g} | {rise:.1f} | {chain:.1f} | {chain / rise:.2f} |")


if __name__ == "__main__":
    main()
