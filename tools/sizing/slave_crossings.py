"""The slave path bench once at the corner crossings outside the lock, on signoff's extracted netlists."""

import concurrent.futures
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

RUN = os.path.join(ROOT, "build", "sizing", "slave_crossings")
DECK = os.path.join(ROOT, "benches", "slave_path.sp")
NETLISTS = os.path.join(ROOT, "build", "signoff", "decoder", "netlists")
CELLS = ("master_array", "master_switches", "ladder")
CONFIG = os.path.join(ROOT, "signoff", "decoder.toml")
FIGURES = ("ladder_code_error", "ladder_min_increment", "code0_error", "code31_error", "stack_margin_v")
BENCHES = ("slave_path", "slave_ends")

# (name, process, resistor corner, vdd, temperature): slow and cold, fast and hot at low
# supply, and the resistors against the transistors
CROSSINGS = (
    ("ss_reswcs_3v0_m40", "ss", "wcs", 3.0, -40),
    ("ss_reswcs_3v0_125", "ss", "wcs", 3.0, 125),
    ("ff_restyp_3v0_125", "ff", "typ", 3.0, 125),
    ("ff_resbcs_3v0_125", "ff", "bcs", 3.0, 125),
    ("ff_resbcs_3v0_m40", "ff", "bcs", 3.0, -40),
)


def deck(crossing, models):
    name, process, res, vdd, temp = crossing
    with open(DECK) as handle:
        title, body = handle.read().replace("$ROOT", ROOT).split("\n", 1)
    lines = [f"{title} ({name})", f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".include {os.path.join(NETLISTS, cell + '.spice')}" for cell in CELLS]
    return "\n".join(lines) + "\n" + body


def figures(stdout):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", stdout, re.MULTILINE)
        if match:
            found[name] = float(match.group(1))
    least = re.search(r"^least margin: (\S+)", stdout, re.MULTILINE)
    return found, least.group(1) if least else "?"


def load_limits(path=CONFIG):
    """{figure: (min, max)} of the rows on the slave path's benches in signoff/decoder.toml;
    slave_path prints every one of them, code0_error and code31_error as slave_ends does."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    limits = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench in BENCHES and figure in FIGURES:
            limits[figure] = (row.get("min"), row.get("max"))
    missing = [name for name in FIGURES if name not in limits]
    if missing:
        sys.exit(f"{path} has no row for {', '.join(missing)}")
    return limits


def holds(limit, value):
    low, high = limit
    return (low is None or value >= low) and (high is None or value <= high)


def main():
    for cell in CELLS:
        path = os.path.join(NETLISTS, cell + ".spice")
        if not os.path.exists(path):
            sys.exit(f"no extracted netlist {path}: run signoff first")
    limits = load_limits()
    spice.prepare(RUN)
    models = spice.kit_models()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CROSSINGS)) as pool:
        outputs = list(pool.map(lambda c: spice.run(c[0], deck(c, models), RUN), CROSSINGS))
    print("| crossing | " + " | ".join(FIGURES) + " | least margin at |")
    print("|---|" + "---|" * (len(FIGURES) + 1))
    failed = []
    for crossing, stdout in zip(CROSSINGS, outputs):
        found, least = figures(stdout)
        missing = [name for name in FIGURES if name not in found]
        if missing:
            failed.append(f"{crossing[0]}: no {', '.join(missing)}")
            continue
        cells = []
        for name in FIGURES:
            mark = "" if holds(limits[name], found[name]) else " (miss)"
            if mark:
                failed.append(f"{crossing[0]}: {name}")
            cells.append(f"{found[name]:.4g}{mark}")
        print(f"| {crossing[0]} | " + " | ".join(cells) + f" | {least} |")
    if failed:
        sys.exit("crossings that miss or print no figure: " + "; ".join(failed))


if __name__ == "__main__":
    main()
