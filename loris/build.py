"""Build a cell's views: `python3 -m loris.build CELL OUTDIR` writes OUTDIR/gds/CELL.gds,
OUTDIR/gds/CELL.json (the intent the checks read) and OUTDIR/spice/CELL.spice."""

import importlib.util
import os
import sys

from . import array, mirrors

GENERATORS = {"array": array.build, "mirrors": mirrors.build}


def load_cell(name, root="."):
    path = os.path.join(root, "cells", name + ".py")
    if not os.path.exists(path):
        raise SystemExit(f"no cell description {path}")
    spec = importlib.util.spec_from_file_location("cell_" + name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m loris.build CELL OUTDIR")
    name, out = argv
    mod = load_cell(name)
    generator = getattr(mod, "GENERATOR", "array")
    if generator not in GENERATORS:
        raise SystemExit(f"cell {name}: unknown generator {generator!r}")
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "spice"), exist_ok=True)
    GENERATORS[generator](mod.DESCRIPTION,
                          gds=os.path.join(out, "gds", name + ".gds"),
                          spice=os.path.join(out, "spice", name + ".spice"),
                          intent=os.path.join(out, "gds", name + ".json"),
                          ports=mod.PORTS)


if __name__ == "__main__":
    main(sys.argv[1:])
