"""Differential pairs of one-finger units on a common-centroid pattern, in a block of rows."""

from fractions import Fraction

from . import devices, geom, pdk
from . import intent as intent_file
from . import rows as block_rows
from .mirrors import SUPPLY, TIE

HALVES = ("A", "B")
NETS = ("drain_a", "drain_b", "gate_a", "gate_b", "source")
MAX_W = 10.0  # widest finger loris draws


def read_pattern(pattern):
    """Rows of tokens, top row first, from a list of rows or one string with / between
    rows; spaces are ignored."""
    if isinstance(pattern, str):
        pattern = pattern.split("/")
    rows = []
    for row in pattern:
        if isinstance(row, str):
            rows.append([token for token in row if not token.isspace()])
        else:
            rows.append(list(row))
    if not rows or not all(rows):
        raise ValueError(f"pattern {pattern!r} has an empty row")
    for r, row in enumerate(rows):
        for token in row:
            if token not in HALVES:
                raise ValueError(f"pattern row {r} holds the unknown token {token!r}: a pair's "
                                 f"tokens are {' and '.join(HALVES)}")
    lengths = [len(row) for row in rows]
    if len(set(lengths)) != 1:
        raise ValueError(f"pattern rows are of unequal length {lengths}")
    return rows


def check_pattern(rows, fingers):
    """Refuse a pattern whose halves have other than `fingers` units each, or whose A or
    B centroid is not exactly on the pattern's centre, in slot units."""
    text = "/".join("".join(row) for row in rows)
    cx, cy = Fraction(len(rows[0]) - 1, 2), Fraction(len(rows) - 1, 2)
    for half in HALVES:
        slots = [(c, r) for r, row in enumerate(rows) for c, token in enumerate(row)
                 if token == half]
        if len(slots) != fingers:
            raise ValueError(f"pattern {text} has {len(slots)} {half} units, not fingers = "
                             f"{fingers}")
        dx = Fraction(sum(c for c, _ in slots), fingers) - cx
        dy = Fraction(sum(r for _, r in slots), fingers) - cy
        if dx or dy:
            raise ValueError(f"pattern {text} cannot be centred: the {half} centroid is "
                             f"({float(dx):g}, {float(dy):g}) slots off the pattern's centre")


def count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{name} {value!r} is not a whole count of {least} or more")
    return value


class DiffPair:
    def __init__(self, description):
        self.description = description
        pdk.check_kit(description.get("kit", pdk.KIT))
        self.name = description["name"]
        self.device = description["device"]
        if self.device not in SUPPLY:
            raise ValueError(f"unknown device {self.device!r}: loris draws pairs of "
                             f"{', '.join(SUPPLY)}")
        self.w, self.l = devices.check_size(self.device, description["w"], description["l"])
        if self.w > MAX_W + 1e-9:
            raise ValueError(f"W = {self.w:g} um is wider than a finger may be ({MAX_W:g} um)")
        self.fingers = count(description["fingers"], "fingers", 1)
        self.dummies = count(description.get("dummies", 1), "dummies", 0)
        self.dummy_rows = count(description.get("dummy_rows", 1), "dummy_rows", 0)
        self.pattern = read_pattern(description["pattern"])
        check_pattern(self.pattern, self.fingers)

        nets = description["nets"]
        missing = [key for key in NETS if key not in nets]
        if missing:
            raise ValueError(f"pair nets lack {', '.join(missing)}")
        self.nets = {key: nets[key] for key in NETS}
        self.supply = nets.get("supply", SUPPLY[self.device])
        names = list(self.nets.values()) + [self.supply]
        if len(set(names)) != len(names):
            raise ValueError(f"pair nets {names} are not distinct")

        self.block = block_rows.Block(self.name, self.device, self.rows(), self.supply,
                                      self.ports())

    def rows(self, prefix=""):
        """The pair's row specs for rows.Block, dummy rows included, all in one band;
        unit names and the band start with `prefix`."""
        nets = self.nets
        made = {"A": 0, "B": 0, "DUMMY": 0}

        def unit(kind):
            name = f"{prefix}{'M' + kind if kind in HALVES else kind}_{made[kind]}"
            made[kind] += 1
            if kind == "DUMMY":
                return block_rows.dummy(name, self.supply, self.w, self.l)
            side = kind.lower()
            return {"name": name, "d": nets["drain_" + side], "g": nets["gate_" + side],
                    "s": nets["source"], "w": self.w, "l": self.l}

        columns = len(self.pattern[0]) + 2 * self.dummies
        tokens = [["DUMMY"] * columns for _ in range(self.dummy_rows)]
        tokens += [["DUMMY"] * self.dummies + row + ["DUMMY"] * self.dummies
                   for row in self.pattern]
        tokens += [["DUMMY"] * columns for _ in range(self.dummy_rows)]
        return [{"units": [unit(kind) for kind in row], "w": self.w, "l": self.l,
                 "band": prefix + "pair"} for row in tokens]

    def ports(self):
        nets = self.nets
        return [nets["drain_a"], nets["drain_b"], nets["gate_a"], nets["gate_b"], nets["source"],
                self.supply]

    def units(self):
        """Every unit, the pair's halves first and then the dummies."""
        made = [unit for spec in self.rows() for unit in spec["units"]]
        return ([unit for unit in made if not unit.get("dummy")]
                + [unit for unit in made if unit.get("dummy")])

    def size(self):
        return self.block.size()

    def draw(self, layout=None, labels=True):
        return self.block.draw(layout, labels)

    def netlist(self, ports=None):
        """SPICE subcircuit written from the description, never from the layout."""
        ports = block_rows.check_ports(ports, self.ports())
        return block_rows.subcircuit(self.name, ports, self.units(), devices.model(self.device),
                                     self.supply)

    def intent(self):
        nets = self.nets
        groups = {nets["drain_a"]: self.fingers, nets["drain_b"]: self.fingers}
        ring = intent_file.ring(self.supply, TIE[self.device], self.block.outer)
        return intent_file.unit_array(self.name, pdk.GRID, groups, None, self.supply,
                                      self.block.nets + [self.supply], [ring],
                                      gate_nets={nets["drain_a"]: nets["gate_a"],
                                                 nets["drain_b"]: nets["gate_b"]},
                                      source_net=nets["source"])


def build(description, gds, spice=None, intent=None, ports=None):
    return geom.write_views(DiffPair(description), description["name"], "loris.diffpair", gds,
                            spice, intent, ports)
