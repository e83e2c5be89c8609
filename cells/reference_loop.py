"""Cell reference_loop: the op-amp holds X, the top of R_R, at VREF by driving VGM; the cascode mirror carries a quarter of the replica's current into R_R."""

GENERATOR = "compose"

DESCRIPTION = {
    "name": "reference_loop",
    # R_R sits between the mirror and the op-amp on X's track, so that the op-amp senses X
    # where the current enters R_R and the track's drop from the mirror is left out
    "instances": [
        ("M", "mirror_cascode", {"IN": "RD", "OUT": "X", "VDD": "VDD"}),
        ("R", "rref_array", {"X": "X", "RREF_LO": "RREF_LO", "VSS": "VSS"}),
        ("A", "opamp", {"INP": "VREF", "INN": "X", "OUT": "VGM", "IBIAS": "IBIAS", "VDD": "VDD",
                        "VSS": "VSS"}),
        ("B", "bias", {"VGM": "VGM", "IBIAS": "IBIAS", "VBM": "VBM", "VGL": "VGL", "VBL": "VBL",
                       "VDD": "VDD", "VSS": "VSS"}),
    ],
    "ports": ["VREF", "VGM", "RD", "RREF_LO", "VBM", "VGL", "VBL", "VDD", "VSS"],
    "supplies": ["VDD", "VSS"],
}

PORTS = ["VREF", "VGM", "RD", "RREF_LO", "VBM", "VGL", "VBL", "VDD", "VSS"]
