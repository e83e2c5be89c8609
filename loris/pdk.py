"""SG13G2 facts that drawing needs: layers, grid and a few rules.

Rules are cited from the kit's layout rules document, "SG13G2 Layout Rules",
Rev. 0.4 (2024-12-19), by section and rule name. Values are in micrometres.
Only the rules the loris generators draw against are here; the kit's KLayout
DRC deck (run by `signoff run`) remains the judge of every rule.
"""

KIT = "ihp-sg13g2"
KITS = (KIT,)

# Database unit of every GDS loris writes (1 nm), and the drawing grid
# (section 3.1, Grid Rules: 5 nm).
DBU = 0.001
GRID = 0.005

# (layer, datatype) pairs, from the kit's KLayout layer properties (sg13g2.lyp).
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}

# Metals that carry nets, bottom up, with the via layer below each and the
# label (text) layer on it.
METALS = ("Metal1", "Metal2", "Metal3")
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2"}

RULES = {
    # 5.1 NWell
    "NW.b1": 1.80,   # min PWell width between NWells of different nets
    "NW.c1": 0.62,   # enclosure of P+Activ inside ThickGateOx
    "NW.e1": 0.62,   # enclosure of an n+ tie inside ThickGateOx
    # 5.5 Activ
    "Act.a": 0.15,   # min width
    "Act.b": 0.21,   # min space
    # 5.7 ThickGateOxide
    "TGO.a": 0.27,   # extension over Activ
    "TGO.c": 0.34,   # extension over GatPoly over Activ
    "TGO.f": 0.86,   # min width
    # 5.8 GatPoly
    "Gat.a3": 0.45,  # min channel length, 3.3 V NFET
    "Gat.a4": 0.40,  # min channel length, 3.3 V PFET
    "Gat.b": 0.18,   # min space
    "Gat.b1": 0.25,  # min space between unrelated 3.3 V gates over Activ
    "Gat.c": 0.18,   # end cap over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    # 5.10 pSD
    "pSD.a": 0.31,   # min width
    "pSD.c": 0.18,   # enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,  # space to N+Activ in NWell
    "pSD.j1": 0.40,  # space to NFET gate inside ThickGateOx
    # 5.14 Cont
    "Cnt.a": 0.16,   # exact size
    "Cnt.b": 0.18,   # min space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    # 5.16 Metal1
    "M1.a": 0.16,    # min width
    "M1.b": 0.18,    # min space
    "M1.c1": 0.05,   # enclosure of Cont on two opposite sides
    # 5.17 Metal(n=2-5)
    "Mn.a": 0.20,    # min width
    "Mn.b": 0.21,    # min space
    # 5.19 Via1 and 5.20 Via(n=2-4)
    "V1.a": 0.19,    # exact size
    "V1.b": 0.22,    # min space
    "V1.c1": 0.05,   # Metal1 enclosure on two opposite sides
    "Vn.c1": 0.05,   # Metal(n) enclosure on two opposite sides
    # 7.2.2 Additional Rules for Substrate and NWell Ties
    "LU.a": 20.0,    # max space from P+Activ in NWell to an NWell tie
    "LU.b": 20.0,    # max space from N+Activ in PWell to a substrate tie
    "LU.d1": 6.0,    # max substrate-tie Activ extension beyond Cont
}


def snap(value):
    """Round a length in um to the drawing grid (section 3.1)."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def check_kit(kit):
    """Refuse any kit but the one whose rules are written here."""
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}: loris draws only for {', '.join(KITS)}")
    return kit
