"""Cell master_array: the master segment DAC's unit current-source array.

15 x 9 slots (architecture, section 1.2): group 1 on the centre slot; the four-unit
replica R and groups 2 and 4 on the innermost point-symmetric pairs; groups 8, 16,
32 and 64 spread over the remaining pairs in proportion to their size; the two dummy
pairs on the four corners; one ring of dummy units around; a p+ guard ring to VSS.
Unit: one-finger sg13_hv_nmos sink for I_m = 3.2 uA, gate VGM (sizing in doc/design.md).
"""

from loris.array import centrosymmetric_pattern

COLS, ROWS = 15, 9
UNIT_W, UNIT_L = 5.0, 10.0

GROUPS = {
    "1": {"net": "D1", "units": 1},
    "2": {"net": "D2", "units": 2},
    "4": {"net": "D4", "units": 4},
    "8": {"net": "D8", "units": 8},
    "16": {"net": "D16", "units": 16},
    "32": {"net": "D32", "units": 32},
    "64": {"net": "D64", "units": 64},
    "R": {"net": "DR", "units": 4},
}

PATTERN = centrosymmetric_pattern(
    COLS, ROWS, centre="1", corners="d",
    pairs=[("R", 2, "inner"), ("2", 1, "inner"), ("4", 2, "inner"),
           ("8", 4, "spread"), ("16", 8, "spread"), ("32", 16, "spread"), ("64", 32, "spread")])

DESCRIPTION = {
    "name": "master_array",
    "kit": "ihp-sg13g2",
    "device": "sg13_hv_nmos",
    "w": UNIT_W,
    "l": UNIT_L,
    "fingers": 1,
    "groups": GROUPS,
    "dummy": "d",
    "gate": "VGM",
    "source": "VSS",
    "pattern": PATTERN,
    "dummy_rows": 1,
    "gap": 1.0,
}

PORTS = ["D1", "D2", "D4", "D8", "D16", "D32", "D64", "DR", "VGM", "VSS"]
