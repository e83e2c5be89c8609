"""Cell master_switches: the master groups' switch pairs to MS or DUMP, and R's always-on device."""

GENERATOR = "switches"

DESCRIPTION = {
    "name": "master_switches",
    "kit": "ihp-sg13g2",
    "device": "sg13_hv_nmos",
    # one element per master unit, so that every group runs at one current density
    "w": 9.375,
    "l": 0.5,
    "groups": [1, 2, 4, 8, 16, 32, 64],
    "replica": 4,
    "columns": 34,
    "dummies": 1,
    "nets": {"source": "D{k}", "gate_ms": "GM{k}", "gate_dump": "GD{k}", "ms": "MS",
             "dump": "DUMP", "replica_source": "DR", "replica_drain": "RD",
             "replica_gate": "VBM", "supply": "VSS"},
}

PORTS = ["D1", "D2", "D4", "D8", "D16", "D32", "D64", "DR", "MS", "DUMP", "RD", "VBM", "VSS",
         "GM1", "GD1", "GM2", "GD2", "GM4", "GD4", "GM8", "GD8", "GM16", "GD16", "GM32", "GD32",
         "GM64", "GD64"]
