"""The ladder unit M against headroom, division error and area at the seven locked corners."""

import concurrent.futures
import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from loris.model import drift, headroom, ladder, mismatch, supply  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import stack_probe  # noqa: E402
from stack_probe import GROUPS, mos  # noqa: E402
from unit_char import knee_voltage  # noqa: E402

RUN = os.path.join(ROOT, "build", "sizing", "ladder_study")
CANDIDATES = ((320, 2), (160, 2), (240, 3), (160, 1), (480, 3))
FINGER = 20
PROBE_FINGER = 10
VGL_SCAN = (1.5, 2.0, 0.02)
JOBS = 4
MARGIN_FLOOR = 0.050
CODE_LIMIT = 0.25
KNEE_STEP = 0.005
CODE_STEP = 0.1
RAMP_EDGE = 0.1
# reltol is tightened because the default leaves 0.1 % in the branch currents. rshunt gives VGM,
# fed only by the servo's current sources, a DC path; without it gmin stepping fails at -40 C and
# source stepping returns VGM near 1e10 V.
TOLERANCES = ".option reltol=1e-6 rshunt=1e14"
SERVO_TOLERANCE = 1e-4
INPUT_TOLERANCE = 0.05
SHARE_TOLERANCE = 1e-3
REFERENCE_TOLERANCE = 1e-4
REPEATED = False
FORM_CORNER = "ss_resbcs_3v0_125"
REPLICA = 4
BESIDE_ARRAY = 50000 - 27178

OUTPUTS = headroom.LEGS + ("termination",)
LEG_INSTANCES = [f"xleg{k}" for k in range(len(headroom.LEGS))] + ["xterm"]
SENSES = [f"vleg{k}" for k in range(len(headroom.LEGS))] + ["vlegt"]
MASTER_SWITCH = {"master switch": "xms64"}
LADDER = {f"leg {name}": f"xleg{k}" for k, name in enumerate(headroom.LEGS)} | {"termination": "xterm"}
SWITCHES = {f"switch {name}": f"xsp{k}" for k, name in enumerate(headroom.LEGS)} | {"switch termination": "xst"}
SATURATED = MASTER_SWITCH | LADDER | SWITCHES
MOVED = MASTER_SWITCH | LADDER
NODES = {"unit drain": "U64", "ladder input": "MS", "leg drain": "LD0"}
MODEL_NAMES = dict(zip(ladder.LEGS + (ladder.TERMINATION,), LEG_INSTANCES))
MODEL_NAMES.update({name: f"xser{k}" for k, name in enumerate(ladder.SERIES)})


def tag(candidate, finger=FINGER):
    w, l = candidate
    return f"m{w:g}x{l:g}" + ("" if finger == FINGER else f"f{finger:g}")


def stem_of(candidate, corner, kind, finger=FINGER, repeated=False):
    return f"{tag(candidate, finger)}{'_units' if repeated else ''}_{corner.name}_{kind}"


def scan_points():
    start, stop, step = VGL_SCAN
    return [round(start + k * step, 6) for k in range(int(round((stop - start) / step)) + 1)]


def shared_lines(corner, geometry, models, vgl):
    """Supplies, biases, R_R and the replica servo, taken from the stack probe's deck."""
    lines = stack_probe.deck(corner, geometry, models).splitlines()
    last = next(k for k, line in enumerate(lines) if line.startswith("fb "))
    body = lines[1:last + 1]
    if sum(line.startswith("vvgl ") for line in body) != 1 or not any(line.startswith("vlo ") for line in body):
        raise RuntimeError("the stack probe's deck no longer has the VGL source and R_R's sense source")
    return [f"vvgl VGL 0 {vgl:g}" if line.startswith("vvgl ") else line for line in body]


def ladder_device(name, drain, source, w, l, finger, repeated):
    """One ladder device of width w, drawn as one-finger units of `finger` um."""
    count = int(round(w / finger))
    if abs(count * finger - w) > 1e-9:
        raise ValueError(f"{w:g} um is not a whole number of {finger:g} um units")
    if repeated:
        return [mos(f"{name}_{j}" if j else name, drain, "VGL", source, finger, l, 1) for j in range(count)]
    return [mos(name, drain, "VGL", source, w, l, count)]


def bit_gate(node, bit):
    # a gate that jumps by VBL makes every warm sweep point fall back to gmin stepping, so each bit
    # ramps over the middle of the code interval and only whole codes are read
    def bit_of(code):
        return f"(floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))"

    whole = "floor(v(CODE))"
    ramp = f"min(1, max(0, {1 / (1 - 2 * RAMP_EDGE):g} * (v(CODE) - {whole} - {RAMP_EDGE:g})))"
    value = f"((1 - {ramp}) * {bit_of(whole)} + {ramp} * {bit_of(f'({whole} + 1)')})"
    return [f"bp{node} GP{node} 0 V = v(VBL) * {value}", f"bq{node} GQ{node} 0 V = v(VBL) * (1 - {value})"]


def circuit(corner, geometry, models, candidate, vgl, finger=FINGER, repeated=False):
    w, l = candidate
    unit = headroom.GEOMETRY["unit"]
    master_w, master_l, _ = headroom.GEOMETRY["master_switch"]
    element_w, element_l, _ = headroom.GEOMETRY["leg_switch"]
    lines = [f"* ladder study {tag(candidate, finger)}, {corner.name}"]
    lines += shared_lines(corner, geometry, models, vgl)
    lines += ["vcode CODE 0 31", "vsel SEL 0 1"]

    # master groups, group 1 or 64 into the ladder
    gates = {1: ("1 - v(SEL)", "v(SEL)"), 64: ("v(SEL)", "1 - v(SEL)")}
    for k in GROUPS:
        lines += [mos(f"xu{k}_{j}", f"U{k}", "VGM", "VSS", *unit) for j in range(k)]
        ladder_side, dump_side = gates.get(k, ("0", "1"))
        lines += [f"bgm{k} GM{k} 0 V = v(VBM) * ({ladder_side})", f"bgd{k} GD{k} 0 V = v(VBM) * ({dump_side})",
                  mos(f"xms{k}", "MSI", f"GM{k}", f"U{k}", master_w * k / 64, master_l, k),
                  mos(f"xmd{k}", "DUMP", f"GD{k}", f"U{k}", master_w * k / 64, master_l, k)]
    lines.append("vin MSI MS 0")

    # ladder, leg switch triples on the code's bits
    count = len(headroom.LEGS)
    for k in range(count):
        source = "MS" if k == 0 else f"N{k}"
        lines += ladder_device(f"xleg{k}", f"LG{k}", source, w, l, finger, repeated)
        lines.append(f"vleg{k} LD{k} LG{k} 0")
        if k + 1 < count:
            lines += ladder_device(f"xser{k}", f"N{k + 1}", source, 2 * w, l, finger, repeated)
            lines += bit_gate(k, count - 2 - k)
            on, off = f"GP{k}", f"GQ{k}"
        else:
            on, off = "VBL", "VSS"
        elements = 32 // 2 ** k
        for side, drain, gate in (("p", "IOUTP", on), ("n", "IOUTN", "VSS"), ("d", "DUMP", off)):
            lines.append(mos(f"xs{side}{k}", drain, gate, f"LD{k}", element_w * elements, element_l, elements))
    lines += ladder_device("xterm", "LGT", f"N{count - 1}", w, l, finger, repeated)
    lines += ["vlegt LDT LGT 0", mos("xst", "DUMP", "VBL", "LDT", element_w, element_l, 1)]

    lines += [".nodeset v(VGM)=1.0", TOLERANCES]
    return lines


def settled(stem, ratios):
    if any(abs(ratio / REPLICA - 1) > SERVO_TOLERANCE for ratio in ratios):
        raise RuntimeError(f"{stem}: the replica servo did not settle, I(R) / I(R_R) is not {REPLICA}")


def knee(corner, geometry, models):
    """The unit's 1 % knee against its current at 1.65 V, on the corner's VGM."""
    stem = f"knee_{corner.name}"
    lines = [f"* unit knee, {corner.name}"] + shared_lines(corner, geometry, models, headroom.BIAS["VGL"])
    lines += [mos("xknee", "KD", "VGM", "VSS", *headroom.GEOMETRY["unit"]), f"vknee KD 0 {headroom.IOUT}",
              ".nodeset v(VGM)=1.0", TOLERANCES, ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"dc vknee 0 {headroom.IOUT} {KNEE_STEP}",
              f"wrdata {stem}.txt i(vknee) i(vrep) i(vlo)", ".endc", ".end"]
    spice.run(stem, "\n".join(lines) + "\n", RUN)
    rows = columns(os.path.join(RUN, stem + ".txt"), 3)
    settled(stem, [row[2] / row[3] for row in rows])
    drain, current = [row[0] for row in rows], [-row[1] for row in rows]
    if abs(drain[-1] - headroom.IOUT) > 1e-6 or not current[-1] > 0:
        raise RuntimeError(f"{stem}: the knee sweep does not end at {headroom.IOUT} V with the unit conducting")
    return knee_voltage(drain, current, current[-1])


def parameter(instance, name):
    return f"@n.{instance}.nsg13_hv_nmos[{name}]"


def scan_deck(corner, geometry, models, candidate, finger=FINGER, repeated=False):
    start, stop, step = VGL_SCAN
    vectors = [parameter(instance, name) for instance in MOVED.values() for name in ("vds", "vdss")]
    vectors += ["i(vrep)", "i(vlo)"]
    lines = circuit(corner, geometry, models, candidate, start, finger, repeated)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), f"dc vvgl {start:g} {stop:g} {step:g}",
              f"wrdata {stem_of(candidate, corner, 'scan', finger)}.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main_deck(corner, geometry, models, candidate, vgl, finger=FINGER, repeated=False):
    currents = ["i(vin)", "i(voutp)"] + [f"i({sense})" for sense in SENSES]
    stem = stem_of(candidate, corner, "main", finger, repeated)
    lines = circuit(corner, geometry, models, candidate, vgl, finger, repeated)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"echo node {key.replace(' ', '_')} $&v({net})" for key, net in NODES.items()]
    lines += [f"echo device {key.replace(' ', '_')} $&{parameter(instance, 'vds')} $&{parameter(instance, 'vdss')}"
              for key, instance in SATURATED.items()]
    lines += ["echo reference $&i(vlo)", "echo servo 64 $&i(vrep) $&i(vlo)", f"dc vcode 0 31 {CODE_STEP:g}",
              f"wrdata {stem}_w64.txt " + " ".join(currents), "alter vsel dc = 0", "op",
              "echo servo 1 $&i(vrep) $&i(vlo)"]
    lines += [f"echo point {model} $&{parameter(instance, 'ids')} $&{parameter(instance, 'gm')}"
              for model, instance in MODEL_NAMES.items()]
    lines += [f"dc vcode 0 31 {CODE_STEP:g}", f"wrdata {stem}_w1.txt " + " ".join(currents), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(path, count):
    """Rows of a wrdata file with its scale and `count` vectors."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RuntimeError(f"no ngspice data file {path}: {error}") from None
    if not lines or len(lines[0]) != count + 1:
        raise RuntimeError(f"{path}: expected a header of {count + 1} columns")
    rows = [[float(value) for value in line] for line in lines[1:]]
    if not rows or any(len(row) != count + 1 for row in rows):
        raise RuntimeError(f"{path}: a row is short or the file is empty")
    return rows


def scan(corner, geometry, models, candidate):
    stem = stem_of(candidate, corner, "scan")
    spice.run(stem, scan_deck(corner, geometry, models, candidate), RUN)
    rows = columns(os.path.join(RUN, stem + ".txt"), 2 * len(MOVED) + 2)
    points = scan_points()
    if len(rows) != len(points) or any(abs(row[0] - vgl) > 1e-6 for row, vgl in zip(rows, points)):
        raise RuntimeError(f"{stem}: the VGL sweep does not match its grid")
    settled(stem, [row[-2] / row[-1] for row in rows])
    return {key: [row[1 + 2 * k] - row[2 + 2 * k] for row in rows] for k, key in enumerate(MOVED)}


def sweep(path, ideal):
    """Code errors in steps and each output's share error in % of its ideal, at code 31."""
    rows = [row for row in columns(path, 2 + len(SENSES)) if abs(row[0] - round(row[0])) < 1e-6]
    if [round(row[0]) for row in rows] != list(range(32)):
        raise RuntimeError(f"{path}: the code sweep does not run 0 to 31")
    errors = []
    for row in rows:
        code, supplied, out = row[0], -row[1], -row[2]
        if not supplied > 0 or out < 0:
            raise RuntimeError(f"{path}: ladder input {supplied} A or output {out} A has the wrong sign")
        if abs(sum(row[3:]) / supplied - 1) > SHARE_TOLERANCE:
            raise RuntimeError(f"{path}: the legs do not add up to the ladder input at code {code:g}")
        errors.append(32 * out / supplied - (round(code) + 0.5))
    last = rows[-1]
    shares = {output: 100 * (last[3 + k] / -last[1] / ideal[output] - 1) for k, output in enumerate(OUTPUTS)}
    return errors, shares, -last[1]


def worst(values):
    """(index, value) of the greatest |value|; the first such on a tie."""
    if not values:
        raise ValueError("nothing to pick from")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return index, values[index]


def least(margins):
    """(device, margin) of the least margin; the first such on a tie."""
    if not margins:
        raise ValueError("no margins")
    return min(margins.items(), key=lambda item: item[1])


def simulate(corner, geometry, models, knee_at, candidate, vgl, finger=FINGER, repeated=False):
    stem = stem_of(candidate, corner, "main", finger, repeated)
    stdout = spice.run(stem, main_deck(corner, geometry, models, candidate, vgl, finger, repeated), RUN)
    nodes, devices, points, reference, servo = {}, {}, {}, None, {}
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] == ["node"] and len(words) == 3:
            nodes[words[1].replace("_", " ")] = float(words[2])
        elif words[:1] == ["device"] and len(words) == 4:
            devices[words[1].replace("_", " ")] = float(words[2]) - float(words[3])
        elif words[:1] == ["point"] and len(words) == 4:
            points[words[1]] = float(words[3]) / float(words[2])
        elif words[:1] == ["reference"] and len(words) == 2:
            reference = float(words[1])
        elif words[:1] == ["servo"] and len(words) == 4:
            servo[int(words[1])] = float(words[2]) / float(words[3])
    if set(nodes) != set(NODES) or set(devices) != set(SATURATED) or set(points) != set(MODEL_NAMES) \
            or reference is None or set(servo) != {1, 64}:
        raise RuntimeError(f"{stem}: ngspice did not print every node, device and operating point")
    settled(stem, servo.values())

    margins = {"unit": nodes["unit drain"] - knee_at} | devices

    exact = ladder.nominal_fractions(leg=candidate)
    ideal = {output: float(exact[model]) for output, model in zip(OUTPUTS, ladder.LEGS + (ladder.TERMINATION,))}
    result = {"nodes": nodes, "knee": knee_at, "margins": margins, "gm_id": points, "i_ref": reference}
    for units, suffix in ((64, "w64"), (1, "w1")):
        errors, shares, supplied = sweep(os.path.join(RUN, f"{stem}_{suffix}.txt"), ideal)
        if abs(supplied / (units * reference) - 1) > INPUT_TOLERANCE:
            raise RuntimeError(f"{stem}: {supplied * 1e6:.3f} uA into the ladder at W = {units}")
        result[units] = {"errors": errors, "shares": shares, "input": supplied}
    return result


def run_all(jobs, function):
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(function, *arguments) for key, arguments in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def choose_vgl(scans, corners):
    """The scan point of greatest least margin over the VGL-moved devices at every corner; the lowest on a tie."""
    points = scan_points()
    scores = [min(min(scans[corner.name][key][k] for key in MOVED) for corner in corners)
              for k in range(len(points))]
    best = max(range(len(points)), key=lambda k: scores[k])
    return points[best], scores[best]


def form_check(corners, geometry, models, knees):
    """Largest differences between repeated one-finger units and one instance with ng = units."""
    corner = next(c for c in corners if c.name == FORM_CORNER)
    jobs = {(candidate, repeated): (corner, geometry, models, knees[corner.name], candidate, headroom.BIAS["VGL"],
                                    FINGER, repeated)
            for candidate in CANDIDATES for repeated in (False, True)}
    found = run_all(jobs, simulate)
    rows = []
    for candidate in CANDIDATES:
        fingers, units = found[(candidate, False)], found[(candidate, True)]
        margin = max(abs(fingers["margins"][key] - units["margins"][key]) for key in fingers["margins"])
        share = max(abs(fingers[w]["shares"][output] - units[w]["shares"][output]) for w in (1, 64)
                    for output in OUTPUTS)
        code = max(abs(a - b) for w in (1, 64) for a, b in zip(fingers[w]["errors"], units[w]["errors"]))
        rows.append((candidate, margin, share, code))
    return corner, rows


def probe_check(corners, geometry, models, knees):
    """Largest margin difference between the stack probe's own deck and this study's at the probe's sizes."""
    def probe(corner):
        stdout = spice.run(f"probe_{corner.name}", stack_probe.deck(corner, geometry, models), RUN)
        found = {}
        for line in stdout.splitlines():
            words = line.split()
            if words[:1] == ["device"] and len(words) == 4:
                found[words[1].replace("_", " ")] = float(words[2]) - float(words[3])
        if not set(SATURATED) <= set(found):
            raise RuntimeError(f"probe_{corner.name}: the stack probe's deck did not print every device")
        return found

    jobs = {corner.name: (corner,) for corner in corners}
    probed = run_all(jobs, probe)
    ours = run_all({corner.name: (corner, geometry, models, knees[corner.name], ladder.LEG, headroom.BIAS["VGL"],
                                  PROBE_FINGER)
                    for corner in corners}, simulate)
    return max(abs(probed[c][key] - ours[c]["margins"][key]) for c in probed for key in SATURATED)


def lowest(results, corners, pick):
    """(device, margin, corner) of the least margin over the corners; the first such on a tie."""
    found = [least(pick(results[corner.name]["margins"])) + (corner.name,) for corner in corners]
    return min(found, key=lambda item: item[1])


def stack_only(margins):
    return {key: value for key, value in margins.items() if key != "unit"}


def verdict(above, error):
    misses = [what for what, missed in (("margin", above[1] < MARGIN_FLOOR), ("code error", abs(error) > CODE_LIMIT))
              if missed]
    return "miss: " + ", ".join(misses) if misses else "hold"


def mv(value):
    return f"{1e3 * value:.0f}"


def print_candidate(candidate, vgl, score, corners, results, i_refs):
    w, l = candidate
    print(f"\n### M = {w:g}/{l:g} um ({w // FINGER:g} units of {FINGER}/{l:g}), 2M = {2 * w:g}/{l:g} um, "
          f"VGL {vgl:.2f} V (least VGL-moved margin {mv(score)} mV)\n")
    print("| corner | I_REF uA | least margin mV | least above the units mV | unit drain V (knee V) | MS V "
          "| leg drain V | master switch mV | leg 1/2 mV | code error W = 1, steps (code) | W = 64 | leg 16 % W = 1 "
          "| W = 64 | leg 1/2 % W = 1 | W = 64 |")
    print("|" + "---|" * 15)
    for corner in corners:
        result = results[corner.name]
        device, margin = least(result["margins"])
        above, above_margin = least(stack_only(result["margins"]))
        cells = [corner.name, f"{i_refs[corner.name] * 1e6:.3f}", f"{mv(margin)} ({device})",
                 f"{mv(above_margin)} ({above})",
                 f"{result['nodes']['unit drain']:.3f} ({result['knee']:.3f})",
                 f"{result['nodes']['ladder input']:.3f}", f"{result['nodes']['leg drain']:.3f}",
                 mv(result["margins"]["master switch"]), mv(result["margins"]["leg 1/2"])]
        for units in (1, 64):
            code, error = worst(result[units]["errors"])
            cells.append(f"{error:+.4f} ({code})")
        cells += [f"{result[units]['shares'][leg]:+.3f}" for leg in ("16", "1/2") for units in (1, 64)]
        print("| " + " | ".join(cells) + " |")


def main():
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on the PATH")
    spice.prepare(RUN)
    models = spice.kit_models()
    corners, _ = supply.load_limits()
    kit = drift.load_kit()
    geometry = drift.chosen_geometry(kit)
    coefficients = mismatch.kit_coefficients("sg13_hv_nmos")
    i_refs = {corner.name: drift.i_ref(geometry, corner.temp, corner.res, kit) for corner in corners}

    knees = run_all({corner.name: (corner, geometry, models) for corner in corners}, knee)

    # device form and the probe's own deck
    corner, rows = form_check(corners, geometry, models, knees)
    print(f"One-finger units repeated against one instance with ng = units, {corner.name}, VGL "
          f"{headroom.BIAS['VGL']} V")
    print("| M um | largest margin difference mV | share difference, % of the leg | code error difference, "
          "steps |\n|---|---|---|---|")
    for candidate, margin, share, code in rows:
        print(f"| {candidate[0]:g}/{candidate[1]:g} | {1e3 * margin:.3f} | {share:.4f} | {code:.5f} |")
    difference = probe_check(corners, geometry, models, knees)
    print(f"\nThe stack probe's deck against this one at {ladder.LEG[0]}/{ladder.LEG[1]} um in {PROBE_FINGER} um "
          f"fingers, VGL {headroom.BIAS['VGL']} V, every corner: largest margin difference {1e3 * difference:.3f} mV")

    # VGL scan, then the full runs
    scans = run_all({(candidate, corner.name): (corner, geometry, models, candidate)
                     for candidate in CANDIDATES for corner in corners}, scan)
    chosen = {}
    for candidate in CANDIDATES:
        chosen[candidate] = choose_vgl({corner.name: scans[(candidate, corner.name)] for corner in corners}, corners)
    results = run_all({(candidate, corner.name): (corner, geometry, models, knees[corner.name], candidate,
                                                  chosen[candidate][0], FINGER, REPEATED)
                       for candidate in CANDIDATES for corner in corners}, simulate)

    summary = []
    for candidate in CANDIDATES:
        vgl, score = chosen[candidate]
        mine = {corner.name: results[(candidate, corner.name)] for corner in corners}
        print_candidate(candidate, vgl, score, corners, mine, i_refs)
        for corner in corners:
            modelled = i_refs[corner.name]
            if abs(mine[corner.name]["i_ref"] / modelled - 1) > REFERENCE_TOLERANCE:
                raise RuntimeError(f"{corner.name}: R_R carries {mine[corner.name]['i_ref']} A, the model "
                                   f"{modelled} A")
        low = lowest(mine, corners, lambda margins: margins)
        above = lowest(mine, corners, stack_only)
        codes = [(worst(mine[c.name][units]["errors"]), c.name, units) for c in corners for units in (1, 64)]
        (code, error), code_corner, code_units = max(codes, key=lambda item: abs(item[0][1]))
        tt = mine["tt"]
        sigma = ladder.leg_sigma_pct(1, tt["gm_id"], coefficients, leg=candidate)["leg_16"]
        summary.append((candidate, 17 * candidate[0] * candidate[1], low, above, error, code, code_corner,
                        code_units, sigma, vgl))
        share = 32 * (1 + tt[1]["shares"]["16"] / 100) * float(ladder.nominal_fractions(leg=candidate)["leg_16"])
        print(f"\nleg 16 at W = 1, tt: {share:.5f}/32 of the ladder input in ngspice, "
              f"{32 * ladder.nominal_fractions(leg=candidate)['leg_16']}/32 in the linear ladder "
              f"(loris.model.ladder.nominal_fractions), {tt[1]['shares']['16']:+.4f} %")
        if candidate == ladder.LEG:
            table = ladder.leg_sigma_pct(1, coeffs=coefficients)["leg_16"]
            print(f"leg 16 sigma at W = 1 with these gm/Id {sigma:.4f} %, with loris.model.ladder's tt table "
                  f"{table:.4f} %")

    print("\n### Summary\n")
    print(f"| M um | gate area um2 | share of the {BESIDE_ARRAY:,} um2 beside the array % "
          "| least margin mV (corner, device) | least above the units mV (corner, device) "
          "| worst code error steps (corner, W, code) | leg 16 sigma % at W = 1 | VGL V | hard rows above the units |")
    print("|" + "---|" * 9)
    for candidate, area, low, above, error, code, code_corner, units, sigma, vgl in summary:
        print(f"| {candidate[0]:g}/{candidate[1]:g} | {area:,.0f} | {100 * area / BESIDE_ARRAY:.0f} "
              f"| {mv(low[1])} ({low[2]}, {low[0]}) | {mv(above[1])} ({above[2]}, {above[0]}) "
              f"| {error:+.4f} ({code_corner}, {units}, {code}) | {sigma:.4f} | {vgl:.2f} | {verdict(above, error)} |")
    print(f"\nHard rows: margin at least {mv(MARGIN_FLOOR)} mV, code error within {CODE_LIMIT} step. The unit's margin "
          "is left out of the verdict because the ladder does not move it.")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(str(error))
