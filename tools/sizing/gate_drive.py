"""Drive of the logic cell's gate sizes: each network's one device at its full gate swing, the
output at half the swing, on the kit's typical models at 27 C (python3 tools/sizing/gate_drive.py)."""

import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from loris import build  # noqa: E402

VDD = 3.3
# bias levels of the bias bench at tt
LEVELS = {"VDD": VDD, "VBM": 1.33, "VBL": 2.13}


def cases():
    cell = build.load_cell("logic", ROOT)
    return [("logic gates", cell.LOGIC, "VDD"), ("delay inverters", cell.DELAY, "VDD"),
            ("master drivers", cell.DRIVER, "VBM"), ("leg drivers", cell.DRIVER, "VBL")]


def deck(models, made):
    lines = ["* gate drive", f".lib {models}/cornerMOShv.lib mos_tt", ".temp 27", f"vdd vdd 0 {VDD}"]
    for i, (_, size, supply) in enumerate(made):
        level = LEVELS[supply]
        lines += [f"vs{i} s{i} 0 {level}", f"vo{i} o{i} 0 {level / 2:g}",
                  f"vn{i} o{i} dn{i} 0", f"vp{i} sp{i} o{i} 0", f"vq{i} s{i} sq{i} 0",
                  f"xn{i} dn{i} vdd 0 0 sg13_hv_nmos w={size['wn']:g}u l={size['l']:g}u ng=1 m=1",
                  f"xp{i} sp{i} 0 sq{i} sq{i} sg13_hv_pmos w={size['wp']:g}u l={size['l']:g}u ng=1 m=1"]
    lines += [".control", "set num_threads=1", "op"]
    for i in range(len(made)):
        lines += [f"let n{i} = 1e6 * i(vn{i})", f"let p{i} = 1e6 * i(vq{i})",
                  f'echo "down{i} = $&n{i}"', f'echo "up{i} = $&p{i}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    made = cases()
    with tempfile.TemporaryDirectory() as folder:
        spice.prepare(folder)
        out = spice.run("gate_drive", deck(spice.kit_models(), made), folder)
    values = {}
    for line in out.splitlines():
        match = re.match(r"^(down|up)(\d+) = (\S+)$", line.strip())
        if match:
            values[match[1] + match[2]] = float(match[3])
    if len(values) != 2 * len(made):
        raise SystemExit(f"gate_drive: {len(values)} of {2 * len(made)} currents in ngspice's output")
    print("| gates | NMOS W/L um | PMOS W/L um | supply | pull-down uA | pull-up uA |")
    print("|---|---|---|---|---|---|")
    for i, (name, size, supply) in enumerate(made):
        print(f"| {name} | {size['wn']:g}/{size['l']:g} | {size['wp']:g}/{size['l']:g} | {supply} "
              f"({LEVELS[supply]:g} V) | {values[f'down{i}']:.0f} | {values[f'up{i}']:.0f} |")


if __name__ == "__main__":
    main()
