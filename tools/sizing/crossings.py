"""A bench once at corner crossings outside the lock, on signoff's extracted netlists, against its rows."""

import concurrent.futures
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NETLISTS = os.path.join(ROOT, "build", "signoff", "decoder", "netlists")
CONFIG = os.path.join(ROOT, "signoff", "decoder.toml")


def deck(path, cells, crossing, models):
    name, process, res, vdd, temp = crossing
    with open(path) as handle:
        title, body = handle.read().replace("$ROOT", ROOT).split("\n", 1)
    lines = [f"{title} ({name})", f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".include {os.path.join(NETLISTS, cell + '.spice')}" for cell in cells]
    return "\n".join(lines) + "\n" + body


def figures(stdout, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", stdout, re.MULTILINE)
        if match:
            found[name] = float(match.group(1))
    return found


def load_limits(names, benches, path=CONFIG):
    """{figure: (min, max)} of the rows on `benches` in signoff/decoder.toml; a figure with
    no row stops the tool."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    limits = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench in benches and figure in names and "samples" not in row:
            limits[figure] = (row.get("min"), row.get("max"))
    missing = [name for name in names if name not in limits]
    if missing:
        sys.exit(f"{path} has no row for {', '.join(missing)}")
    return limits


def holds(limit, value):
    low, high = limit
    return (low is None or value >= low) and (high is None or value <= high)


def run(deck_path, cells, names, benches, crossings, folder, note=None):
    """Print a table of `names` at every crossing and exit non-zero on a miss or a missing
    figure; `note`, where given, reads one more column from each run's output."""
    for cell in cells:
        path = os.path.join(NETLISTS, cell + ".spice")
        if not os.path.exists(path):
            sys.exit(f"no extracted netlist {path}: run signoff first")
    limits = load_limits(names, benches)
    spice.prepare(folder)
    models = spice.kit_models()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(crossings)) as pool:
        outputs = list(pool.map(lambda c: spice.run(c[0], deck(deck_path, cells, c, models), folder),
                                crossings))
    table(crossings, outputs, names, limits, note)


def table(crossings, outputs, names, limits, note=None):
    """Print `names` (and `note` of each output) a crossing a line, each figure against its
    limit where it has one; exit non-zero on a miss or a missing figure."""
    extra = " least margin at |" if note else ""
    print("| crossing | " + " | ".join(names) + " |" + extra)
    print("|---|" + "---|" * (len(names) + (1 if note else 0)))
    failed = []
    for crossing, stdout in zip(crossings, outputs):
        found = figures(stdout, names)
        missing = [name for name in names if name not in found]
        if missing:
            failed.append(f"{crossing[0]}: no {', '.join(missing)}")
            continue
        cells_text = []
        for name in names:
            mark = "" if name not in limits or holds(limits[name], found[name]) else " (miss)"
            if mark:
                failed.append(f"{crossing[0]}: {name}")
            cells_text.append(f"{found[name]:.4g}{mark}")
        tail = f" {note(stdout)} |" if note else ""
        print(f"| {crossing[0]} | " + " | ".join(cells_text) + " |" + tail)
    if failed:
        sys.exit("crossings that miss or print no figure: " + "; ".join(failed))
