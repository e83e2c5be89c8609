"""Build a cell's GDS, intent JSON and netlist: python3 -m loris.build CELL OUTDIR."""

import importlib.util
import os
import sys

from . import array, bias, compose, diffpair, ladder, logic, mirrors, opamp, resistors, switches

GENERATORS = {"array": array.build, "mirrors": mirrors.build, "switches": switches.build,
              "ladder": ladder.build, "diffpair": diffpair.build, "opamp": opamp.build,
              "resistors": resistors.build, "bias": bias.build, "rail_caps": bias.build_caps, "compose": compose.build,
              "logic": logic.build}


def load_cell(name, root="."):
    path = os.path.join(root, "cells", name + ".py")
    if not os.path.exists(path):
        raise SystemExit(f"no cell description {path}")
    spec = importlib.util.spec_from_file_location("cell_" + name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m loris.build CELL OUTDIR")
    name, folder = argv
    cell = load_cell(name)
    generator = getattr(cell, "GENERATOR", "array")
    if generator not in GENERATORS:
        raise SystemExit(f"cell {name}: unknown generator {generator!r}")

    os.makedirs(os.path.join(folder, "gds"), exist_ok=True)
    os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
    GENERATORS[generator](cell.DESCRIPTION,
                          gds=os.path.join(folder, "gds", name + ".gds"),
                          spice=os.path.join(folder, "spice", name + ".spice"),
                          intent=os.path.join(folder, "gds", name + ".json"),
                          ports=cell.PORTS)


if __name__ == "__main__":
    main(sys.argv[1:])
