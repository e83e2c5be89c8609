"""The decoder's M-2M ladder in ngspice at tt: operating points, two planted faults, Monte Carlo against the hand model."""

import argparse
import math
import os
import shutil
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from loris.model import ladder, mismatch  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

RUN = os.path.join(ROOT, "build", "sizing", "ladder_mc")
IM = 3.2e-6
VGL = 1.72
VHOLD = 1.24
TEMP = 27
GROUPS = (1, 2, 4, 8, 16, 32, 64)
OUTPUTS = ladder.LEGS + (ladder.TERMINATION,)
SERIES = (640, 2)
PARAMETERS = ("ids", "gm", "vdss")


def node(index):
    return f"n{index + 1}"


def circuit(leg, series, termination, opened):
    lines = [f"vgl gl 0 {VGL}", f"vhold hold 0 {VHOLD}", f"iin {node(0)} 0 {IM}"]
    for device in ladder.network(6, leg, series, termination):
        if device.name in opened:
            continue
        size = f"w={device.w}u l={device.l}u ng=1 m=1"
        if device.other is None:
            lines += [f"v{device.name} hold d{device.name} 0",
                      f"x{device.name} d{device.name} gl {node(device.node)} 0 sg13_hv_nmos {size}"]
        else:
            lines.append(f"x{device.name} {node(device.other)} gl {node(device.node)} 0 sg13_hv_nmos {size}")
    return lines


def deck(title, models, seed=None, groups=(1,), opened=(), points=False, leg=ladder.LEG, series=SERIES,
         termination=None):
    section = "mos_tt_mismatch" if seed is not None else "mos_tt"
    lines = [f"* {title}", f".lib {models}/cornerMOShv.lib {section}", f".temp {TEMP}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += circuit(leg, series, termination, opened)
    lines += [".control", "set num_threads=1"]
    outputs = [name for name in OUTPUTS if name not in opened]
    for units in groups:
        lines += [f"alter iin dc = {units * IM}", "op",
                  f"echo legs {units} " + " ".join(f"{name} $&i(v{name})" for name in outputs)]
        if points:
            lines.append(f"echo nodes {units} " + " ".join(f"{node(k)} $&v({node(k)})" for k in range(6)))
            for name in ladder.DEVICES:
                if name not in opened:
                    values = " ".join(f"{parameter} $&@n.x{name}.nsg13_hv_nmos[{parameter}]"
                                      for parameter in PARAMETERS)
                    lines.append(f"echo device {units} {name} {values}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def echoes(stdout):
    """{(tag, units[, device]): {name: value}} from the deck's echo lines."""
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] not in (["legs"], ["nodes"], ["device"]):
            continue
        key = tuple(words[:3]) if words[0] == "device" else tuple(words[:2])
        pairs = words[len(key):]
        if len(pairs) % 2:
            raise RuntimeError(f"cannot read ngspice line {line!r}")
        found[key] = {pairs[k]: float(pairs[k + 1]) for k in range(0, len(pairs), 2)}
    return found


def fractions(found, units, current=IM):
    legs = found.get(("legs", str(units)))
    if legs is None:
        raise RuntimeError(f"no leg currents at W = {units} in the ngspice output")
    return {name: value / (units * current) for name, value in legs.items()}


def setup(folder=RUN):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    spice.prepare(folder)
    return spice.kit_models()


def operating_points(models, folder=RUN):
    """gm/Id of every device at every group, and the W = 1 operating point table."""
    found = echoes(spice.run("op", deck("ladder op points", models, groups=GROUPS, points=True), folder))
    gm_id = {}
    for units in GROUPS:
        row = []
        for name in ladder.DEVICES:
            values = found.get(("device", str(units), name))
            if values is None:
                raise RuntimeError(f"no operating point of {name} at W = {units}")
            row.append(values["gm"] / values["ids"])
        gm_id[units] = tuple(row)
    return found, gm_id


def print_points(found, gm_id):
    voltages = found[("nodes", "1")]
    print(f"Operating points at tt, {TEMP} C, W = 1 ({IM * 1e6:g} uA in), VGL = {VGL} V, drains at {VHOLD} V")
    print("| device | source V | drain V | Id uA | gm/Id 1/V | vds - vdss V |")
    print("|---|---|---|---|---|---|")
    for k, device in enumerate(ladder.network()):
        values = found[("device", "1", device.name)]
        source = voltages[node(device.node)]
        drain = VHOLD if device.other is None else voltages[node(device.other)]
        print(f"| {device.name} | {source:.4f} | {drain:.4f} | {values['ids'] * 1e6:.4f} | {gm_id[1][k]:.2f} "
              f"| {drain - source - values['vdss']:+.4f} |")
    print()
    print("gm/Id 1/V by group (loris.model.ladder.GM_ID_TT):")
    print("GM_ID_TT = {")
    for units in GROUPS:
        print(f"    {units}: (" + ", ".join(f"{value:.2f}" for value in gm_id[units]) + "),")
    print("}")
    if ladder.GM_ID_TT:
        drift = max(abs(a / b - 1) for units in GROUPS for a, b in zip(gm_id[units], ladder.GM_ID_TT[units]))
        print(f"largest difference from the table in loris.model.ladder: {100 * drift:.3f} %")
    print()
    print("Nominal leg fractions against the exact ones (no mismatch)")
    print("| W | worst leg error, % of its fraction | leg | code 31 error, steps |")
    print("|---|---|---|---|")
    exact = ladder.nominal_fractions()
    for units in GROUPS:
        share = fractions(found, units)
        errors = {name: 100 * (share[name] / float(exact[name]) - 1) for name in OUTPUTS}
        worst = max(errors, key=lambda name: abs(errors[name]))
        code31 = 32 * (sum(share[name] for name in ladder.LEGS) - 63 / 64)
        print(f"| {units} | {errors[worst]:+.4f} | {worst} | {code31:+.5f} |")
    print()


def code_share(share, legs):
    return sum(share[name] for name in legs)


def fault_runs(models, healthy, folder=RUN):
    """(fault, code, healthy 32nds, faulted 32nds) for the termination and leg 1/2 opened."""
    rows = []
    for fault, opened, code in (("termination opened", ladder.TERMINATION, 31), ("leg 1/2 opened", "leg_half", 0)):
        text = deck(f"ladder {fault}", models, opened=(opened,))
        share = fractions(echoes(spice.run(f"fault_{opened}", text, folder)), 1)
        legs = [name for name in ladder.code_legs(code) if name != opened]
        rows.append((fault, code, 32 * code_share(healthy, ladder.code_legs(code)), 32 * code_share(share, legs)))
    return rows


def print_faults(rows):
    print("Planted ladder faults at tt, no mismatch, W = 1 (one step = 1/32 of the ladder input)")
    print("| fault | code | healthy, 32nds | faulted, 32nds | change, steps |")
    print("|---|---|---|---|---|")
    for fault, code, before, after in rows:
        print(f"| {fault} | {code} | {before:.5f} | {after:.5f} | {after - before:+.5f} |")
    print()


def sample(models, seeds, folder=RUN):
    """Each output's share of the input in %, one list entry per seed."""
    draws = {name: [] for name in OUTPUTS}
    for seed in seeds:
        share = fractions(echoes(spice.run(f"mc{seed}", deck(f"ladder mc seed {seed}", models, seed=seed), folder)), 1)
        for name in OUTPUTS:
            draws[name].append(100 * share[name])
    return draws


def compare(draws, gm_id, coeffs=None):
    """Rows (name, MC mean, MC sigma, hand sigma) per output in % of the input, then per code in % of its fraction."""
    coeffs = coeffs or mismatch.kit_coefficients("sg13_hv_nmos")
    gm_id = dict(zip(ladder.DEVICES, gm_id))
    hand = ladder.leg_sigma_pct(1, gm_id, coeffs)
    legs = [(name, statistics.mean(draws[name]), statistics.stdev(draws[name]), hand[name]) for name in OUTPUTS]
    codes = []
    for code in (0, 15, 16, 31):
        values = [code_share(dict(zip(OUTPUTS, row)), ladder.code_legs(code)) for row in zip(*draws.values())]
        mean = statistics.mean(values)
        codes.append((code, mean, 100 * statistics.stdev(values) / mean, ladder.code_sigma_pct(code, gm_id, coeffs)))
    return legs, codes


def print_comparison(legs, codes, samples):
    nominal = ladder.nominal_fractions()
    print(f"Monte Carlo at tt, W = 1, seeds 1 to {samples} (mos_tt_mismatch), against the hand model")
    print("| leg | nominal % of input | MC mean % | MC sigma % | hand sigma % | MC / hand |")
    print("|---|---|---|---|---|---|")
    for name, mean, sigma, hand in legs:
        print(f"| {name} | {100 * float(nominal[name]):.4f} | {mean:.4f} | {sigma:.4f} | {hand:.4f} "
              f"| {sigma / hand:.3f} |")
    print()
    print("| code | MC mean, 32nds | MC sigma, % of the fraction | hand | MC / hand |")
    print("|---|---|---|---|---|")
    for code, mean, sigma, hand in codes:
        print(f"| {code} | {0.32 * mean:.4f} | {sigma:.4f} | {hand:.4f} | {sigma / hand:.3f} |")
    print()


def main():
    parser = argparse.ArgumentParser(description="M-2M ladder: op points, faults and Monte Carlo at tt")
    parser.add_argument("--samples", type=int, default=100)
    args = parser.parse_args()
    if args.samples < 2:
        sys.exit("at least two samples")
    models = setup()
    found, gm_id = operating_points(models)
    print_points(found, gm_id)
    print_faults(fault_runs(models, fractions(found, 1)))
    legs, codes = compare(sample(models, range(1, args.samples + 1)), gm_id[1])
    print_comparison(legs, codes, args.samples)
    worst = max((sigma / hand for _, _, sigma, hand in legs), key=lambda ratio: abs(math.log(ratio)))
    print(f"worst MC / hand over the legs: {worst:.3f}")
    if not 1 / 1.3 <= worst <= 1.3:
        sys.exit("the hand model and the Monte Carlo differ by more than 30 %")


if __name__ == "__main__":
    main()
