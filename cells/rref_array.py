"""Cell rref_array: R_R, the reference loop's resistor, of rppd with an rhigh part (7.56 % by the hand model)."""

GENERATOR = "resistors"

RPPD = {"device": "rppd", "w": 1.0, "l": 49.7, "count": 27}
RHIGH = {"device": "rhigh", "w": 1.0, "l": 19.06, "count": 1}
UNITS = RPPD["count"] + RHIGH["count"]

# X at the top of the string and RREF_LO at the rhigh's low end, as benches/rref.inc has it.
# The row folds back on itself so that the rhigh sits in its middle: the first half of the
# rppd units runs left to right, the rest runs from the right end back to the rhigh.
HALF = (RPPD["count"] + 1) // 2
PATTERN = (list(range(1, HALF + 1)) + list(range(UNITS, RPPD["count"], -1))
           + list(range(RPPD["count"], HALF, -1)))

DESCRIPTION = {
    "name": "rref_array",
    "kit": "ihp-sg13g2",
    "segments": [RPPD, RHIGH],
    "grouping": "series",
    "taps": {"X": 0, "RREF_LO": UNITS},
    "pattern": PATTERN,
    "dummies": 1,
    "substrate": "VSS",
}

PORTS = ["X", "RREF_LO", "VSS"]
