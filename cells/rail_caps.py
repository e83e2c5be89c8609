"""Cell rail_caps: the decoupling that holds VBM and VBL while the switch drivers draw gate charge from them."""

GENERATOR = "rail_caps"

DESCRIPTION = {
    "name": "rail_caps",
    "kit": "ihp-sg13g2",
    "cap": (10.0, 10.0),
    # units of 10/10 um for each rail
    "rails": {"VBM": 56, "VBL": 100},
    "row_units": 13,
    "vss": "VSS",
}

PORTS = ["VBM", "VBL", "VSS"]
