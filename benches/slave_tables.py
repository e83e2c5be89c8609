"""Print the control tables of the slave benches (path, the default, or ends): code, sign, weight and leg switch strengths as pwl() of the sweep index."""

import sys

CODES = 32
BITS = ("16", "8", "4", "2", "1")
END = 127
KNEE_TOP, KNEE_BOTTOM = 1.65, 0.2
POINTS_PER_CODE = 8
# a switch turning on does so within the first point; one turning off is ramped down over the
# other seven, which Newton follows from point to point where a single step fails
RISE = 1 / POINTS_PER_CODE

# segments of the index: (first index, code at it, direction, weight 64, sign P)
SEGMENTS = ((0, 0, 1, 1, 1), (32, 31, -1, 1, 0), (64, 0, 1, 0, 0), (96, 31, -1, 0, 1))
WEIGHT, SIGN = 3, 4


def bit(code, k):
    return (code >> k) & 1


def clean(points):
    """Drop a point whose x repeats the one before it."""
    kept = []
    for x, y in points:
        if kept and abs(kept[-1][0] - x) < 1e-9:
            continue
        kept.append((x, y))
    return kept


def leg_tables(k):
    """O (to the signed output) and U (to DUMP) strengths of leg bit k against the code:
    1 or 0 at each code, and between codes the side turning on is fully on before the
    other starts to turn off."""
    on = [(0.0, float(bit(0, k)))]
    dump = [(0.0, float(1 - bit(0, k)))]
    for c in range(CODES - 1):
        before, after = bit(c, k), bit(c + 1, k)
        if before == after:
            continue
        rising, falling = (on, dump) if after else (dump, on)
        rising += [(c, 0.0), (c + RISE, 1.0)]
        falling += [(c + RISE, 1.0), (c + 1, 0.0)]
    last = CODES - 1
    on.append((float(last), float(bit(last, k))))
    dump.append((float(last), float(1 - bit(last, k))))
    return clean(on), clean(dump)


def code_table():
    points = []
    for start, code, direction, _, _ in SEGMENTS:
        points += [(start, code), (start + CODES - 1, code + direction * (CODES - 1))]
    return points


def changes(field):
    """The index before each segment that changes the segment field `field`: the unit
    interval in which the two sides trade places."""
    return [after[0] - 1 for before, after in zip(SEGMENTS, SEGMENTS[1:])
            if before[field] != after[field]]


def swap_tables(indexes):
    """Strengths of two sides that trade places in the unit interval after each of the
    `indexes` (first side on before it), as the leg tables do."""
    first, second = [(0.0, 1.0)], [(0.0, 0.0)]
    state = 0
    for x in indexes:
        rising, falling = (second, first) if state == 0 else (first, second)
        rising += [(x, 0.0), (x + RISE, 1.0)]
        falling += [(x + RISE, 1.0), (x + 1, 0.0)]
        state = 1 - state
    end = float(END)
    first.append((end, 1.0 if state == 0 else 0.0))
    second.append((end, 0.0 if state == 0 else 1.0))
    return clean(first), clean(second)


def pwl(name, node, control, points, width=96):
    items = [f"{x:g}, {y:g}" for x, y in points]
    lines, line = [], f"{name} {node} 0 v = pwl(v({control}), "
    for i, item in enumerate(items):
        piece = item + (", " if i < len(items) - 1 else ")")
        if len(line) + len(piece) > width:
            lines.append(line.rstrip())
            line = "+ "
        line += piece
    lines.append(line)
    return "\n".join(lines)


def ends():
    """benches/slave_ends.sp at W = 1: code 0 and 31 on IOUTP (index 0 and 1), then code 31
    and 0 on IOUTN (index 2 and 3), every leg changing at once."""
    on = [(0, 0.0), (RISE, 1.0), (2 + RISE, 1.0), (3, 0.0)]
    dump = [(0, 1.0), (RISE, 1.0), (1, 0.0), (2, 0.0), (2 + RISE, 1.0), (3, 1.0)]
    sign_p = [(0, 1.0), (1 + RISE, 1.0), (2, 0.0), (3, 0.0)]
    sign_n = [(0, 0.0), (1, 0.0), (1 + RISE, 1.0), (3, 1.0)]
    lines = [pwl("bsp", "SP", "IDX", sign_p), pwl("bsn", "SN", "IDX", sign_n), "vw64 W64 0 0", "vw1 W1 0 1"]
    for tag in BITS:
        lines += [pwl(f"bo{tag}", f"O{tag}", "IDX", on), pwl(f"bu{tag}", f"U{tag}", "IDX", dump)]
    return lines


def main(argv):
    if argv not in ([], ["path"], ["ends"]):
        sys.exit("usage: python3 benches/slave_tables.py [path|ends]")
    if argv == ["ends"]:
        sys.stdout.write("\n".join(ends()) + "\n")
        return
    sign_p, sign_n = swap_tables(changes(SIGN))
    weight_64, weight_1 = swap_tables(changes(WEIGHT))
    lines = [pwl("bcode", "CODE", "IDX", code_table()),
             pwl("bsp", "SP", "IDX", sign_p), pwl("bsn", "SN", "IDX", sign_n),
             pwl("bw64", "W64", "IDX", weight_64), pwl("bw1", "W1", "IDX", weight_1),
             pwl("bkd", "KD", "IDX", [(0, KNEE_TOP), (END, KNEE_BOTTOM)])]
    for tag, k in zip(BITS, range(len(BITS) - 1, -1, -1)):
        on, dump = leg_tables(k)
        lines += [pwl(f"bo{tag}", f"O{tag}", "CODE", on), pwl(f"bu{tag}", f"U{tag}", "CODE", dump)]
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
