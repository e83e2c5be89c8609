"""Synthetic wrdata files in the layout of benches/logic.sp, for tests/test_logic_bench.py.

The tests write them into their own temporary folders; `python3 tests/cases/logic/make_cases.py
FOLDER` writes the ideal pair for a look by hand. Every waveform is made of straight pieces between
its samples, so each crossing that benches/logic_table.py interpolates can be checked by hand.
"""

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "benches"))
import logic_table  # noqa: E402

VDD = 3.3
BIAS = {"vbm": 1.33, "vbl": 2.13}
PERIOD = 400e-9
EDGE = 2e-9
NS = 1e-9

# the deck's stepped codes
SEQUENCE = ([0, 128, 0] + [c for s in range(7) for c in (16 * s + 15, 16 * s + 16, 16 * s + 15)]
            + [127, 255, 127, 255]
            + [c for s in range(6, -1, -1) for c in (16 * s + 143, 16 * s + 144, 16 * s + 143)])
STOP = len(SEQUENCE) * PERIOD + EDGE

# default ramps after the start of an edge, in ns: the gate turning on first, the other later
RISE = (2.0, 6.0)
FALL = (10.0, 14.0)


def level(gate, on):
    return BIAS[logic_table.bias_name(gate)] if on else 0.0


def write_table(path, offsets=None, codes=range(256), between=0.6):
    """Every code's ideal levels, with a point half-way to the next code (whole = 0) whose gates
    all sit at `between` volts; offsets {(code, gate): volts} moves single entries."""
    offsets = offsets or {}
    names = ["v-sweep", "whole", "code"] + logic_table.GATES + ["vbm", "vbl"]
    rows = []
    for sweep, code in enumerate(codes):
        on = logic_table.expected(code)
        values = [sweep, 1, code] + [level(g, on[g]) + offsets.get((code, g), 0.0) for g in logic_table.GATES]
        rows.append(values + [BIAS["vbm"], BIAS["vbl"]])
        if sweep + 1 < len(codes):
            rows.append([sweep + 0.5, 0, code + 0.5] + [between] * len(logic_table.GATES)
                        + [BIAS["vbm"], BIAS["vbl"]])
    write(path, names, rows)


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{n:<17}" for n in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{v: .10e}" for v in row) + "\n")


def write_steps(path, ramps=None, extra=None, currents=None):
    """The stepped transient. ramps {(transition, gate): (start, end)} in ns after the start of
    that transition's edge replaces a changing gate's default ramp; extra {(transition, gate):
    [(ns, volts added)]} bends any gate by straight pieces; currents {(transition, name): [(ns,
    amperes)]} gives ivbm or ivbl, zero elsewhere. Transitions count from 1."""
    ramps, extra, currents = ramps or {}, extra or {}, currents or {}
    names = ["time", "vdd"] + logic_table.BITS + logic_table.GATES + ["vbm", "vbl", "ivbm", "ivbl"]

    # every moment at which some waveform bends
    times = {0.0, STOP}
    for j in range(1, len(SEQUENCE)):
        start = j * PERIOD
        times |= {start, start + EDGE, start + RISE[0] * NS, start + RISE[1] * NS,
                  start + FALL[0] * NS, start + FALL[1] * NS}
    for key, (a, b) in ramps.items():
        times |= {key[0] * PERIOD + a * NS, key[0] * PERIOD + b * NS}
    for table in (extra, currents):
        for key, points in table.items():
            times |= {key[0] * PERIOD + t * NS for t, _ in points}
    times = sorted(times)

    def piece(t, points):
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]

    # a sample at the start of an edge still belongs to the window before it, so that a
    # waveform bent in one window holds up to the next edge
    def window(t):
        return min(len(SEQUENCE) - 1, max(0, math.ceil(t / PERIOD - 1e-9) - 1))

    rows = []
    for t in times:
        j = window(t)
        start = j * PERIOD
        since = (t - start) / NS
        code = SEQUENCE[j]
        before = SEQUENCE[j - 1] if j else code
        share = min(1.0, max(0.0, (t - start) / EDGE)) if j else 1.0
        row = [t, VDD]
        for i, bit in enumerate(logic_table.BITS):
            weight = 128 >> i
            old, new = (before & weight) > 0, (code & weight) > 0
            row.append(VDD * (old + (new - old) * share))
        on_before, on_after = logic_table.expected(before), logic_table.expected(code)
        for gate in logic_table.GATES:
            old, new = level(gate, on_before[gate]), level(gate, on_after[gate])
            if old == new or j == 0:
                value = new
            else:
                a, b = ramps.get((j, gate), RISE if new > old else FALL)
                value = piece(since, [(a, old), (b, new)])
            if (j, gate) in extra:
                value += piece(since, extra[(j, gate)])
            row.append(value)
        row += [BIAS["vbm"], BIAS["vbl"]]
        for name in ("ivbm", "ivbl"):
            row.append(piece(since, currents[(j, name)]) if (j, name) in currents else 0.0)
        rows.append(row)
    write(path, names, rows)


def transition_index(before, after):
    return next(j for j in range(1, len(SEQUENCE)) if (SEQUENCE[j - 1], SEQUENCE[j]) == (before, after))


if __name__ == "__main__":
    write_table(os.path.join(sys.argv[1], logic_table.TABLE))
    write_steps(os.path.join(sys.argv[1], logic_table.STEPS))
