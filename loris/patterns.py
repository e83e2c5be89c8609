"""Slot patterns of unit arrays: group centroids and point-symmetric patterns."""

from fractions import Fraction

from . import pdk


def centred_groups(pattern, groups, dummy):
    """Each group's centroid offset from the pattern's centre, {key: (dx, dy)} in slots,
    as exact fractions."""
    rows, columns = len(pattern), len(pattern[0])
    cx, cy = Fraction(columns - 1, 2), Fraction(rows - 1, 2)
    sums = {}
    for r, row in enumerate(pattern):
        if len(row) != columns:
            raise ValueError(f"pattern row {r} has {len(row)} slots, not {columns}")
        for c, token in enumerate(row):
            if token == dummy:
                continue
            if token not in groups:
                raise ValueError(f"pattern slot ({c}, {r}) names unknown group {token!r}")
            sx, sy, n = sums.get(token, (0, 0, 0))
            sums[token] = (sx + c, sy + r, n + 1)
    offsets = {}
    for key, group in groups.items():
        sx, sy, n = sums.get(key, (0, 0, 0))
        if n != group["units"]:
            raise ValueError(f"group {key!r} has {n} slots in the pattern, not {group['units']}")
        offsets[key] = (Fraction(sx, n) - cx, Fraction(sy, n) - cy)
    return offsets


def check_centred(offsets, px, py):
    """Refuse group centroids (offsets in slots, as from centred_groups) that miss the
    centre by more than one grid step at pitches px, py in um."""
    for key, (dx, dy) in offsets.items():
        if abs(float(dx) * px) > pdk.GRID + 1e-9 or abs(float(dy) * py) > pdk.GRID + 1e-9:
            raise ValueError(
                f"group {key!r} cannot be centred: its centroid is off by "
                f"({float(dx) * px:.4f}, {float(dy) * py:.4f}) um, more than one grid step")


def centrosymmetric_pattern(columns, rows, centre, pairs, corners=None):
    """A point-symmetric pattern with `centre` on the centre slot and `corners` on the
    four corner slots. The other slots are taken in point-symmetric pairs, innermost
    first. Groups listed as (key, n, "inner") take their n pairs first, in list order.
    Groups listed as (key, n, "spread") share the rest in proportion to n, each pair
    going to the group furthest behind its share, so that every spread group has about
    the same mean distance from the centre."""
    if columns % 2 == 0 or rows % 2 == 0:
        raise ValueError("a point-symmetric pattern with a centre slot needs odd sides")
    pattern = [[None] * columns for _ in range(rows)]
    middle_column, middle_row = columns // 2, rows // 2
    pattern[middle_row][middle_column] = centre
    if corners is not None:
        for c, r in ((0, 0), (columns - 1, 0), (0, rows - 1), (columns - 1, rows - 1)):
            pattern[r][c] = corners

    # free pairs by distance from the centre
    free = []
    for r in range(rows):
        for c in range(columns):
            if pattern[r][c] is None and (r, c) < (rows - 1 - r, columns - 1 - c):
                distance2 = (c - middle_column) ** 2 + (r - middle_row) ** 2
                free.append((distance2, r, c))
    free.sort()
    return _fill_pairs(pattern, free, pairs)


def point_symmetric_pattern(columns, rows, pairs):
    """A point-symmetric pattern on a grid without a centre slot (one side even). Every
    group is listed as (key, n, "inner") or (key, n, "spread") and takes n pairs, as in
    centrosymmetric_pattern."""
    if columns % 2 and rows % 2:
        raise ValueError("a point-symmetric pattern without a centre slot needs an even side")
    pattern = [[None] * columns for _ in range(rows)]
    free = []
    for r in range(rows):
        for c in range(columns):
            if (r, c) < (rows - 1 - r, columns - 1 - c):
                distance2 = (2 * c - columns + 1) ** 2 + (2 * r - rows + 1) ** 2
                free.append((distance2, r, c))
    free.sort()
    return _fill_pairs(pattern, free, pairs)


def _fill_pairs(pattern, free, pairs):
    """Give the free slot pairs (distance, r, c), innermost first, to the groups."""
    rows, columns = len(pattern), len(pattern[0])
    need = sum(n for _, n, _ in pairs)
    if need != len(free):
        raise ValueError(f"the groups need {need} pairs; the pattern has {len(free)}")

    def place(key, r, c):
        pattern[r][c] = pattern[rows - 1 - r][columns - 1 - c] = key

    i = 0
    for key, n, mode in pairs:
        if mode == "inner":
            for _ in range(n):
                place(key, *free[i][1:])
                i += 1
    spread = [(key, n) for key, n, mode in pairs if mode == "spread"]
    total = sum(n for _, n in spread)
    taken = {key: 0 for key, _ in spread}
    for done, (_, r, c) in enumerate(free[i:], start=1):
        key, _ = max(spread,
                     key=lambda group: (group[1] * done / total - taken[group[0]], group[1]))
        taken[key] += 1
        place(key, r, c)
    return pattern


def interleaved(keys, count):
    """`count` slots of each key in one row, in blocks that alternate between the keys'
    order and its reverse (A B B A, or A B C C B A), so that every key shares one
    centroid when count is even."""
    if count < 1:
        raise ValueError(f"cannot interleave {count} slots of each key")
    row = []
    for block in range(count):
        row += list(keys) if block % 2 == 0 else list(reversed(keys))
    return row
