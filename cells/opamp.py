"""Cell opamp: the reference loop's op-amp, a five-transistor OTA whose output drives VGM."""

GENERATOR = "opamp"

DESCRIPTION = {
    "name": "opamp",
    "kit": "ihp-sg13g2",
    # input pair: 100 um2 a half for the offset, gm kept low so that VGM's 20 pF is the loop's
    # dominant pole (tools/sizing/opamp_study.py)
    "pair": {"w": 5.0, "l": 5.0, "fingers": 4, "pattern": ["ABBA", "BAAB"], "dummies": 1,
             "dummy_rows": 1},
    # a quarter of IBIAS in the tail
    "tail": {"w": 10.0, "l": 5.0, "units": 1, "bias_units": 4, "pattern": "BBTBB", "dummies": 1},
    # mirror load of master-unit geometry, two units a side
    "load": {"w": 5.0, "l": 10.0, "units": 2, "pattern": ["AB", "BA"], "dummies": 1, "dummy_rows": 1},
    "nets": {"inp": "INP", "inn": "INN", "out": "OUT", "bias": "IBIAS", "tail": "TAIL",
             "mirror": "DA", "vdd": "VDD", "vss": "VSS"},
}

PORTS = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]
