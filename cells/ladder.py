"""Cell ladder: the slave M-2M ladder, its termination and the three-way leg switches."""

GENERATOR = "ladder"

DESCRIPTION = {
    "name": "ladder",
    "kit": "ihp-sg13g2",
    "device": "sg13_hv_nmos",
    # M = 12 units of 20/3 um (240/3 um), 2M = 24 units
    "unit": {"w": 20.0, "l": 3.0},
    "fingers": 12,
    "weights": [16, 8, 4, 2, 1, 0.5],
    "termination": 0.5,
    "tags": ["16", "8", "4", "2", "1", "H"],
    "dummies": 1,
    "switch": {"w": 8.0, "l": 1.0, "per_64th": 1},
    "nets": {"input": "MS", "gate": "VGL", "termination_gate": "VBL", "node": "N{k}",
             "leg": "L{tag}", "termination": "LT", "switch_gate": "G{tag}{side}",
             "outputs": {"P": "IOUTP", "N": "IOUTN", "D": "DUMP"}, "supply": "VSS"},
}

PORTS = ["MS", "IOUTP", "IOUTN", "DUMP", "VGL", "VBL", "VSS",
         "G16P", "G16N", "G16D", "G8P", "G8N", "G8D", "G4P", "G4N", "G4D",
         "G2P", "G2N", "G2D", "G1P", "G1N", "G1D", "GHP", "GHN", "GHD"]
