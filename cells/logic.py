"""Cell logic: the Table 1 segment decode and the switch drivers, in hv gates in two rows."""

GENERATOR = "logic"

LOGIC = {"wn": 1.0, "wp": 2.0, "l": 0.45}
DELAY = {"wn": 0.3, "wp": 0.6, "l": 6.0}
DRIVER = {"wn": 4.0, "wp": 6.0, "l": 0.45}

# master groups by their Table 1 select, and the legs by their bits
GROUPS = {1: "G", 2: "F", 4: "E", 8: "D", 16: "C", 32: "B", 64: "A"}
LEGS = {"16": "ETA", "8": "5", "4": "6", "2": "7", "1": "8"}


def gate(name, kind, inputs, out, size):
    return {"name": name, "kind": kind, "in": list(inputs), "out": out, **size}


def decoder(prefix, bit):
    """Table 1 on one copy of the bits: `bit(i)` names B_i, `prefix` the copy's outputs.
    Returns the gates; the copy's nets are bit(i), bit(i)+"N", prefix+X and prefix+X+"N"."""
    made = [gate(f"{prefix}I{i}", "inv", [bit(i)], bit(i) + "N", LOGIC) for i in (1, 2, 3, 4)]
    b2, b3, b4 = bit(2), bit(3), bit(4)
    n2, n3, n4 = b2 + "N", b3 + "N", b4 + "N"
    selects = {"A": [n2, n3, n4], "B": [n2, n3, b4], "C": [n2, b3, n4], "D": [n2, b3, b4],
               "E": [b2, n3, n4], "F": [b2, n3, b4]}
    for x, inputs in selects.items():
        made.append(gate(f"{prefix}{x}", "nor3", inputs, prefix + x, LOGIC))
    made.append(gate(f"{prefix}G", "nor2", [b2, b3], prefix + "G", LOGIC))
    for x in "ABCDEFG":
        made.append(gate(f"{prefix}{x}I", "inv", [prefix + x], prefix + x + "N", LOGIC))
    made.append(gate(f"{prefix}ETA", "nand3", [n2, n3, n4], prefix + "ETA", LOGIC))
    # active-low leg selects towards IOUTP (B1) and IOUTN
    for leg, source in LEGS.items():
        b = prefix + "ETA" if source == "ETA" else bit(int(source))
        made.append(gate(f"{prefix}P{leg}", "nand2", [b, bit(1)], f"{prefix}P{leg}N", LOGIC))
        made.append(gate(f"{prefix}N{leg}", "nand2", [b, bit(1) + "N"], f"{prefix}N{leg}N", LOGIC))
    return made


def now_bit(i):
    return f"B{i}"


def late_bit(i):
    return f"D{i}"


# every bit delayed through two long inverters
DELAYS = []
for i in range(1, 9):
    DELAYS += [gate(f"DL{i}A", "inv", [f"B{i}"], f"DL{i}", DELAY),
               gate(f"DL{i}B", "inv", [f"DL{i}"], f"D{i}", DELAY)]

NOW = decoder("S", now_bit)
LATE = decoder("T", late_bit)

# each switch gate is on while its select holds now or held one delay ago, so the next path
# of a pair or triple is on before the last one turns off
MASTER = []
for k, x in GROUPS.items():
    MASTER += [gate(f"XGM{k}", "nand2", [f"S{x}N", f"T{x}N"], f"GM{k}", DRIVER),
               gate(f"XGD{k}", "nand2", [f"S{x}", f"T{x}"], f"GD{k}", DRIVER)]

LEG = []
for leg, source in LEGS.items():
    now = "SETA" if source == "ETA" else f"B{source}"
    late = "TETA" if source == "ETA" else f"D{source}"
    LEG += [gate(f"XG{leg}P", "nand2", [f"SP{leg}N", f"TP{leg}N"], f"G{leg}P", DRIVER),
            gate(f"XG{leg}N", "nand2", [f"SN{leg}N", f"TN{leg}N"], f"G{leg}N", DRIVER),
            gate(f"XG{leg}D", "nand2", [now, late], f"G{leg}D", DRIVER)]
# leg 1/2 is always on: it follows the sign, and its dump switch stays off
LEG += [gate("XGHP", "nand2", ["B1N", "D1N"], "GHP", DRIVER),
        gate("XGHN", "nand2", ["B1", "D1"], "GHN", DRIVER),
        gate("XGHD", "inv", ["VDD"], "GHD", DRIVER)]

OUTPUTS = [g["out"] for g in MASTER + LEG]

def by_name(gates_, names):
    found = {g["name"]: g for g in gates_}
    return [found[name] for name in names]


# the upper row holds both decoder copies, each function above the drivers it feeds; the
# lower row holds the delays, then the master drivers, then the leg drivers
BIT_INVERTERS = by_name(NOW + LATE, [f"{copy}I{i}" for i in (1, 2, 3, 4) for copy in "ST"])
MASTER_DECODE = by_name(NOW + LATE, [f"{copy}{x}{tail}" for x in reversed("ABCDEFG")
                                     for tail in ("", "I") for copy in "ST"])
LEG_DECODE = by_name(NOW + LATE, ["SETA", "TETA"] + [f"{copy}{side}{leg}" for leg in LEGS
                                                    for side in "PN" for copy in "ST"])

DESCRIPTION = {
    "name": "logic",
    "kit": "ihp-sg13g2",
    "rows": [
        {"facing": "down", "offset": 50,
         "segments": [{"supply": "VDD",
                       "gates": BIT_INVERTERS + MASTER_DECODE + LEG_DECODE
                       + [{"name": "TIEVDD", "kind": "tie", "net": "VDD"}]}]},
        {"facing": "up",
         "segments": [{"supply": "VDD", "gates": DELAYS},
                      {"supply": "VBM", "gates": MASTER},
                      {"supply": "VBL", "gates": LEG}]},
    ],
    "inputs": [f"B{i}" for i in range(1, 9)],
    "outputs": OUTPUTS,
    "nets": {"vdd": "VDD", "vss": "VSS", "vbm": "VBM", "vbl": "VBL"},
}

PORTS = [f"B{i}" for i in range(1, 9)] + OUTPUTS + ["VBM", "VBL", "VDD", "VSS"]
