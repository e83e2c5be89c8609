"""The five layout invariants of a loris unit array, read from the drawn GDS."""

from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from ..intent import LOGIC
from .extract import ROUTED, TIES, extraction

TIE_NAME = {"ptap": "substrate-tie", "ntap": "well-tie"}


@dataclass
class Result:
    name: str
    ok: bool
    message: str
    problems: list = field(default_factory=list)
    worst: object = None

    def line(self):
        return f"{self.name} {'PASS' if self.ok else 'FAIL'} {self.message}"

    def __bool__(self):
        return self.ok


def _fail(name, problems, head="", worst=None):
    more = f" (+{len(problems) - 3} more)" if len(problems) > 3 else ""
    message = (head + ": " if head else "") + "; ".join(problems[:3]) + more
    return Result(name, False, message, problems, worst)


def _no_units(name, extracted):
    return Result(name, False, f"no unit gates (GatPoly AND Activ) in cell {extracted.top.name}",
                  ["no units"])


def _nm(dbu_value, extracted):
    value = float(dbu_value) * extracted.dbu * 1000
    return f"{value:+.1f}"


def classify(extracted, unit):
    """('dummy', None) | ('group', name) | ('bad', reason) from a unit's diffusions."""
    groups, dummy = extracted.intent["groups"], extracted.intent["dummy_net"]
    if not unit.sd_nets:
        return "bad", "has no diffusion"
    reached = set()
    for net in unit.sd_nets:
        names = extracted.listed_names(net)
        if not names:
            return "bad", f"diffusion on {extracted.net_text(net)}, no known net"
        reached.update(names)
    found = sorted(name for name in reached if name in groups)
    if len(found) > 1:
        return "bad", f"diffusions reach several groups {', '.join(found)}"
    if len(found) == 1:
        return "group", found[0]
    if reached == {dummy}:
        return "dummy", None
    return "bad", f"diffusions reach {', '.join(sorted(reached))}, no group"


def _where(extracted, unit):
    return "unit at " + extracted.um(*unit.double_centre)


def check_centroid(layout_or_path, intent=None):
    """Each group's centroid lies within one grid step of the array centre, in x and in y."""
    name = "centroid"
    extracted = extraction(layout_or_path, intent)
    if not extracted.units:
        return _no_units(name, extracted)
    problems = []
    members = {}
    for unit in extracted.units:
        kind, what = classify(extracted, unit)
        if kind == "bad":
            problems.append(f"{_where(extracted, unit)} {what}")
        elif kind == "group":
            members.setdefault(what, []).append(unit)
    wanted = extracted.intent["groups"]
    for group in sorted(set(wanted) | set(members)):
        count, expected = len(members.get(group, [])), wanted.get(group)
        if expected is None:
            problems.append(f"group {group} not in the intent ({count} units)")
        elif count != expected:
            problems.append(f"group {group} has {count} units, intent {expected}")

    # offsets from the doubled array centre
    box = extracted.array_box
    cx2, cy2 = box.left + box.right, box.bottom + box.top
    tolerance = extracted.grid_dbu
    offsets = []
    for group, units in members.items():
        n = len(units)
        dx = Fraction(sum(unit.double_centre[0] for unit in units) - n * cx2, 2 * n)
        dy = Fraction(sum(unit.double_centre[1] for unit in units) - n * cy2, 2 * n)
        offsets.append((max(abs(dx), abs(dy)), group, dx, dy))
    offsets.sort(key=lambda offset: (-offset[0], offset[1]))
    worst = (offsets[0][1], offsets[0][0]) if offsets else None

    limit = f"limit {float(tolerance) * extracted.dbu * 1000:.1f} nm"
    off_text = [f"{group} off by ({_nm(dx, extracted)}, {_nm(dy, extracted)}) nm"
                for _, group, dx, dy in offsets]
    bad_off = [text for (largest, *_), text in zip(offsets, off_text) if largest > tolerance]
    if bad_off or problems:
        return _fail(name, bad_off + problems, limit, worst)
    head = f"{len(offsets)} groups on the array centre {extracted.um(cx2, cy2)}"
    if offsets:
        head += f", worst {off_text[0]}"
    return Result(name, True, f"{head}, {limit}", [], worst)


def _pitch(centres, axis):
    """The most frequent step, along `axis`, between consecutive units of one line
    (units sharing the other coordinate exactly); ties go to the smaller step."""
    lines = {}
    for centre in centres:
        lines.setdefault(centre[1 - axis], []).append(centre[axis])
    steps = Counter()
    for values in lines.values():
        values.sort()
        steps.update(b - a for a, b in zip(values, values[1:]))
    if not steps:
        return None
    return max(steps.items(), key=lambda item: (item[1], -item[0]))[0]


def check_neighbours(layout_or_path, intent=None):
    """Every unit but a dummy has a twin of its gate size at the pitch on all four sides."""
    name = "neighbours"
    extracted = extraction(layout_or_path, intent)
    if not extracted.units:
        return _no_units(name, extracted)
    at = {unit.double_centre: unit for unit in extracted.units}
    px = _pitch(at, 0)
    py = _pitch(at, 1)
    problems = []
    checked = 0
    for unit in extracted.units:
        kind, _ = classify(extracted, unit)
        if kind == "dummy":
            continue
        checked += 1
        missing = []
        for side, step in (("left", (-1, 0)), ("right", (1, 0)), ("bottom", (0, -1)), ("top", (0, 1))):
            pitch = px if step[0] else py
            if pitch is None:
                missing.append(f"{side} (one {'column' if step[0] else 'row'} only)")
                continue
            x2, y2 = unit.double_centre
            twin = at.get((x2 + step[0] * pitch, y2 + step[1] * pitch))
            if twin is None:
                missing.append(side)
            elif twin.size != unit.size:
                missing.append(f"{side} (gate {twin.box.width()}x{twin.box.height()} nm, "
                               f"not {unit.box.width()}x{unit.box.height()})")
        if missing:
            problems.append(f"{_where(extracted, unit)} lacks a twin on the {', '.join(missing)}")
    pitch_text = ("pitch " + " x ".join("none" if pitch is None else f"{pitch * extracted.dbu / 2:.3f}"
                                        for pitch in (px, py)) + " um")
    if problems:
        return _fail(name, problems, pitch_text)
    return Result(name, True, f"{checked} units each with four twins at {pitch_text}")


def _loops(extracted, region):
    """Polygons of `region` that are one piece whose hole(s) hold every unit gate."""
    gates = extracted.regions["gate"]
    array_box = extracted.array_box
    loops = []
    for poly in region.each_merged():
        box = poly.bbox()
        if not (box.left <= array_box.left and box.bottom <= array_box.bottom
                and box.right >= array_box.right and box.top >= array_box.top):
            continue
        if poly.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(poly.each_point_hull())))
        if not (gates - hull).is_empty():
            continue
        if not (gates & db.Region(poly)).is_empty():
            continue
        loops.append(poly)
    return loops


def _tie_region(extracted, kind):
    """Tie Activ of one kind, GatPoly crossings included: p+ outside NWell, n+ inside."""
    regions = extracted.regions
    if kind == "ptap":
        return (regions["Activ"] & regions["pSD"]) - regions["NWell"]
    return (regions["Activ"] - regions["pSD"]) & regions["NWell"]


def _tie_net(extracted, loop, kind):
    """Net of a tie loop, probed on a part of it that is not under GatPoly."""
    for poly in (db.Region(loop) - extracted.regions["GatPoly"]).each_merged():
        return extracted.net_of_poly(kind, poly)
    return None


def _outer_box(extracted, outer):
    try:
        x1, y1, x2, y2 = (int(round(float(value) / extracted.dbu)) for value in outer)
    except (TypeError, ValueError):
        return None
    return db.Box(x1, y1, x2, y2)


def _box_um(extracted, box):
    return "[" + ", ".join(f"{value * extracted.dbu:.3f}"
                           for value in (box.left, box.bottom, box.right, box.top)) + "]"


def check_ring(layout_or_path, intent=None):
    """Each intent ring is a closed tie loop and a closed Metal1 loop around every gate, on its supply."""
    name = "ring"
    extracted = extraction(layout_or_path, intent)
    if not extracted.units:
        return _no_units(name, extracted)
    rings = extracted.intent["rings"]
    if not rings:
        return Result(name, False, "the intent lists no ring", ["no ring in intent"])
    tie_loops_of = {}
    metal_loops = [(poly, extracted.net_of_poly("Metal1", poly))
                   for poly in _loops(extracted, extracted.regions["Metal1"])]
    unit_count = len(extracted.units)
    problems, done = [], []
    used_ties, used_metals = set(), set()
    for k, ring in enumerate(rings):
        supply, kind = ring.get("supply"), ring.get("kind")
        tag = f"ring {k} ({kind}, {supply})"
        if kind not in TIES:
            problems.append(f"{tag}: kind {kind!r} is not checked (only {', '.join(TIES)})")
            continue
        if kind not in tie_loops_of:
            tie_loops_of[kind] = [(poly, _tie_net(extracted, poly, kind))
                                  for poly in _loops(extracted, _tie_region(extracted, kind))]
        tie_loops = tie_loops_of[kind]
        pieces = extracted.pieces_of.get(supply, set()) - {None}
        if len(pieces) != 1:
            problems.append(f"{tag}: supply label on {len(pieces)} net pieces, not one")
            continue
        (supply_net,) = pieces

        # tie loop
        if not tie_loops:
            problems.append(f"{tag}: no closed {TIE_NAME[kind]} loop around all {unit_count} unit gates")
            continue
        tie_index = next((i for i, (_, net) in enumerate(tie_loops)
                          if net == supply_net and (kind, i) not in used_ties), None)
        if tie_index is None:
            nets = ", ".join(extracted.net_text(net) for _, net in tie_loops)
            problems.append(f"{tag}: {TIE_NAME[kind]} loop on {nets}, not on {supply}")
            continue

        # metal loop
        if not metal_loops:
            problems.append(f"{tag}: no closed Metal1 loop around all {unit_count} unit gates")
            continue
        metal_index = next((i for i, (_, net) in enumerate(metal_loops)
                            if net == supply_net and i not in used_metals), None)
        if metal_index is None:
            nets = ", ".join(extracted.net_text(net) for _, net in metal_loops)
            problems.append(f"{tag}: Metal1 loop on {nets}, not on {supply}")
            continue

        others = [other for other in extracted.listed_names(supply_net) if other != supply]
        if others:
            problems.append(f"{tag}: its net also carries {', '.join(others)}")
            continue

        # drawn outer box
        if ring.get("outer") is not None:
            wanted = _outer_box(extracted, ring["outer"])
            got = [(what, poly.bbox()) for what, poly in (("tie", tie_loops[tie_index][0]),
                                                         ("Metal1", metal_loops[metal_index][0]))]
            off = [f"{what} loop outer box {_box_um(extracted, box)}" for what, box in got if box != wanted]
            if wanted is None or off:
                problems.append(f"{tag}: " + ("; ".join(off) if wanted is not None else "bad outer")
                                + f", intent outer {ring['outer']}")
                continue
        used_ties.add((kind, tie_index))
        used_metals.add(metal_index)
        done.append(tag)
    if problems:
        return _fail(name, problems)
    return Result(name, True, f"{', '.join(done)}: closed tie and Metal1 loops around "
                              f"{unit_count} unit gates")


def check_connected(layout_or_path, intent=None):
    """Every listed net is one labelled piece, no piece carries two names, every unit is in its role."""
    name = "connected"
    extracted = extraction(layout_or_path, intent)
    listed = list(extracted.intent["nets"])
    problems = []

    # labels and net pieces
    for label in extracted.labels:
        if label.net is None and label.name in listed:
            where = extracted.um(2 * label.x, 2 * label.y)
            problems.append(f"label {label.name} at {where} on no {label.metal} shape")
    for net_name in listed:
        pieces = extracted.pieces_of.get(net_name, set()) - {None}
        if not pieces:
            problems.append(f"net {net_name} has no label on a metal shape")
        elif len(pieces) > 1:
            problems.append(f"net {net_name} labelled on {len(pieces)} disconnected pieces")
    for net in sorted(extracted.names_of):
        names = extracted.listed_names(net)
        if len(names) > 1:
            problems.append(f"short: one net carries {', '.join(names)}")
    if not extracted.units:
        problems.append(f"no unit gates in cell {extracted.top.name}")

    # a logic cell: every gate's poly reaches a listed net
    if extracted.intent.get("kind") == LOGIC:
        for unit in extracted.units:
            if not extracted.listed_names(unit.gate_net):
                problems.append(f"{_where(extracted, unit)} gate on {extracted.net_text(unit.gate_net)}, "
                                f"no listed net")
        if problems:
            return _fail(name, problems)
        return Result(name, True, f"{len(listed)} listed nets each one piece, no short, "
                                  f"{len(extracted.units)} gates on listed nets")

    # units in their roles
    dummy = extracted.intent["dummy_net"]
    gate_nets = extracted.intent.get("gate_nets", {})
    source = extracted.intent.get("source_net", dummy)
    for unit in extracted.units:
        where = _where(extracted, unit)
        gate_names = extracted.listed_names(unit.gate_net)
        if not gate_names:
            problems.append(f"{where} gate on {extracted.net_text(unit.gate_net)}, no listed net")
        for net in unit.sd_nets:
            if not extracted.listed_names(net):
                problems.append(f"{where} diffusion on {extracted.net_text(net)}, no listed net")
        if not gate_names or not all(extracted.listed_names(net) for net in unit.sd_nets):
            continue
        kind, what = classify(extracted, unit)
        sd_names = [extracted.listed_names(net) for net in unit.sd_nets]
        if kind == "dummy":
            if gate_names != [dummy]:
                problems.append(f"{where} dummy with gate on {'+'.join(gate_names)}, not {dummy}")
        elif kind == "group":
            gate_net = gate_nets.get(what, extracted.intent["gate_net"])
            if gate_names != [gate_net]:
                problems.append(f"{where} of {what} with gate on {'+'.join(gate_names)}, not {gate_net}")
            rest = [names for names in sd_names if names != [what]]
            if len(sd_names) != 2 or rest != [[source]]:
                problems.append(f"{where} of {what}: diffusions on "
                                f"{', '.join('+'.join(names) for names in sd_names)}, not {what} and {source}")
        else:
            problems.append(f"{where} {what}")
    if problems:
        return _fail(name, problems)
    return Result(name, True, f"{len(listed)} listed nets each one piece, no short, "
                              f"{len(extracted.units)} units on their nets")


def check_gates(layout_or_path, intent=None):
    """No contact, via or metal shape overlaps a unit gate."""
    name = "gates"
    extracted = extraction(layout_or_path, intent)
    if not extracted.units:
        return _no_units(name, extracted)
    gates = extracted.regions["gate"]
    problems = []
    for layer in ROUTED:
        over = extracted.regions[layer] & gates
        if not over.is_empty():
            hit = gates.interacting(over)
            first = min((poly.bbox() for poly in over.each()), key=lambda box: (box.bottom, box.left))
            problems.append(f"{layer} over {hit.count()} unit gate(s), first near "
                            f"{extracted.um(first.left + first.right, first.bottom + first.top)}")
    if problems:
        return _fail(name, problems)
    return Result(name, True, f"no {', '.join(ROUTED)} over {len(extracted.units)} unit gates")


CHECKS = {
    "centroid": check_centroid,
    "neighbours": check_neighbours,
    "ring": check_ring,
    "connected": check_connected,
    "gates": check_gates,
}

# the checks that read a logic cell's intent
LOGIC_CHECKS = ("connected", "gates")


def run_all(layout_or_path, intent=None):
    """All five checks on one extraction; InputError when the input cannot be read."""
    extracted = extraction(layout_or_path, intent)
    return [check(extracted) for check in CHECKS.values()]
