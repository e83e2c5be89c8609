"""Op-amp candidates on its bench and on a loop stand-in at the seven locked corners (run after make)."""

import concurrent.futures
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECKS = {"opamp": os.path.join(ROOT, "benches", "opamp.sp"),
         "loop": os.path.join(ROOT, "tools", "sizing", "opamp_loop.sp")}
LIMITS = os.path.join(ROOT, "signoff", "decoder.limits.toml")
ARRAY = os.path.join(ROOT, "build", "spice", "master_array.spice")
RUN = os.path.join(ROOT, "build", "sizing", "opamp")
FIGURES = ("gain_db", "ugf_hz", "phase_margin_deg", "supply_shift_mv", "offset_mv", "tail_v",
           "loop_gain_db", "loop_ugf_hz", "loop_margin_deg")

# pair (w, l, fingers a half); tail and bias units (w, l) with their counts, one bias unit
# carrying I_REF; loads (w, l, units a side)
CANDIDATES = {
    "A 10/2 x8, tail 2:1": {"pair": (10, 2, 8), "tail": (10, 5, 2, 1), "load": (5, 10, 2)},
    "B 10/2 x8, tail 1:2": {"pair": (10, 2, 8), "tail": (10, 5, 1, 2), "load": (5, 10, 2)},
    "C 5/5 x4, tail 1:2": {"pair": (5, 5, 4), "tail": (10, 5, 1, 2), "load": (5, 10, 2)},
    "D 5/5 x4, tail 1:3": {"pair": (5, 5, 4), "tail": (10, 5, 1, 3), "load": (5, 10, 2)},
    "E 2.5/10 x4, tail 1:2": {"pair": (2.5, 10, 4), "tail": (10, 5, 1, 2), "load": (5, 10, 2)},
    "F 5/5 x4, tail 1:4": {"pair": (5, 5, 4), "tail": (10, 5, 1, 4), "load": (5, 10, 2)},
    "G 5/10 x2, tail 1:3": {"pair": (5, 10, 2), "tail": (10, 5, 1, 3), "load": (5, 10, 2)},
}


def subcircuit(candidate):
    """Five-transistor OTA: pmos pair on a pmos tail mirrored from IBIAS, nmos mirror load."""
    pw, pl, fingers = candidate["pair"]
    tw, tl, tail_units, bias_units = candidate["tail"]
    lw, ll, loads = candidate["load"]
    lines = [".subckt opamp INP INN OUT IBIAS VDD VSS"]
    for k in range(bias_units):
        lines.append(f"XB{k} IBIAS IBIAS VDD VDD sg13_hv_pmos w={tw}u l={tl}u ng=1 m=1")
    for k in range(tail_units):
        lines.append(f"XT{k} TAIL IBIAS VDD VDD sg13_hv_pmos w={tw}u l={tl}u ng=1 m=1")
    for k in range(fingers):
        lines.append(f"XA{k} DA INP TAIL VDD sg13_hv_pmos w={pw}u l={pl}u ng=1 m=1")
        lines.append(f"XP{k} OUT INN TAIL VDD sg13_hv_pmos w={pw}u l={pl}u ng=1 m=1")
    for k in range(loads):
        lines.append(f"XLA{k} DA DA VSS VSS sg13_hv_nmos w={lw}u l={ll}u ng=1 m=1")
        lines.append(f"XLB{k} OUT DA VSS VSS sg13_hv_nmos w={lw}u l={ll}u ng=1 m=1")
    lines.append(".ends opamp")
    return "\n".join(lines) + "\n"


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["corner"]


def deck(kind, corner, candidate, models):
    with open(DECKS[kind]) as handle:
        title, body = handle.read().replace("$ROOT", ROOT).split("\n", 1)
    body = body.replace("{vdd}", f"{corner['vdd']:g}")
    lines = [title, f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
             f".lib {models}/cornerRES.lib res_{corner['res']}", f".temp {corner['temp']:g}",
             f".include {ARRAY}", subcircuit(candidate)]
    return "\n".join(lines) + "\n" + body


def figures(stdout):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", stdout, re.MULTILINE)
        if match:
            found[name] = float(match.group(1))
    return found


def main():
    if not os.path.exists(ARRAY):
        sys.exit(f"no {ARRAY}: run make first")
    spice.prepare(RUN)
    models = spice.kit_models()
    chosen = sys.argv[1:] or list(CANDIDATES)
    jobs = [(label, corner, kind) for label in chosen for corner in corners() for kind in DECKS]

    def one(job):
        label, corner, kind = job
        name = f"{kind}_{label.split()[0]}_{corner['name']}"
        return figures(spice.run(name, deck(kind, corner, CANDIDATES[label], models), RUN))

    workers = int(os.environ.get("STUDY_WORKERS", "4"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    merged = {}
    for (label, corner, _), found in zip(jobs, results):
        merged.setdefault((label, corner["name"]), {}).update(found)

    print("| candidate | corner | least gain dB | UGF kHz | PM deg | supply shift mV | offset mV | tail V "
          "| loop gain dB | loop UGF kHz | loop PM deg |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for (label, corner), found in merged.items():
        def cell(name, scale=1.0, digits=2):
            return f"{found[name] * scale:.{digits}f}" if name in found else "none"
        print(f"| {label} | {corner} | {cell('gain_db')} | {cell('ugf_hz', 1e-3, 1)} "
              f"| {cell('phase_margin_deg', digits=1)} | {cell('supply_shift_mv', digits=3)} "
              f"| {cell('offset_mv', digits=3)} | {cell('tail_v', digits=3)} | {cell('loop_gain_db')} "
              f"| {cell('loop_ugf_hz', 1e-3, 1)} | {cell('loop_margin_deg', digits=1)} |")


if __name__ == "__main__":
    main()
