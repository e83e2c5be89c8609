"""The five layout invariants of a loris unit array, read from the drawn GDS.

Each check takes a GDS path, a klayout.db.Layout or an Extraction (loris.checks.extract)
and the intent (dict or JSON path), and returns a Result. Reading errors raise
InputError. Geometry is compared exactly in database units (integers; centres and
centroids as fractions), never in floats.

centroid    Units are grouped by the listed group net their diffusion reaches. Each
            group's centroid (mean of its gate centres) must lie within one grid step
            (intent "grid") of the array centre (centre of the bounding box of all unit
            gates), in x and in y separately. Fails also on a group count unlike the
            intent, on a unit with a diffusion on no labelled listed net, a unit reaching
            two groups, or a non-dummy unit reaching no group. The worst group (largest
            of |dx|, |dy|) is named first; Result.worst holds (group, offset in dbu).
neighbours  Every unit that is not a dummy has, at the array pitch on its left, right,
            top and bottom, a unit with the same gate size (bbox width, height and area).
            The pitch on each axis is the most frequent step between the sorted distinct
            gate-centre coordinates; positions must match exactly.
ring        For every intent ring (kind "ptap"): a substrate-tie polygon (Activ AND pSD,
            taken whole here, so that a gate poking into the tie counts as overlap)
            and a Metal1 polygon, each one connected piece whose hole(s) hold every unit
            gate (every gate inside its outer contour and none overlapping it), both on
            one net, which is the one net labelled with the ring's supply and carries no
            other listed name. Where the intent ring gives "outer": [x1, y1, x2, y2] (um),
            the outer contours of both loops must have exactly that bounding box: without
            it, a tie strip running from side to side inside the ring closes the loop as
            well as the ring side it runs along (tests/misses.md).
connected   Every listed net's name labels exactly one net piece; no piece carries two
            listed names (a short); no label floats off its metal; every unit's gate and
            diffusions reach a labelled listed net, in its role: a group unit has one
            diffusion on its group, the other on the dummy net, its gate on the gate net;
            a dummy has gate and diffusions on the dummy net.
gates       No Cont, Metal1, Via1, Metal2, Via2 or Metal3 shape overlaps (by area; touching
            is no overlap) any unit gate.
"""

from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from .extract import ROUTED, extraction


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
    msg = (head + ": " if head else "") + "; ".join(problems[:3]) + more
    return Result(name, False, msg, problems, worst)


def _no_units(name, ex):
    return Result(name, False, f"no unit gates (GatPoly AND Activ) in cell {ex.top.name}",
                  ["no units"])


def _nm(dbu_value, ex):
    v = float(dbu_value) * ex.dbu * 1000
    return f"{v:+.1f}"


# -- unit roles ---------------------------------------------------------------------
def classify(ex, unit):
    """('dummy', None) | ('group', name) | ('bad', reason) from a unit's diffusions."""
    it = ex.intent
    groups, dummy = it["groups"], it["dummy_net"]
    if not unit.sd_nets:
        return "bad", "has no diffusion"
    reached = set()
    for net in unit.sd_nets:
        names = ex.listed_names(net)
        if not names:
            return "bad", f"diffusion on {ex.net_text(net)}, no known net"
        reached.update(names)
    g = sorted(n for n in reached if n in groups)
    if len(g) > 1:
        return "bad", f"diffusions reach several groups {', '.join(g)}"
    if len(g) == 1:
        return "group", g[0]
    if reached == {dummy}:
        return "dummy", None
    return "bad", f"diffusions reach {', '.join(sorted(reached))}, no group"


def _where(ex, u):
    return "unit at " + ex.um(*u.c2)


# -- 1. centroid --------------------------------------------------------------------
def check_centroid(layout_or_path, intent=None):
    name = "centroid"
    ex = extraction(layout_or_path, intent)
    if not ex.units:
        return _no_units(name, ex)
    problems = []
    members = {}
    for u in ex.units:
        kind, what = classify(ex, u)
        if kind == "bad":
            problems.append(f"{_where(ex, u)} {what}")
        elif kind == "group":
            members.setdefault(what, []).append(u)
    want = ex.intent["groups"]
    for g in sorted(set(want) | set(members)):
        n, w = len(members.get(g, [])), want.get(g)
        if w is None:
            problems.append(f"group {g} not in the intent ({n} units)")
        elif n != w:
            problems.append(f"group {g} has {n} units, intent {w}")
    b = ex.array_box
    cx2, cy2 = b.left + b.right, b.bottom + b.top   # doubled array centre
    tol = ex.grid_dbu
    offs = []
    for g, us in members.items():
        n = len(us)
        dx = Fraction(sum(u.c2[0] for u in us) - n * cx2, 2 * n)
        dy = Fraction(sum(u.c2[1] for u in us) - n * cy2, 2 * n)
        offs.append((max(abs(dx), abs(dy)), g, dx, dy))
    offs.sort(key=lambda o: (-o[0], o[1]))
    worst = (offs[0][1], offs[0][0]) if offs else None
    lim = f"limit {float(tol) * ex.dbu * 1000:.1f} nm"
    off_text = [f"{g} off by ({_nm(dx, ex)}, {_nm(dy, ex)}) nm" for _, g, dx, dy in offs]
    bad_off = [t for (m, *_), t in zip(offs, off_text) if m > tol]
    if bad_off or problems:
        return _fail(name, bad_off + problems, lim, worst)
    head = f"{len(offs)} groups on the array centre {ex.um(cx2, cy2)}"
    if offs:
        head += f", worst {off_text[0]}"
    return Result(name, True, f"{head}, {lim}", [], worst)


# -- 2. neighbours ------------------------------------------------------------------
def _pitch(centres, axis):
    """The most frequent step, along `axis`, between consecutive units of one line
    (units sharing the other coordinate exactly); ties go to the smaller step."""
    lines = {}
    for c in centres:
        lines.setdefault(c[1 - axis], []).append(c[axis])
    steps = Counter()
    for vs in lines.values():
        vs.sort()
        steps.update(b - a for a, b in zip(vs, vs[1:]))
    if not steps:
        return None
    return max(steps.items(), key=lambda kv: (kv[1], -kv[0]))[0]


def check_neighbours(layout_or_path, intent=None):
    name = "neighbours"
    ex = extraction(layout_or_path, intent)
    if not ex.units:
        return _no_units(name, ex)
    at = {u.c2: u for u in ex.units}
    px = _pitch(at, 0)
    py = _pitch(at, 1)
    problems = []
    checked = 0
    for u in ex.units:
        kind, _ = classify(ex, u)
        if kind == "dummy":
            continue
        checked += 1
        missing = []
        for side, step in (("left", (-1, 0)), ("right", (1, 0)), ("bottom", (0, -1)), ("top", (0, 1))):
            p = px if step[0] else py
            if p is None:
                missing.append(f"{side} (one {'column' if step[0] else 'row'} only)")
                continue
            v = at.get((u.c2[0] + step[0] * p, u.c2[1] + step[1] * p))
            if v is None:
                missing.append(side)
            elif v.size != u.size:
                missing.append(f"{side} (gate {v.box.width()}x{v.box.height()} nm, "
                               f"not {u.box.width()}x{u.box.height()})")
        if missing:
            problems.append(f"{_where(ex, u)} lacks a twin on the {', '.join(missing)}")
    pitch = "pitch " + " x ".join("none" if p is None else f"{p * ex.dbu / 2:.3f}" for p in (px, py)) + " um"
    if problems:
        return _fail(name, problems, pitch)
    return Result(name, True, f"{checked} units each with four twins at {pitch}")


# -- 3. ring ------------------------------------------------------------------------
def _loops(ex, region):
    """Polygons of `region` that are one piece whose hole(s) hold every unit gate."""
    gates = ex.r["gate"]
    ab = ex.array_box
    out = []
    for p in region.each_merged():
        pb = p.bbox()
        if not (pb.left <= ab.left and pb.bottom <= ab.bottom and pb.right >= ab.right and pb.top >= ab.top):
            continue
        if p.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(p.each_point_hull())))
        if not (gates - hull).is_empty():
            continue
        if not (gates & db.Region(p)).is_empty():
            continue
        out.append(p)
    return out


def _tie_net(ex, loop):
    """Net of a tie loop, probed on a part of it that is not under GatPoly."""
    for p in (db.Region(loop) - ex.r["GatPoly"]).each_merged():
        return ex.net_of_poly("ptap", p)
    return None


def _outer_box(ex, outer):
    try:
        x1, y1, x2, y2 = (int(round(float(v) / ex.dbu)) for v in outer)
    except (TypeError, ValueError):
        return None
    return db.Box(x1, y1, x2, y2)


def _box_um(ex, b):
    return "[" + ", ".join(f"{v * ex.dbu:.3f}" for v in (b.left, b.bottom, b.right, b.top)) + "]"


def check_ring(layout_or_path, intent=None):
    name = "ring"
    ex = extraction(layout_or_path, intent)
    if not ex.units:
        return _no_units(name, ex)
    rings = ex.intent["rings"]
    if not rings:
        return Result(name, False, "the intent lists no ring", ["no ring in intent"])
    tie = [(p, _tie_net(ex, p)) for p in _loops(ex, ex.r["Activ"] & ex.r["pSD"])]
    m1 = [(p, ex.net_of_poly("Metal1", p)) for p in _loops(ex, ex.r["Metal1"])]
    problems, done = [], []
    used_t, used_m = set(), set()
    for k, ring in enumerate(rings):
        supply, kind = ring.get("supply"), ring.get("kind")
        tag = f"ring {k} ({kind}, {supply})"
        if kind != "ptap":
            problems.append(f"{tag}: kind {kind!r} is not checked (only ptap)")
            continue
        pieces = ex.pieces_of.get(supply, set()) - {None}
        if len(pieces) != 1:
            problems.append(f"{tag}: supply label on {len(pieces)} net pieces, not one")
            continue
        (snet,) = pieces
        if not tie:
            problems.append(f"{tag}: no closed substrate-tie loop around all {len(ex.units)} unit gates")
            continue
        ti = next((i for i, (_, n) in enumerate(tie) if n == snet and i not in used_t), None)
        if ti is None:
            nets = ", ".join(ex.net_text(n) for _, n in tie)
            problems.append(f"{tag}: substrate-tie loop on {nets}, not on {supply}")
            continue
        if not m1:
            problems.append(f"{tag}: no closed Metal1 loop around all {len(ex.units)} unit gates")
            continue
        mi = next((i for i, (_, n) in enumerate(m1) if n == snet and i not in used_m), None)
        if mi is None:
            nets = ", ".join(ex.net_text(n) for _, n in m1)
            problems.append(f"{tag}: Metal1 loop on {nets}, not on {supply}")
            continue
        others = [n for n in ex.listed_names(snet) if n != supply]
        if others:
            problems.append(f"{tag}: its net also carries {', '.join(others)}")
            continue
        if ring.get("outer") is not None:
            want = _outer_box(ex, ring["outer"])
            got = [(what, p.bbox()) for what, p in (("tie", tie[ti][0]), ("Metal1", m1[mi][0]))]
            off = [f"{what} loop outer box {_box_um(ex, b)}" for what, b in got if b != want]
            if want is None or off:
                problems.append(f"{tag}: " + ("; ".join(off) if want is not None else "bad outer")
                                + f", intent outer {ring['outer']}")
                continue
        used_t.add(ti)
        used_m.add(mi)
        done.append(tag)
    if problems:
        return _fail(name, problems)
    return Result(name, True, f"{', '.join(done)}: closed tie and Metal1 loops around "
                              f"{len(ex.units)} unit gates")


# -- 4. connected -------------------------------------------------------------------
def check_connected(layout_or_path, intent=None):
    name = "connected"
    ex = extraction(layout_or_path, intent)
    it = ex.intent
    listed = list(it["nets"])
    problems = []
    for lab in ex.labels:
        if lab.net is None and lab.name in listed:
            problems.append(f"label {lab.name} at {ex.um(2 * lab.x, 2 * lab.y)} on no {lab.metal} shape")
    for n in listed:
        pieces = ex.pieces_of.get(n, set()) - {None}
        if not pieces:
            problems.append(f"net {n} has no label on a metal shape")
        elif len(pieces) > 1:
            problems.append(f"net {n} labelled on {len(pieces)} disconnected pieces")
    for net in sorted(ex.names_of):
        names = ex.listed_names(net)
        if len(names) > 1:
            problems.append(f"short: one net carries {', '.join(names)}")
    if not ex.units:
        problems.append(f"no unit gates in cell {ex.top.name}")
    gate_net, dummy = it["gate_net"], it["dummy_net"]
    for u in ex.units:
        where = _where(ex, u)
        gnames = ex.listed_names(u.gate_net)
        if not gnames:
            problems.append(f"{where} gate on {ex.net_text(u.gate_net)}, no listed net")
        for net in u.sd_nets:
            if not ex.listed_names(net):
                problems.append(f"{where} diffusion on {ex.net_text(net)}, no listed net")
        if not gnames or not all(ex.listed_names(n) for n in u.sd_nets):
            continue
        kind, what = classify(ex, u)
        sd_names = [ex.listed_names(n) for n in u.sd_nets]
        if kind == "dummy":
            if gnames != [dummy]:
                problems.append(f"{where} dummy with gate on {'+'.join(gnames)}, not {dummy}")
        elif kind == "group":
            if gnames != [gate_net]:
                problems.append(f"{where} of {what} with gate on {'+'.join(gnames)}, not {gate_net}")
            rest = [s for s in sd_names if s != [what]]
            if len(sd_names) != 2 or rest != [[dummy]]:
                problems.append(f"{where} of {what}: diffusions on "
                                f"{', '.join('+'.join(s) for s in sd_names)}, not {what} and {dummy}")
        else:
            problems.append(f"{where} {what}")
    if problems:
        return _fail(name, problems)
    return Result(name, True, f"{len(listed)} listed nets each one piece, no short, "
                              f"{len(ex.units)} units on their nets")


# -- 5. gates -----------------------------------------------------------------------
def check_gates(layout_or_path, intent=None):
    name = "gates"
    ex = extraction(layout_or_path, intent)
    if not ex.units:
        return _no_units(name, ex)
    gates = ex.r["gate"]
    problems = []
    for layer in ROUTED:
        over = ex.r[layer] & gates
        if not over.is_empty():
            hit = gates.interacting(over)
            b = min((q.bbox() for q in over.each()), key=lambda q: (q.bottom, q.left))
            problems.append(f"{layer} over {hit.count()} unit gate(s), first near "
                            f"{ex.um(b.left + b.right, b.bottom + b.top)}")
    if problems:
        return _fail(name, problems)
    return Result(name, True, f"no {', '.join(ROUTED)} over {len(ex.units)} unit gates")


CHECKS = {
    "centroid": check_centroid,
    "neighbours": check_neighbours,
    "ring": check_ring,
    "connected": check_connected,
    "gates": check_gates,
}


def run_all(layout_or_path, intent=None):
    """All five checks on one extraction; InputError when the input cannot be read."""
    ex = extraction(layout_or_path, intent)
    return [fn(ex) for fn in CHECKS.values()]
