"""Reading a GDS for the checks: flat layer regions, nets, units and labels.

What is read
    The top cell named by the intent ("cell") is read through begin_shapes_rec, so
    every shape of every sub-cell (the kit's nmosHV PCells included) is taken flat,
    in the top cell's frame; the hierarchy does not matter. Net labels are the texts
    on the metal text layers (Metal1/2/3 text, x/25) of the top cell itself
    (conventions: labels live in the top cell; the kit PCells write their own texts on
    the TEXT layer, which is not read).

Derived layers (database units, 1 nm)
    gate  = GatPoly AND Activ            one merged polygon per unit
    sd    = Activ NOT GatPoly NOT pSD    n+ diffusion (sources and drains)
    ptap  = (Activ AND pSD) NOT GatPoly  substrate tie
    poly  = GatPoly

Connectivity (how nets are found)
    klayout.db.LayoutToNetlist in flat mode: the regions above are registered and
    connected as sd/ptap/poly -Cont- Metal1 -Via1- Metal2 -Via2- Metal3, and
    extract_netlist() clusters them into nets. No device extractor is used: since sd
    excludes the gate, a unit's two diffusions are separate pieces, each on its own
    net. The substrate itself is not a conductor here: two ties join only through
    drawn shapes (Activ, Cont, metal), never through the wafer; an sd piece butting a
    tie is not joined to it.

Units and their nets (own region work on top of the netlist)
    Each merged gate polygon is one unit. Its diffusions are the sd polygons that
    touch it (shared edge), found by bounding-box candidates and Polygon.touches.
    A net is identified by its cluster id, taken with LayoutToNetlist.probe_net at a
    point inside the shape (a vertex mean of its first trapezoid, which lies inside).
    A label's net is probed at the label's position on its metal, once the position
    is found inside or on the edge of a shape of that metal (Polygon.inside; probe_net
    alone also answers 1 dbu off a shape). Names are never taken from KLayout's net
    naming: a name found on two pieces stays two pieces, and a piece that carries two
    names is seen as a short.
"""

import json
import os
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from .. import pdk

GDS_MAGIC = b"\x00\x06\x00\x02"   # first record of a GDSII stream: HEADER, 6 bytes
INTENT_KEYS = ("cell", "grid", "groups", "gate_net", "dummy_net", "nets", "rings")
ROUTED = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
TEXT_OF = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}


class InputError(Exception):
    """The GDS or the intent cannot be read (missing, garbled, no such cell)."""


@dataclass
class Unit:
    index: int
    poly: object            # klayout.db.Polygon of the gate (dbu)
    box: object             # its bounding box (klayout.db.Box)
    sd_nets: list = field(default_factory=list)   # cluster id or None per diffusion
    gate_net: object = None  # cluster id or None

    @property
    def c2(self):
        """Twice the gate centre (bbox), in dbu, exact integers."""
        b = self.box
        return (b.left + b.right, b.bottom + b.top)

    @property
    def size(self):
        """Gate bbox width and height and area, dbu: 'same gate size' for twins."""
        return (self.box.width(), self.box.height(), self.poly.area())


@dataclass
class Label:
    name: str
    metal: str
    x: int
    y: int
    net: object  # cluster id or None (the label touches no shape of its metal)


def load_intent(intent):
    """An intent dict, or a path to the intent JSON. Missing keys are input errors."""
    if isinstance(intent, (str, os.PathLike)):
        try:
            with open(intent) as f:
                intent = json.load(f)
        except FileNotFoundError:
            raise InputError(f"intent file {os.fspath(intent)} not found")
        except (OSError, ValueError) as e:
            raise InputError(f"intent file {os.fspath(intent)} unreadable: {e}")
    if not isinstance(intent, dict):
        raise InputError("intent is not a JSON object")
    missing = [k for k in INTENT_KEYS if k not in intent]
    if missing:
        raise InputError(f"intent lacks {', '.join(missing)}")
    if not isinstance(intent["groups"], dict) or not isinstance(intent["nets"], list):
        raise InputError("intent 'groups' must be an object and 'nets' a list")
    try:
        if float(intent["grid"]) <= 0:
            raise ValueError
    except (TypeError, ValueError):
        raise InputError(f"intent grid {intent['grid']!r} is not a positive length")
    return intent


def read_layout(path):
    """Read a GDS file; anything that is not a readable GDSII stream is an InputError."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise InputError(f"GDS file {path} not found")
    with open(path, "rb") as f:
        head = f.read(4)
    if head != GDS_MAGIC:
        raise InputError(f"{path} is not a GDSII stream (no HEADER record)")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError on a garbled stream
        raise InputError(f"{path} unreadable: {str(e).splitlines()[0]}")
    return ly


def _inner_point(poly):
    """A point inside a polygon (dbu, floats): the vertex mean of a convex piece."""
    traps = poly.decompose_trapezoids()
    piece = traps[0] if traps else poly
    pts = list(piece.each_point()) if isinstance(piece, db.SimplePolygon) else list(piece.each_point_hull())
    return (sum(p.x for p in pts) / len(pts), sum(p.y for p in pts) / len(pts))


class Extraction:
    """Everything the checks read from one layout, computed once."""

    def __init__(self, layout, intent, source="<layout>"):
        self.intent = load_intent(intent)
        self.source = source
        self.layout = layout
        self.dbu = layout.dbu
        name = self.intent["cell"]
        if not layout.has_cell(name):
            tops = [c.name for c in layout.top_cells()]
            raise InputError(f"{source}: no cell named {name!r} (top cells: {', '.join(tops) or 'none'})")
        top = layout.cell(name)
        if not top.is_top():
            raise InputError(f"{source}: cell {name!r} is not a top cell")
        self.top = top
        self.grid_dbu = Fraction(str(self.intent["grid"])) / Fraction(str(layout.dbu))
        self._regions(top)
        self._connect()
        self._units()
        self._labels(top)

    # -- layers ---------------------------------------------------------------
    def _raw(self, top, name):
        ln, dt = pdk.LAYERS[name]
        li = self.layout.find_layer(ln, dt)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li))

    def _regions(self, top):
        r = {n: self._raw(top, n) for n in ("Activ", "GatPoly", "pSD") + ROUTED}
        for reg in r.values():
            reg.merge()
        r["gate"] = r["Activ"] & r["GatPoly"]
        r["sd"] = r["Activ"] - r["GatPoly"] - r["pSD"]
        r["ptap"] = (r["Activ"] & r["pSD"]) - r["GatPoly"]
        r["poly"] = r["GatPoly"]
        self.r = r

    def _connect(self):
        l2n = db.LayoutToNetlist(self.top.name, self.dbu)
        l2n.threads = 1
        r = self.r
        order = ("sd", "ptap", "poly") + ROUTED
        for n in order:
            l2n.register(r[n], n)
            l2n.connect(r[n])
        for lower in ("sd", "ptap", "poly"):
            l2n.connect(r[lower], r["Cont"])
        chain = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
        for a, b in zip(chain, chain[1:]):
            l2n.connect(r[a], r[b])
        l2n.extract_netlist()
        self.l2n = l2n

    def net_at(self, layer, x, y):
        """Cluster id of the net of `layer` at (x, y) in dbu, or None."""
        net = self.l2n.probe_net(self.r[layer], db.DPoint(x * self.dbu, y * self.dbu))
        return None if net is None else net.cluster_id

    def net_of_poly(self, layer, poly):
        return self.net_at(layer, *_inner_point(poly))

    # -- units ----------------------------------------------------------------
    def _units(self):
        gates = [p for p in self.r["gate"].each_merged()]
        gates.sort(key=lambda p: (p.bbox().bottom, p.bbox().left))
        self.units = [Unit(i, p, p.bbox()) for i, p in enumerate(gates)]
        sd = [(p, p.bbox()) for p in self.r["sd"].each_merged()]
        sd_net = {}
        # bounding-box buckets so that each gate meets only its close diffusions
        cell = 20000
        buckets = {}
        for k, (p, b) in enumerate(sd):
            for i in range(b.left // cell, b.right // cell + 1):
                for j in range(b.bottom // cell, b.top // cell + 1):
                    buckets.setdefault((i, j), []).append(k)
        for u in self.units:
            b = u.box
            seen = set()
            for i in range((b.left - 1) // cell, (b.right + 1) // cell + 1):
                for j in range((b.bottom - 1) // cell, (b.top + 1) // cell + 1):
                    for k in buckets.get((i, j), ()):
                        if k in seen:
                            continue
                        seen.add(k)
                        p, pb = sd[k]
                        if pb.left > b.right or pb.right < b.left or pb.bottom > b.top or pb.top < b.bottom:
                            continue
                        if not p.touches(u.poly):
                            continue
                        if k not in sd_net:
                            sd_net[k] = self.net_of_poly("sd", p)
                        u.sd_nets.append(sd_net[k])
            u.gate_net = self.net_of_poly("poly", u.poly)
        if self.units:
            box = db.Box()
            for u in self.units:
                box += u.box
            self.array_box = box
        else:
            self.array_box = None

    # -- labels ---------------------------------------------------------------
    def _on_shape(self, layer, x, y):
        """Is (x, y) inside or on the edge of a shape of `layer`? (probe_net alone
        also answers for a point 1 dbu off a shape.)"""
        near = self.r[layer].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        pt = db.Point(x, y)
        return any(p.inside(pt) for p in near.each_merged())

    def _labels(self, top):
        self.labels = []
        for metal, tl in TEXT_OF.items():
            ln, dt = pdk.LAYERS[tl]
            li = self.layout.find_layer(ln, dt)
            if li is None:
                continue
            for s in top.shapes(li).each(db.Shapes.STexts):
                t = s.text
                x, y = t.trans.disp.x, t.trans.disp.y
                net = self.net_at(metal, x, y) if self._on_shape(metal, x, y) else None
                self.labels.append(Label(t.string, metal, x, y, net))
        self.names_of = {}   # cluster id -> set of label names
        self.pieces_of = {}  # label name -> set of cluster ids (None: on no shape)
        for lab in self.labels:
            self.pieces_of.setdefault(lab.name, set()).add(lab.net)
            if lab.net is not None:
                self.names_of.setdefault(lab.net, set()).add(lab.name)

    def listed_names(self, net):
        """Names of the intent's nets that label this net piece (sorted)."""
        if net is None:
            return []
        listed = set(self.intent["nets"])
        return sorted(n for n in self.names_of.get(net, ()) if n in listed)

    def net_text(self, net):
        names = sorted(self.names_of.get(net, ())) if net is not None else []
        return "+".join(names) if names else "(unlabelled)"

    def um(self, x2, y2):
        """Doubled dbu coordinates to an '(x, y)' text in um."""
        return f"({x2 * self.dbu / 2:.3f}, {y2 * self.dbu / 2:.3f})"


def extraction(layout_or_path, intent):
    """An Extraction from a GDS path, a klayout.db.Layout, or an Extraction (returned
    as it is when no other intent is given)."""
    if isinstance(layout_or_path, Extraction):
        if intent is None or intent is layout_or_path.intent:
            return layout_or_path
        return Extraction(layout_or_path.layout, intent, layout_or_path.source)
    if intent is None:
        raise InputError("no intent given")
    intent = load_intent(intent)
    if isinstance(layout_or_path, db.Layout):
        return Extraction(layout_or_path, intent)
    if isinstance(layout_or_path, (str, os.PathLike)):
        return Extraction(read_layout(layout_or_path), intent, os.fspath(layout_or_path))
    raise InputError(f"cannot read a layout from {type(layout_or_path).__name__}")
