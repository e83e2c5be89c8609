"""Swaps of two units of different groups in a small array with kit PCells and routing."""

import itertools

from loris import array, patterns
from loris.checks import invariants

PATTERN = [["4", "2", "4"], ["d", "1", "d"], ["4", "2", "4"]]


def desc():
    return {
        "name": "swaps", "kit": "ihp-sg13g2", "device": "sg13_hv_nmos", "w": 1.0, "l": 1.0,
        "groups": {"1": {"net": "D1", "units": 1}, "2": {"net": "D2", "units": 2},
                   "4": {"net": "D4", "units": 4}},
        "dummy": "d", "gate": "VGM", "source": "VSS", "pattern": PATTERN, "dummy_rows": 1,
    }


def drawn(swap=None):
    unit_array = array.UnitArray(desc())
    if swap:
        (c1, r1), (c2, r2) = swap
        slots = unit_array.slots
        slots[r1][c1], slots[r2][c2] = slots[r2][c2], slots[r1][c1]
        unit_array._plan_channels()  # the routing follows the units to their new slots
    layout, _ = unit_array.draw()
    return layout, unit_array.intent(), unit_array


def centred(unit_array):
    """Whether the pattern check passes the array's slots as they stand."""
    offsets = patterns.centred_groups(unit_array.slots, desc()["groups"], "d")
    try:
        patterns.check_centred(offsets, unit_array.px, unit_array.py)
    except ValueError:
        return False
    return True


def test_unswapped_passes():
    layout, intent, unit_array = drawn()
    assert invariants.check_centroid(layout, intent).ok
    assert centred(unit_array)


def test_every_swap_of_different_groups_fails():
    unit_array = array.UnitArray(desc())
    ring = unit_array.dummy_rows
    slots = [(c + ring, r + ring) for r in range(3) for c in range(3)]
    pairs = [(a, b) for a, b in itertools.combinations(slots, 2)
             if unit_array.slots[a[1]][a[0]] != unit_array.slots[b[1]][b[0]]]
    assert len(pairs) == 36 - (6 + 1 + 1)  # 9 slots; same-group pairs: 4 fours, 2 twos, 2 dummies
    missed = []
    passed_pattern = []
    for a, b in pairs:
        layout, intent, swapped = drawn((a, b))
        if invariants.check_centroid(layout, intent).ok:
            missed.append((a, b))
        if centred(swapped):
            passed_pattern.append((a, b))
    assert not missed, f"swaps not found: {missed}"
    assert not passed_pattern, f"swaps the pattern check let through: {passed_pattern}"
