"""Cell diffpair: a PMOS differential pair of 4 + 4 units of 5/5 um, interdigitated on two rows."""

GENERATOR = "diffpair"

DESCRIPTION = {
    "name": "diffpair",
    "kit": "ihp-sg13g2",
    "device": "sg13_hv_pmos",
    "w": 5.0,
    "l": 5.0,
    "fingers": 4,
    "pattern": ["ABBA", "BAAB"],
    "dummies": 1,
    "dummy_rows": 1,
    "nets": {"drain_a": "DA", "drain_b": "DB", "gate_a": "INP", "gate_b": "INN",
             "source": "TAIL", "supply": "VDD"},
}

PORTS = ["DA", "DB", "INP", "INN", "TAIL", "VDD"]
