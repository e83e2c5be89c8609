"""I_REF drift of R_R in ngspice (the kit's rppd and rhigh) against loris.model.drift; run from the project root."""

import os
import sys

sys.path.insert(0, os.getcwd())
from loris.model import drift  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

TOLERANCE_PCT = 0.05
FOLDER = "build/hand_models/drift"


def chain(name, geometry):
    lines, node = [f"v{name} x_{name} 0 {drift.V_REF}"], f"x_{name}"
    pieces = [segment for segment in geometry.segments for _ in range(segment.count)]
    for k, segment in enumerate(pieces):
        below = f"lo_{name}" if k == len(pieces) - 1 else f"{name}{k + 1}"
        lines.append(f"x{name}{k} {node} {below} VSS {segment.device} w={segment.w:g}u l={segment.l:.4f}u "
                     f"b={segment.bends} m=1")
        node = below
    lines.append(f"vlo_{name} lo_{name} 0 0")
    return lines


def deck(corner, geometries, kit_models):
    lines = [f"* drift check, res_{corner}", f".lib {kit_models}/cornerRES.lib res_{corner}", "vss VSS 0 0"]
    for name, geometry in geometries.items():
        lines += chain(name, geometry)
    lines += [".control", "set num_threads=1", "foreach t -40 27 125", "option temp=$t", "op"]
    lines += ["echo current $t " + " ".join(f"{name} $&i(vlo_{name})" for name in geometries), "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, geometries):
    path = f"drift_{corner}"
    stdout = spice.run(path, deck(corner, geometries, spice.kit_models()), FOLDER)
    currents = {}
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] == ["current"]:
            temp = float(words[1])
            for k in range(2, len(words), 2):
                currents[(words[k], temp)] = float(words[k + 1])
    if len(currents) != len(geometries) * len(drift.TEMPERATURES):
        sys.exit(f"ngspice printed {len(currents)} currents for {path}, expected {len(geometries) * 3}")
    return currents


def main():
    spice.prepare(FOLDER)
    kit = drift.load_kit()
    chosen = drift.chosen_geometry(kit)
    geometries = {"chosen": chosen, "plain": drift.geometry_for(0.0, kit, grid=0.005)}
    print(f"chosen R_R: {chosen.describe()}, rhigh share {100 * drift.rhigh_share(chosen, kit):.2f} % at typ, 27 C")
    print("| R_R | res | I_REF 27 C uA (ngspice) | model | spread % (ngspice) | model | difference |")
    print("|---|---|---|---|---|---|---|")
    failed = False
    for corner in drift.RES_CORNERS:
        currents = simulate(corner, geometries)
        for name, geometry in geometries.items():
            values = [currents[(name, t)] for t in drift.TEMPERATURES]
            simulated = 100 * (max(values) - min(values)) / currents[(name, 27.0)]
            model = drift.spread_pct(geometry, corner, kit)
            failed |= abs(simulated - model) > TOLERANCE_PCT
            print(f"| {'rppd + rhigh' if name == 'chosen' else 'all rppd'} | {corner} | {currents[(name, 27.0)] * 1e6:.4f}"
                  f" | {drift.i_ref(geometry, 27.0, corner, kit) * 1e6:.4f} | {simulated:.4f} | {model:.4f}"
                  f" | {simulated - model:+.4f} |")
    if failed:
        sys.exit(f"model and ngspice differ by more than {TOLERANCE_PCT} % somewhere")


if __name__ == "__main__":
    main()
