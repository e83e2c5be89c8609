"""Cell bias: VBM, VGL and VBL for the master switches, the ladder and the leg switches, made from copies of I_REF off VGM."""

GENERATOR = "bias"

DESCRIPTION = {
    "name": "bias",
    "kit": "ihp-sg13g2",
    # copies of I_REF: master-unit geometry on VGM, then a pmos mirror
    "unit": (5.0, 10.0),
    "mirror": (10.0, 5.0),
    # long enough that the follower and its diode differ little through DIBL
    "follower": (10.0, 5.0),
    # each replica at its device's full-scale current density with I_REF: one master switch
    # element, a ladder unit scaled from 20/3 um at 64 I_REF / 24, one leg switch element
    # VBM and VBL carry two copies on two replicas, for the gm that brings them back after the
    # drivers' charge
    "rails": {"VBM": {"replica": (9.375, 0.5), "copies": 2}, "VGL": {"replica": (7.5, 3.0)},
              "VBL": {"replica": (8.0, 1.0), "copies": 2}},
    # rppd units of R_R's size from VSS to each level, each part trimmed by one shorter unit;
    # 3, 2 and 1 I_REF flow in the three parts, and the rhigh unit gives VBL's level about
    # R_R's share of rhigh, so that it holds over temperature as R_R does
    "levels": {"w": 1.0,
               "parts": {"VBM": [("rppd", 49.7, 4), ("rppd", 42.3, 1)],
                         "VGL": [("rppd", 49.7, 2), ("rppd", 34.4, 1)],
                         "VBL": [("rppd", 49.7, 8), ("rppd", 24.4, 1), ("rhigh", 19.06, 1)]}},
    # the op-amp's bias: one 10/2 um unit against eight over rppd, a copy into IBIAS
    "core": {"nmos": (10.0, 2.0), "ratio": 8, "resistor": ("rppd", 49.7, 3)},
    "startup": {"kick": (1.0, 10.0), "pull": (0.5, 30.0)},
    "row_units": 5,
    "nets": {"vgm": "VGM", "ibias": "IBIAS", "vbm": "VBM", "vgl": "VGL", "vbl": "VBL",
             "vdd": "VDD", "vss": "VSS"},
}

PORTS = ["VGM", "IBIAS", "VBM", "VGL", "VBL", "VDD", "VSS"]
