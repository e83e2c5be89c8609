"""Schematic study of the 4:1 PMOS mirrors (simple, cascode, Wilson) at the locked corners."""

import argparse
import os
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUN = os.path.join(ROOT, "build", "sizing", "mirror_study")
sys.path.insert(0, ROOT)

import spice  # noqa: E402
from loris.build import load_cell  # noqa: E402
from loris.model import supply  # noqa: E402
from loris.model.mirror import VREF  # noqa: E402

IM = 3.2e-6
CELL = load_cell("mirror_cascode", ROOT).DESCRIPTION
BOTTOM = (CELL["bottom"]["w"], CELL["bottom"]["l"])
TOP = (CELL["top"]["w"], CELL["top"]["l"])
KINDS = ("simple", "cascode", "wilson")

CORNERS = [(c.name, c.process, c.vdd, c.temp) for c in supply.load_limits()[0]]


def unit(name, d, g, s, b, size):
    w, l = size
    return f"{name} {d} {g} {s} {b} sg13_hv_pmos w={w:g}u l={l:g}u ng=1 m=1"


def device(prefix, units, d, g, s, b, size):
    return [unit(f"{prefix}_{k}", d, g, s, b, size) for k in range(units)]


def subcircuits(bottom, top):
    """The three mirrors, input side four units, output side one; top wells on their sources."""
    simple = [".subckt mirror_simple in out vdd"]
    simple += device("xm1", 4, "in", "in", "vdd", "vdd", bottom)
    simple += device("xm2", 1, "out", "in", "vdd", "vdd", bottom)
    cascode = [".subckt mirror_cascode_sch in out vdd"]
    cascode += device("xm1", 4, "na", "na", "vdd", "vdd", bottom)
    cascode += device("xm2", 1, "nb", "na", "vdd", "vdd", bottom)
    cascode += device("xm3", 4, "in", "in", "na", "na", top)
    cascode += device("xm4", 1, "out", "in", "nb", "nb", top)
    wilson = [".subckt mirror_wilson_sch in out vdd"]
    wilson += device("xm1", 4, "nx", "ny", "vdd", "vdd", bottom)
    wilson += device("xm2", 1, "ny", "ny", "vdd", "vdd", bottom)
    wilson += device("xm4", 4, "in", "in", "nx", "nx", top)
    wilson += device("xm3", 1, "out", "in", "ny", "ny", top)
    return simple + [".ends"] + cascode + [".ends"] + wilson + [".ends"]


NAMES = {"simple": "mirror_simple", "cascode": "mirror_cascode_sch", "wilson": "mirror_wilson_sch"}


def deck(tag, process, vdd, temp, models, seed=None, copies=1, bottom=BOTTOM, top=TOP):
    """One corner; with a seed, `copies` independent copies of each mirror with mismatch, at one point."""
    section = f"mos_{process}_mismatch" if seed is not None else f"mos_{process}"
    lines = [f"* mirror study {process} {vdd} {temp}", f".lib {models}/cornerMOShv.lib {section}",
             f".temp {temp}", f".param vdd={vdd}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += subcircuits(bottom, top)
    lines += [".option reltol=1e-6 abstol=1e-15", "vdd vdd 0 {vdd}", f"vout hold 0 {VREF}",
              "vin iset 0 0 ac 1"]
    for kind in KINDS:
        for c in range(copies):
            name = f"{kind}{c}" if seed is not None else kind
            lines += [f"x{name} in_{name} out_{name} vdd {NAMES[kind]}",
                      f"v{name} out_{name} hold 0",
                      f"g{name} in_{name} 0 iset 0 1"]
    lines += [".control", "set num_threads=1", f"alter vin dc = {4 * IM}", "op"]
    if seed is not None:
        for kind in KINDS:
            for c in range(copies):
                lines.append(f"echo op {kind}{c} iout $&i(v{kind}{c}) vin $&v(in_{kind}{c})")
    else:
        for kind in KINDS:
            lines.append(f"echo op {kind} iout $&i(v{kind}) vin $&v(in_{kind})")
    if seed is None:
        lines += [f"dc vout 0.5 {vdd - 0.5:.3f} 0.01", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {tag}_vout.txt " + " ".join(f"i(v{kind})" for kind in KINDS),
                  "dc vin 1e-6 20e-6 0.25e-6",
                  f"wrdata {tag}_iin.txt " + " ".join(f"i(v{kind})" for kind in KINDS),
                  f"alter vin dc = {4 * IM}", "ac dec 20 1k 1g",
                  f"wrdata {tag}_ac.txt " + " ".join(f"mag(i(v{kind}))" for kind in KINDS)]
        for supply in (3.0, 3.6):
            lines += [f"alter vdd dc = {supply}", "op"]
            for kind in KINDS:
                lines.append(f"echo vdd{supply} {kind} iout $&i(v{kind})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def echoes(stdout, tag):
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            found[words[1]] = {words[k]: float(words[k + 1]) for k in range(2, len(words), 2)}
    return found


def table(path):
    with open(path) as handle:
        head = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    return head, rows


def error_pct(iout, iin):
    return 100 * (abs(iout) / (iin / 4) - 1)


def bandwidth(rows, column):
    """-3 dB frequency and peaking of a transfer magnitude from an AC table."""
    low = rows[0][column]
    peak = max(row[column] for row in rows) / low
    edge = next((row[0] for row in rows if row[column] < low / 2 ** 0.5), float("inf"))
    return edge, peak


def study(models, folder, samples):
    print("| corner | mirror | error at 1.2 V % | error 1 to 20 uA, worst % | error, VDD 3.0 to 3.6 V % "
          "| R_out GOhm | 1 % knee V | V(IN) V | f-3dB MHz | peaking |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for name, process, vdd, temp in CORNERS:
        out = spice.run(name, deck(name, process, vdd, temp, models), folder)
        ops = echoes(out, "op")
        head, sweep = table(os.path.join(folder, name + "_vout.txt"))
        input_head, input_sweep = table(os.path.join(folder, name + "_iin.txt"))
        ac_head, ac = table(os.path.join(folder, name + "_ac.txt"))
        supply = {v: echoes(out, f"vdd{v}") for v in (3.0, 3.6)}
        for kind in KINDS:
            column = head.index(f"i(v{kind})")
            vout = [row[0] for row in sweep]
            iout = [abs(row[column]) for row in sweep]
            low = min(range(len(vout)), key=lambda j: abs(vout[j] - (VREF - 0.2)))
            high = min(range(len(vout)), key=lambda j: abs(vout[j] - (VREF + 0.2)))
            rout = (vout[high] - vout[low]) / (iout[low] - iout[high])
            knee = next((vout[j] for j in range(len(vout)) if iout[j] < 0.99 * iout[0]), vout[-1])
            input_column = input_head.index(f"i(v{kind})")
            worst = max((error_pct(row[input_column], row[0]) for row in input_sweep), key=abs)
            change = error_pct(supply[3.6][kind]["iout"], 4 * IM) - error_pct(supply[3.0][kind]["iout"], 4 * IM)
            edge, peak = bandwidth(ac, ac_head.index(f"mag(i(v{kind}))"))
            print(f"| {name} | {kind} | {error_pct(ops[kind]['iout'], 4 * IM):+.5f} | {worst:+.4f} | {change:+.5f} "
                  f"| {rout / 1e9:.3g} | {knee:.2f} | {ops[kind]['vin']:.3f} | {edge / 1e6:.2f} | {peak:.3f} |")
    errors = monte_carlo(models, folder, samples)
    print()
    print(f"| mirror | mean % ({samples} copies, tt, seed 1) | sigma % |")
    print("|---|---|---|")
    for kind in KINDS:
        print(f"| {kind} | {statistics.mean(errors[kind]):+.4f} | {statistics.stdev(errors[kind]):.4f} |")


def monte_carlo(models, folder, copies, seed=1):
    """Ratio errors of `copies` independent copies of each mirror at tt, in one run."""
    out = spice.run(f"mc{seed}", deck(f"mc{seed}", "tt", 3.3, 27, models, seed=seed, copies=copies), folder)
    ops = echoes(out, "op")
    return {kind: [error_pct(ops[f"{kind}{c}"]["iout"], 4 * IM) for c in range(copies)] for kind in KINDS}


def main():
    parser = argparse.ArgumentParser(description="4:1 PMOS mirror study on the kit's models")
    parser.add_argument("--samples", type=int, default=40)
    args = parser.parse_args()
    study(spice.kit_models(), spice.prepare(RUN), args.samples)


if __name__ == "__main__":
    main()
