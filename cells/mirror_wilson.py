"""Cell mirror_wilson: the reference loop's 4:1 PMOS Wilson (four-transistor) mirror, VDD at the top."""

GENERATOR = "mirrors"

DESCRIPTION = {
    "name": "mirror_wilson",
    "kit": "ihp-sg13g2",
    "kind": "wilson",
    "device": "sg13_hv_pmos",
    "bottom": {"w": 20.0, "l": 10.0},
    "top": {"w": 20.0, "l": 5.0},
    "ratio": [4, 1],
    "pattern": "d A A B A A d",
    "top_dummies": 1,
    "nets": {"in": "IN", "out": "OUT", "supply": "VDD", "input_mid": "NX", "output_mid": "NY"},
}

PORTS = ["IN", "OUT", "VDD"]
