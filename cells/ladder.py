"""Cell ladder: the slave M-2M ladder, its termination and the three-way leg switches."""

GENERATOR = "ladder"

DESCRIPTION = {
    "name": "ladder",
    "kit": "ihp-sg13g2",
    "device": "sg13_hv_nmos",
    # start size: M = 8 units of 20/2 um, 2M = 16 units
    "unit": {"w": 20.0, "l": 2.0},
    "fingers": 8,
    "weights": [16, 8, 4, 2, 1, 0.5],
    "termination": 0.5,
    "tags": ["16", "8", "4", "2", "1", "H"],
    "dummies": 1,
    "switch": {"w": 8.0, "l": 0.5, "per_64th": 1},
    "nets": {"input": "MS", "gate": "VGL", "termination_gate": "VBL", "node": "N{k}",
             "leg": "L{tag}", "termination": "LT", "switch_gate": "G{tag}{side}",
             "outputs": {"P": "IOUTP", "N": "IOUTN", "D": "DUMP"}, "supply": "VSS"},
}

PORTS = ["MS", "IOUTP", "IOUTN", "DUMP", "VGL", "VBL", "VSS",
         "G16P", "G16N", "G16D", "G8P", "G8N", "G8D", "G4P", "G4N", "G4D",
         "G2P", "G2N", "G2D", "G1P", "G1N", "G1D", "GHP", "GHN", "GHD"]
