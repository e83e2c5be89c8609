"""The reference loop's gain and poles by hand (op-amp, replica, 4:1 mirror, R_R), and the op-amp's offset."""

import importlib.util
import math
import os
import re
from dataclasses import dataclass

from . import drift, files, mismatch, supply

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, os.pardir, os.pardir))
TABLE = os.path.join(HERE, "data", "opamp_op.csv")
WIRE = os.path.join(HERE, "data", "vgm_wire.csv")
CELLS = os.path.join(ROOT, "cells")
GENERATOR = "tools/sizing/opamp_op_table.py"
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgb")
KINDS = ("pair", "load", "tail", "unit")
COLUMNS = ("corner", "device", "w_um", "l_um") + QUANTITIES

V_REF = drift.V_REF
ERROR = 5e-4           # I_REF's finite-gain error the op-amp may leave
MIRROR_RATIO = 4
GATE_UNITS = supply.GROUP_UNITS + mismatch.REPLICA_UNITS   # master units on VGM
UNIT = (5.0, 10.0)     # master unit w, l in um

# a distributed RC line driven at one end and grounded at the other has its first pole
# where a lumped RC of this share of its capacitance would
LINE_SHARE = 4 / math.pi ** 2
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*$", re.IGNORECASE)


class TableError(ValueError):
    """A generated table or a netlist is missing, garbled or lacks a value."""


@dataclass(frozen=True)
class Point:
    w: float
    l: float
    ids: float
    gm: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cgb: float


@dataclass(frozen=True)
class Sizes:
    pair_w: float
    pair_l: float
    fingers: int
    load_w: float
    load_l: float
    loads: int


@dataclass(frozen=True)
class Loop:
    corner: supply.Corner
    r_ref: float
    gm_pair: float
    gds_out: float
    c_vgm: float
    c_x: float
    beta: float
    mirror_pole: float

    @property
    def gain(self):
        """Op-amp DC gain, gm of one half over the output's conductance."""
        return self.gm_pair / self.gds_out

    @property
    def ugf(self):
        """Op-amp unity-gain frequency in unity feedback, Hz, VGM's capacitance the only pole."""
        return self.gm_pair / (2 * math.pi * self.c_vgm)

    @property
    def loop_gain(self):
        return self.gain * self.beta

    @property
    def error(self):
        """I_REF's finite-gain error, relative."""
        return 1 / (1 + self.loop_gain)

    @property
    def required_gain(self):
        return (1 / ERROR - 1) / self.beta

    @property
    def loop_ugf(self):
        return self.beta * self.ugf

    @property
    def x_pole(self):
        """R_R with the capacitance on X, Hz."""
        return 1 / (2 * math.pi * self.r_ref * self.c_x)

    @property
    def phase_margin(self):
        """Degrees, from VGM's pole, X's pole and the op-amp's mirror pole with its zero at
        twice its frequency; the 4:1 mirror's poles are the loop cell's."""
        f = self.loop_ugf
        mirror = math.atan(f / self.mirror_pole) - math.atan(f / (2 * self.mirror_pole))
        return 90 - math.degrees(math.atan(f / self.x_pole) + mirror)


def db(value):
    return 20 * math.log10(value)


def spice_value(text):
    """A SPICE number with an optional scale suffix (1.5p, 2e-15)."""
    match = _VALUE.match(text)
    if not match:
        raise TableError(f"{text!r} is not a SPICE value")
    return float(match.group(1)) * _SUFFIX.get(match.group(2).lower(), 1.0)


def load_table(path=TABLE):
    """{(corner, kind): Point} from the generated operating-point table."""
    points = {}
    for where, cells in files.table_rows(path, GENERATOR, COLUMNS, TableError):
        line = ",".join(cells)
        corner, kind = cells[0], cells[1]
        if kind not in KINDS:
            raise TableError(f"{where}: unknown device {kind!r}")
        values = [files.number(text, where, TableError) for text in cells[2:]]
        point = Point(*values)
        if point.w <= 0 or point.l <= 0 or point.gm <= 0 or point.gds <= 0 or point.cgg <= 0 or point.ids == 0:
            raise TableError(f"{where}: w, l, gm, gds and cgg must be positive and ids nonzero: {line}")
        if (corner, kind) in points:
            raise TableError(f"{where}: {corner} {kind} appears twice")
        points[(corner, kind)] = point
    return points


def load_wire(path=WIRE, net="VGM"):
    """The extracted wiring capacitance of `net` in F, from the generated table."""
    found = [(where, fields) for where, fields in files.table_rows(path, GENERATOR, ("net", "wire_f"), TableError)
             if fields[0] == net]
    if len(found) != 1:
        raise TableError(f"{path}: expected one row for {net}")
    where, fields = found[0]
    value = files.number(fields[1], where, TableError)
    if value < 0:
        raise TableError(f"{where}: {net}'s capacitance {value} is negative")
    return value


def net_capacitance(path, net):
    """Sum of the capacitors with a terminal on `net` or one of its extracted pieces (NET__...)."""
    text = files.read_text(path, TableError)
    total, seen = 0.0, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "cC" or words[0].startswith(("*", "C*")):
            continue
        if len(words) < 4:
            raise TableError(f"{path} line {number}: a capacitor needs two nodes and a value: {line!r}")
        nodes = words[1:3]
        if any(node == net or node.startswith(net + "__") for node in nodes):
            total += spice_value(words[3])
            seen = True
    if not seen:
        raise TableError(f"{path}: no capacitor on {net}")
    return total


def opamp_sizes(cells=CELLS):
    """The input pair's and the load's sizes from the op-amp's cell description."""
    path = os.path.join(cells, "opamp.py")
    if not os.path.exists(path):
        raise TableError(f"no op-amp description {path}")
    spec = importlib.util.spec_from_file_location("cell_opamp", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    pair, load = module.DESCRIPTION["pair"], module.DESCRIPTION["load"]
    return Sizes(pair["w"], pair["l"], pair["fingers"], load["w"], load["l"], load["units"])


def subckt_values(text, device, names, source):
    """The numbers given to `names` inside the kit's subcircuit `device`; a missing subcircuit
    or value fails, naming `source`."""
    block = re.search(rf"(?ims)^\.subckt\s+{device}\b(.*?)^\.ends", text)
    if not block:
        raise TableError(f"{source}: no {device} subcircuit")
    found = {}
    for name in names:
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", block.group(1))
        if not match:
            raise TableError(f"{source}: {device} has no {name}")
        found[name] = float(match.group(1))
    return found


def rppd_capacitance(folder=None):
    """(area F/um2, perimeter F/um, head length um) of the kit's rppd capacitance."""
    folder = folder or drift.models_dir()
    text = files.read_text(os.path.join(folder, drift.MODEL_FILE), TableError)
    found = subckt_values(text, "rppd", ("cax", "cpx", "lhead"), drift.MODEL_FILE)
    # cax and cpx are given per um2 and per um, lhead in m
    return found["cax"], found["cpx"], found["lhead"] * 1e6


def rref_capacitance(geometry, kit_capacitance):
    """R_R's capacitance to its substrate, F: the rppd segments by the kit's area and perimeter
    terms (the rhigh part, under 8 % of the length, is left out)."""
    area, perimeter, head = kit_capacitance
    total = 0.0
    for segment in geometry.segments:
        if segment.device != "rppd" or not segment.count:
            continue
        length = segment.l + head
        total += segment.count * (area * length * segment.w + 2 * perimeter * (length + segment.w))
    return total


def loop(corner, points, wire, r_ref, c_rref, sizes):
    """The loop at one corner from the op table's points (one pair finger, one load unit, one
    master unit at I_REF)."""
    pair, load, unit = points["pair"], points["load"], points["unit"]
    gm_pair = sizes.fingers * pair.gm
    gds_out = sizes.fingers * pair.gds + sizes.loads * load.gds
    c_vgm = GATE_UNITS * unit.cgg + wire
    # INN's gate: half its gate-source capacitance, as the tail follows half the input
    c_in = sizes.fingers * (pair.cgs / 2 + abs(pair.cgd) + pair.cgb)
    c_x = c_in + LINE_SHARE * c_rref
    beta = mismatch.REPLICA_UNITS * unit.gm * r_ref / MIRROR_RATIO
    # the mirror node carries every load gate and the A half's drains
    c_mirror = 2 * sizes.loads * load.cgg + sizes.fingers * abs(pair.cgd)
    mirror_pole = sizes.loads * load.gm / (2 * math.pi * c_mirror)
    return Loop(corner, r_ref, gm_pair, gds_out, c_vgm, c_x, beta, mirror_pole)


def loops(table=TABLE, wire_path=WIRE, limits=supply.LIMITS, kit=None, geometry=None, sizes=None):
    corners, _ = supply.load_limits(limits)
    points = load_table(table)
    wire = load_wire(wire_path)
    kit = kit or drift.load_kit()
    geometry = geometry or drift.chosen_geometry(kit)
    sizes = sizes or opamp_sizes()
    c_rref = rref_capacitance(geometry, rppd_capacitance())
    made = []
    for corner in corners:
        missing = [kind for kind in KINDS if (corner.name, kind) not in points]
        if missing:
            raise TableError(f"{table}: no {', '.join(missing)} at {corner.name}")
        at = {kind: points[(corner.name, kind)] for kind in KINDS}
        for kind, w, l in (("pair", sizes.pair_w, sizes.pair_l), ("load", sizes.load_w, sizes.load_l),
                           ("unit",) + UNIT):
            if (at[kind].w, at[kind].l) != (w, l):
                raise TableError(f"{table}: the {kind} at {corner.name} is {at[kind].w:g}/{at[kind].l:g} um, "
                                 f"not {w:g}/{l:g} um: run {GENERATOR} again")
        made.append(loop(corner, at, wire, drift.r_ref(geometry, corner.temp, corner.res, kit), c_rref, sizes))
    return made


def offset_sigma(pair_gm_id, load_gm_id, sizes, pmos=None, nmos=None):
    """Pelgrom sigma of the op-amp's input-referred offset, V: both pair halves and both load
    sides, each side's current error referred to the input through the pair's gm/Id."""
    pmos = pmos or mismatch.kit_coefficients("sg13_hv_pmos")
    nmos = nmos or mismatch.kit_coefficients("sg13_hv_nmos")
    half = mismatch.unit_sigma_pct(sizes.pair_w, sizes.pair_l, pair_gm_id, pmos) / 100 / math.sqrt(sizes.fingers)
    side = mismatch.unit_sigma_pct(sizes.load_w, sizes.load_l, load_gm_id, nmos) / 100 / math.sqrt(sizes.loads)
    return math.sqrt(2 * half ** 2 + 2 * side ** 2) / pair_gm_id


MISMATCH_FILE = "resistors_mod_mismatch.lib"


def resistor_sigma_pct(device, w, l, folder=None, text=None):
    """Sigma of one resistor segment, %, from the kit's r3_cmc mismatch terms: the sheet's
    (smm_rsh, % for 1 um2) over the root of the area, and the width's and length's (smm_w,
    smm_l, absolute um) as fractions of the segment."""
    if text is None:
        folder = folder or drift.models_dir()
        text = files.read_text(os.path.join(folder, MISMATCH_FILE), TableError)
    found = subckt_values(text, device, ("smm_rsh", "smm_w", "smm_l"), MISMATCH_FILE)
    sheet = found["smm_rsh"] / math.sqrt(w * l)
    width = 100 * found["smm_w"] / (w * math.sqrt(l))
    length = 100 * found["smm_l"] / (l * math.sqrt(w))
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def rref_sigma_pct(geometry, kit, folder=None, text=None):
    """Sigma of R_R, %: every segment's own sigma weighted by its share of R_R at typ, 27 C."""
    total = drift.r_ref(geometry, 27.0, "typ", kit)
    variance = 0.0
    for segment in geometry.segments:
        if not segment.count:
            continue
        share = drift.r_ref(drift.Geometry((segment,)), 27.0, "typ", kit) / total / segment.count
        sigma = resistor_sigma_pct(segment.device, segment.w, segment.l, folder, text)
        variance += segment.count * (share * sigma) ** 2
    return math.sqrt(variance)


def iref_sigma_pct(offset, rref_pct, v_ref=V_REF):
    """Sigma of I_REF, %: the op-amp's offset over V_REF and R_R's own spread."""
    return math.sqrt((100 * offset / v_ref) ** 2 + rref_pct ** 2)


def least(made, key):
    """The loop of least `key`; the first such on a tie."""
    if not made:
        raise ValueError("no loops")
    return min(made, key=key)


def report(table=TABLE, wire_path=WIRE):
    made = loops(table, wire_path)
    lines = ["| corner | R_R kOhm | gain dB | needed dB | UGF kHz | C(VGM) pF | beta | loop gain dB | "
             "I_REF error % | loop UGF kHz | X pole kHz | mirror pole kHz | phase margin deg |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for made_loop in made:
        lines.append(f"| {made_loop.corner.name} | {made_loop.r_ref / 1e3:.1f} | {db(made_loop.gain):.2f} "
                     f"| {db(made_loop.required_gain):.2f} | {made_loop.ugf / 1e3:.1f} "
                     f"| {made_loop.c_vgm * 1e12:.2f} | {made_loop.beta:.2f} | {db(made_loop.loop_gain):.1f} "
                     f"| {100 * made_loop.error:.4f} | {made_loop.loop_ugf / 1e3:.0f} "
                     f"| {made_loop.x_pole / 1e3:.0f} | {made_loop.mirror_pole / 1e3:.0f} "
                     f"| {made_loop.phase_margin:.1f} |")
    need = max(made, key=lambda made_loop: made_loop.required_gain)
    slack = least(made, key=lambda made_loop: db(made_loop.gain) - db(made_loop.required_gain))
    margin = least(made, key=lambda made_loop: made_loop.phase_margin)
    lines.append(f"gain needed for {100 * ERROR:g} %: {db(need.required_gain):.2f} dB at {need.corner.name}; "
                 f"least slack {db(slack.gain) - db(slack.required_gain):.2f} dB at {slack.corner.name}; "
                 f"least phase margin {margin.phase_margin:.1f} deg at {margin.corner.name}")
    points = load_table(table)
    sizes = opamp_sizes()
    pair, load = points[("tt", "pair")], points[("tt", "load")]
    sigma = offset_sigma(pair.gm / abs(pair.ids), load.gm / abs(load.ids), sizes)
    lines.append(f"offset sigma at tt (Pelgrom, pair and load): {1e3 * sigma:.3f} mV")
    kit = drift.load_kit()
    rref = rref_sigma_pct(drift.chosen_geometry(kit), kit)
    lines.append(f"R_R sigma (kit resistor mismatch): {rref:.4f} %; I_REF sigma: "
                 f"{iref_sigma_pct(sigma, rref):.4f} %")
    return lines
