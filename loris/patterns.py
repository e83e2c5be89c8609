"""Slot patterns of unit arrays: group centroids and point-symmetric patterns."""

from fractions import Fraction

from . import pdk


def centred_groups(pattern, groups, dummy):
    """Each group's centroid offset from the pattern's centre, in slots, as exact
    fractions. Returns {key: (dx, dy)}."""
    rows, cols = len(pattern), len(pattern[0])
    cx, cy = Fraction(cols - 1, 2), Fraction(rows - 1, 2)
    acc = {}
    for r, row in enumerate(pattern):
        if len(row) != cols:
            raise ValueError(f"pattern row {r} has {len(row)} slots, not {cols}")
        for c, tok in enumerate(row):
            if tok == dummy:
                continue
            if tok not in groups:
                raise ValueError(f"pattern slot ({c}, {r}) names unknown group {tok!r}")
            sx, sy, n = acc.get(tok, (0, 0, 0))
            acc[tok] = (sx + c, sy + r, n + 1)
    out = {}
    for key, g in groups.items():
        sx, sy, n = acc.get(key, (0, 0, 0))
        if n != g["units"]:
            raise ValueError(f"group {key!r} has {n} slots in the pattern, not {g['units']}")
        out[key] = (Fraction(sx, n) - cx, Fraction(sy, n) - cy)
    return out


def check_centred(offsets, px, py):
    """Refuse group centroids (offsets in slots, as from centred_groups) that miss the
    centre by more than one grid step at pitches px, py in um."""
    for key, (dx, dy) in offsets.items():
        if abs(float(dx) * px) > pdk.GRID + 1e-9 or abs(float(dy) * py) > pdk.GRID + 1e-9:
            raise ValueError(
                f"group {key!r} cannot be centred: its centroid is off by "
                f"({float(dx) * px:.4f}, {float(dy) * py:.4f}) um, more than one grid step")


def centrosymmetric_pattern(cols, rows, centre, pairs, corners=None):
    """A point-symmetric pattern: `centre` on the centre slot; `corners` (a token)
    on the four corner slots; then, over the remaining point-symmetric pairs sorted
    by distance from the centre, first the groups in `pairs` listed as ("key", n,
    "inner") take the n innermost pairs in list order, and the groups listed as
    ("key", n, "spread") share the rest, interleaved in proportion to n (each pair
    goes to the group furthest behind its share), so that every spread group has
    about the same mean distance from the centre. Deterministic.
    """
    if cols % 2 == 0 or rows % 2 == 0:
        raise ValueError("a point-symmetric pattern with a centre slot needs odd sides")
    pat = [[None] * cols for _ in range(rows)]
    cc, cr = cols // 2, rows // 2
    pat[cr][cc] = centre
    if corners is not None:
        for c, r in ((0, 0), (cols - 1, 0), (0, rows - 1), (cols - 1, rows - 1)):
            pat[r][c] = corners
    free = []
    for r in range(rows):
        for c in range(cols):
            if pat[r][c] is None and (r, c) < (rows - 1 - r, cols - 1 - c):
                d2 = (c - cc) ** 2 + (r - cr) ** 2
                free.append((d2, r, c))
    free.sort()
    need = sum(n for _, n, _ in pairs)
    if need != len(free):
        raise ValueError(f"the groups need {need} pairs; the pattern has {len(free)}")
    i = 0
    for key, n, mode in pairs:
        if mode == "inner":
            for _ in range(n):
                _, r, c = free[i]
                pat[r][c] = pat[rows - 1 - r][cols - 1 - c] = key
                i += 1
    spread = [(key, n) for key, n, mode in pairs if mode == "spread"]
    total = sum(n for _, n in spread)
    got = {key: 0 for key, _ in spread}
    for k, (_, r, c) in enumerate(free[i:]):
        done = k + 1
        key = max(spread, key=lambda kn: (kn[1] * done / total - got[kn[0]], kn[1]))[0]
        got[key] += 1
        pat[r][c] = pat[rows - 1 - r][cols - 1 - c] = key
    return pat
