"""Cell master_array: the master segment DAC's unit current-source array."""

from loris.patterns import centrosymmetric_pattern

COLUMNS, ROWS = 15, 9

# one-finger sink for I_m = 3.2 uA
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
    COLUMNS, ROWS, centre="1", corners="d",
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
