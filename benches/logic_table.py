"""Figures of benches/logic.sp from the two wrdata files that it leaves in $SIGNOFF_DIR."""

import math
import os
import sys
from collections import namedtuple

TABLE = "logic_table.txt"
STEPS = "logic_steps.txt"
WEIGHTS = (1, 2, 4, 8, 16, 32, 64)
LEGS = ("16", "8", "4", "2", "1")
SIDES = ("p", "n", "d")
GATES = ([f"{kind}{k}" for k in WEIGHTS for kind in ("gm", "gd")]
         + [f"g{leg}{side}" for leg in LEGS + ("h",) for side in SIDES])
BITS = [f"b{i}" for i in range(1, 9)]
WINDOW = 400e-9
SETTLE = 0.01
LEAVE = 0.01
CROSSING = 0.9
# edges closer than this are one code change, as a slow bit may cross after the others
MERGE = 20e-9


Transition = namedtuple("Transition", "edge begin stop before after first last")


class BenchError(Exception):
    pass


def bias_name(gate):
    return "vbm" if gate.startswith(("gm", "gd")) else "vbl"


def segment(code):
    return (code >> 4) & 7


def master_weight(code):
    s = segment(code)
    return 1 if s < 2 else 2 ** (s - 1)


def expected(code):
    """{gate: on} for one code."""
    on = {}
    weight = master_weight(code)
    for k in WEIGHTS:
        on[f"gm{k}"] = k == weight
        on[f"gd{k}"] = k != weight
    sign = bool(code & 128)
    bits = {"16": segment(code) != 0, "8": bool(code & 8), "4": bool(code & 4),
            "2": bool(code & 2), "1": bool(code & 1)}
    for leg, bit in bits.items():
        on[f"g{leg}p"] = bit and sign
        on[f"g{leg}n"] = bit and not sign
        on[f"g{leg}d"] = not bit
    on["ghp"] = sign
    on["ghn"] = not sign
    on["ghd"] = False
    return on


def groups():
    """The gates of each master pair and leg triple, one of which is on at every code."""
    made = [(f"gm{k}", f"gd{k}") for k in WEIGHTS]
    made += [tuple(f"g{leg}{side}" for side in SIDES) for leg in LEGS + ("h",)]
    return made


def required_transitions():
    pairs = {(0, 128), (128, 0), (127, 255), (255, 127)}
    for sign in (0, 128):
        for s in range(7):
            low, high = sign + 16 * s + 15, sign + 16 * s + 16
            pairs |= {(low, high), (high, low)}
    return pairs


def least(items):
    """(value, label) of the smallest value; the first of equals."""
    best = None
    for value, label in items:
        if best is None or value < best[0]:
            best = (value, label)
    return best


def greatest(items):
    best = None
    for value, label in items:
        if best is None or value > best[0]:
            best = (value, label)
    return best


def read(path, needed):
    """Columns of a wrdata file with a header line, by name."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in needed if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path} line {number} has {len(fields)} columns, not {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise BenchError(f"{path} line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    columns["scale"] = columns[header[0]]
    return columns


def truth(table):
    """(wrong gates, largest level error in V) over the 256 codes; rows marked whole = 0 lie
    half-way between two codes and are passed over."""
    rows = {}
    for row, value in enumerate(table["code"]):
        whole = table["whole"][row]
        if whole not in (0.0, 1.0):
            raise BenchError(f"whole is {whole} in table row {row + 1}, not 0 or 1")
        if not whole:
            continue
        code = round(value)
        if abs(value - code) > 1e-3 or not 0 <= code <= 255:
            raise BenchError(f"code {value} is not one of 0 to 255")
        if code in rows:
            raise BenchError(f"code {code} appears twice in the table")
        rows[code] = row
    if len(rows) != 256:
        raise BenchError(f"the table holds {len(rows)} codes, not 256")

    errors, worst = 0, 0.0
    for code, row in sorted(rows.items()):
        for gate, on in expected(code).items():
            bias = table[bias_name(gate)][row]
            level = table[gate][row]
            if (level > bias / 2) != on:
                errors += 1
            worst = max(worst, abs(level - (bias if on else 0.0)))
    return errors, worst


def value_at(times, values, t):
    """Linear interpolation; t must lie within the samples."""
    low, high = 0, len(times) - 1
    if t < times[low] or t > times[high]:
        raise BenchError(f"no sample at {t * 1e9:.1f} ns")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (t - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossing(t0, v0, t1, v1, level):
    if v1 == v0:
        return t1
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def code_at(steps, index):
    vdd = steps["vdd"][index]
    return sum(128 >> i for i, bit in enumerate(BITS) if steps[bit][index] > vdd / 2)


def leaving(times, values, i, vdd):
    """Time at which a bit that crosses half of VDD between samples i - 1 and i left its old rail."""
    rising = values[i] > values[i - 1]
    level = LEAVE * vdd if rising else (1 - LEAVE) * vdd
    j = i - 1
    while j > 0 and (values[j] > level if rising else values[j] < level):
        j -= 1
    if (values[j] > level) == rising:
        return times[j]
    return crossing(times[j], values[j], times[j + 1], values[j + 1], level)


def transitions(steps):
    """Every code change of the stepped run. Its edge is the first bit crossing half of VDD,
    its window runs from the moment the first bit leaves its rail to the next such moment."""
    times = steps["scale"]
    for i in range(1, len(times)):
        if times[i] <= times[i - 1]:
            raise BenchError(f"time does not advance at sample {i}")
    crossings = []
    for bit in BITS:
        values = steps[bit]
        for i in range(1, len(times)):
            half = steps["vdd"][i] / 2
            if (values[i - 1] > half) != (values[i] > half):
                edge = crossing(times[i - 1], values[i - 1], times[i], values[i], half)
                crossings.append((edge, leaving(times, values, i, steps["vdd"][i])))
    crossings.sort()

    edges = []
    for edge, begin in crossings:
        if edges and edge - edges[-1][0] < MERGE:
            edges[-1][1] = min(edges[-1][1], begin)
            continue
        edges.append([edge, begin])
    found = []
    for number, (edge, begin) in enumerate(edges):
        stop = edges[number + 1][1] if number + 1 < len(edges) else times[-1]
        first = max(i for i, t in enumerate(times) if t <= begin)
        last = max(i for i, t in enumerate(times) if t <= stop)
        before, after = code_at(steps, first), code_at(steps, last)
        if before != after:
            found.append(Transition(edge, begin, stop, before, after, first, last))
    missing = required_transitions() - {(t.before, t.after) for t in found}
    if missing:
        listed = ", ".join(f"{a} to {b}" for a, b in sorted(missing))
        raise BenchError(f"the stepped run lacks the transitions {listed}")
    return found


def settling(steps, transition):
    """(time from the edge until the last gate is within SETTLE of its level at the end of the
    window, that gate)."""
    times = steps["scale"]
    stop = min(transition.edge + WINDOW, transition.stop)
    worst = (0.0, GATES[0])
    for gate in GATES:
        values = steps[gate]
        final = value_at(times, values, stop)
        settled = transition.edge
        for i in range(transition.first, transition.last + 1):
            if times[i] > stop:
                break
            if times[i] >= transition.edge and abs(values[i] - final) > SETTLE:
                band = final + math.copysign(SETTLE, values[i] - final)
                settled = crossing(times[i], values[i], times[i + 1], values[i + 1], band)
        worst = greatest([worst, (settled - transition.edge, gate)])
    return worst


def first_pass(steps, gate, transition, rising):
    """Time at which `gate` first rises past (or falls below) CROSSING of its bias after the edge."""
    times, values = steps["scale"], steps[gate]
    bias = steps[bias_name(gate)]
    for i in range(max(transition.first, 1), transition.last + 1):
        if times[i] < transition.edge:
            continue
        level = CROSSING * bias[i]
        was, now = values[i - 1], values[i]
        if (rising and was < level <= now) or (not rising and was > level >= now):
            return max(transition.edge, crossing(times[i - 1], was, times[i], now, level))
    return None


def overlaps(steps, transition):
    """[(t_off - t_on, label)] of every pair or triple whose on gate changes."""
    before, after = transition.before, transition.after
    on_before, on_after = expected(before), expected(after)
    found = []
    for group in groups():
        going = next(gate for gate in group if on_before[gate])
        coming = next(gate for gate in group if on_after[gate])
        if going == coming:
            continue
        t_on = first_pass(steps, coming, transition, True)
        t_off = first_pass(steps, going, transition, False)
        label = f"{before} to {after}, {coming.upper()} on and {going.upper()} off"
        if t_on is None or t_off is None:
            late = coming if t_on is None else going
            raise BenchError(f"{label}: {late.upper()} never passes {CROSSING:.0%} of its bias")
        found.append((t_off - t_on, label))
    return found


def charge(steps, current, transition):
    """(charge in C over WINDOW from the start of the edge, peak current in A)."""
    times, values = steps["scale"], steps[current]
    edge = transition.begin
    stop = edge + WINDOW
    if stop > times[-1] * (1 + 1e-9):
        raise BenchError(f"the run ends {(stop - times[-1]) * 1e9:.1f} ns short of the window after {edge * 1e9:.1f} ns")
    stop = min(stop, times[-1])
    points = [(edge, value_at(times, values, edge))]
    points += [(t, v) for t, v in zip(times, values) if edge < t < stop]
    points.append((stop, value_at(times, values, stop)))
    total = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return total, max(v for _, v in points)


def figures(folder):
    table = read(os.path.join(folder, TABLE), ["whole", "code"] + GATES + ["vbm", "vbl"])
    steps = read(os.path.join(folder, STEPS),
                 ["vdd"] + BITS + GATES + ["vbm", "vbl", "ivbm", "ivbl"])
    errors, level = truth(table)
    found = transitions(steps)

    delays, gaps = [], []
    charges = {"ivbm": [], "ivbl": []}
    peaks = {"ivbm": [], "ivbl": []}
    for transition in found:
        label = f"{transition.before} to {transition.after}"
        delay, gate = settling(steps, transition)
        delays.append((delay, f"{label}, {gate.upper()}"))
        gaps += overlaps(steps, transition)
        for current in charges:
            total, peak = charge(steps, current, transition)
            charges[current].append((total, label))
            peaks[current].append((peak, label))

    delay = greatest(delays)
    gap = least(gaps)
    vbm, vbl = greatest(charges["ivbm"]), greatest(charges["ivbl"])
    vbm_peak, vbl_peak = greatest(peaks["ivbm"]), greatest(peaks["ivbl"])
    return {
        "truth_errors": (errors, None),
        "level_error_mv": (1e3 * level, None),
        "delay_ns": (1e9 * delay[0], delay[1]),
        "overlap_ns": (1e9 * gap[0], gap[1]),
        "vbm_charge_pc": (1e12 * vbm[0], vbm[1]),
        "vbl_charge_pc": (1e12 * vbl[0], vbl[1]),
        "vbm_peak_ma": (1e3 * vbm_peak[0], vbm_peak[1]),
        "vbl_peak_ma": (1e3 * vbl_peak[0], vbl_peak[1]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_table: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = figures(folder)
    except BenchError as error:
        print(f"logic_table: {error}", file=sys.stderr)
        return 1
    for name, (value, _) in results.items():
        print(f"{name} = {value:.9g}")
    for name, (_, where) in results.items():
        if where:
            print(f"worst {name}: {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
