"""Flat layer regions, nets, units and labels of a GDS, as the checks read them."""

import os
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from .. import intent as intent_file
from .. import pdk

GDS_MAGIC = b"\x00\x06\x00\x02"   # HEADER record, 6 bytes
ROUTED = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
TIES = ("ptap", "ntap")
TEXT_OF = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}
BUCKET = 20000   # dbu


class InputError(Exception):
    """The GDS or the intent cannot be read (missing, garbled, no such cell)."""


@dataclass
class Unit:
    index: int
    poly: object            # gate polygon, dbu
    box: object             # its bounding box
    sd_nets: list = field(default_factory=list)   # cluster id or None per diffusion
    gate_net: object = None  # cluster id or None

    @property
    def double_centre(self):
        """Twice the gate centre (bbox), in dbu, exact integers."""
        box = self.box
        return (box.left + box.right, box.bottom + box.top)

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
    try:
        return intent_file.read(intent)
    except intent_file.IntentError as error:
        raise InputError(str(error)) from None


def read_layout(path):
    """Read a GDS file; anything that is not a readable GDSII stream is an InputError."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise InputError(f"GDS file {path} not found")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head != GDS_MAGIC:
        raise InputError(f"{path} is not a GDSII stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError on a garbled stream
        raise InputError(f"{path} unreadable: {str(error).splitlines()[0]}")
    return layout


def _inner_point(poly):
    """A point inside a polygon (dbu, floats): the vertex mean of a convex piece."""
    trapezoids = poly.decompose_trapezoids()
    piece = trapezoids[0] if trapezoids else poly
    if isinstance(piece, db.SimplePolygon):
        points = list(piece.each_point())
    else:
        points = list(piece.each_point_hull())
    return (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


class Extraction:
    """Everything the checks read from one layout, computed once."""

    def __init__(self, layout, intent, source="<layout>"):
        self.intent = load_intent(intent)
        self.source = source
        self.layout = layout
        self.dbu = layout.dbu
        name = self.intent["cell"]
        if not layout.has_cell(name):
            tops = [cell.name for cell in layout.top_cells()]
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

    def _raw(self, top, name):
        layer_index = self.layout.find_layer(*pdk.LAYERS[name])
        if layer_index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(layer_index))

    def _regions(self, top):
        regions = {name: self._raw(top, name) for name in ("Activ", "GatPoly", "pSD", "NWell") + ROUTED}
        for region in regions.values():
            region.merge()
        well = regions["NWell"]
        regions["gate"] = regions["Activ"] & regions["GatPoly"]

        # terminals and ties, by implant and well
        n_plus = regions["Activ"] - regions["GatPoly"] - regions["pSD"]
        p_plus = (regions["Activ"] & regions["pSD"]) - regions["GatPoly"]
        regions["sd"] = (n_plus - well) + (p_plus & well)
        regions["ptap"] = p_plus - well
        regions["ntap"] = n_plus & well
        regions["poly"] = regions["GatPoly"]
        self.regions = regions

    def _connect(self):
        l2n = db.LayoutToNetlist(self.top.name, self.dbu)
        l2n.threads = 1
        regions = self.regions
        for name in ("sd",) + TIES + ("poly",) + ROUTED:
            l2n.register(regions[name], name)
            l2n.connect(regions[name])
        for lower in ("sd",) + TIES + ("poly",):
            l2n.connect(regions[lower], regions["Cont"])
        for below, above in zip(ROUTED, ROUTED[1:]):
            l2n.connect(regions[below], regions[above])
        l2n.extract_netlist()
        self.l2n = l2n

    def net_at(self, layer, x, y):
        """Cluster id of the net of `layer` at (x, y) in dbu, or None."""
        net = self.l2n.probe_net(self.regions[layer], db.DPoint(x * self.dbu, y * self.dbu))
        return None if net is None else net.cluster_id

    def net_of_poly(self, layer, poly):
        return self.net_at(layer, *_inner_point(poly))

    def _units(self):
        gates = [poly for poly in self.regions["gate"].each_merged()]
        gates.sort(key=lambda poly: (poly.bbox().bottom, poly.bbox().left))
        self.units = [Unit(i, poly, poly.bbox()) for i, poly in enumerate(gates)]
        diffusions = [(poly, poly.bbox()) for poly in self.regions["sd"].each_merged()]
        diffusion_net = {}

        # bounding-box buckets
        buckets = {}
        for k, (_, box) in enumerate(diffusions):
            for i in range(box.left // BUCKET, box.right // BUCKET + 1):
                for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                    buckets.setdefault((i, j), []).append(k)

        # diffusions touching each gate
        for unit in self.units:
            box = unit.box
            seen = set()
            for i in range((box.left - 1) // BUCKET, (box.right + 1) // BUCKET + 1):
                for j in range((box.bottom - 1) // BUCKET, (box.top + 1) // BUCKET + 1):
                    for k in buckets.get((i, j), ()):
                        if k in seen:
                            continue
                        seen.add(k)
                        poly, near = diffusions[k]
                        if (near.left > box.right or near.right < box.left
                                or near.bottom > box.top or near.top < box.bottom):
                            continue
                        if not poly.touches(unit.poly):
                            continue
                        if k not in diffusion_net:
                            diffusion_net[k] = self.net_of_poly("sd", poly)
                        unit.sd_nets.append(diffusion_net[k])
            unit.gate_net = self.net_of_poly("poly", unit.poly)

        if self.units:
            array_box = db.Box()
            for unit in self.units:
                array_box += unit.box
            self.array_box = array_box
        else:
            self.array_box = None

    def _on_shape(self, layer, x, y):
        """Is (x, y) inside or on the edge of a shape of `layer`? (probe_net alone
        also answers for a point 1 dbu off a shape.)"""
        near = self.regions[layer].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        point = db.Point(x, y)
        return any(poly.inside(point) for poly in near.each_merged())

    def _labels(self, top):
        self.labels = []
        for metal, text_layer in TEXT_OF.items():
            layer_index = self.layout.find_layer(*pdk.LAYERS[text_layer])
            if layer_index is None:
                continue
            for shape in top.shapes(layer_index).each(db.Shapes.STexts):
                text = shape.text
                x, y = text.trans.disp.x, text.trans.disp.y
                net = self.net_at(metal, x, y) if self._on_shape(metal, x, y) else None
                self.labels.append(Label(text.string, metal, x, y, net))
        self.names_of = {}   # cluster id to label names
        self.pieces_of = {}  # label name to cluster ids, None for no shape
        for label in self.labels:
            self.pieces_of.setdefault(label.name, set()).add(label.net)
            if label.net is not None:
                self.names_of.setdefault(label.net, set()).add(label.name)

    def listed_names(self, net):
        """Names of the intent's nets that label this net piece (sorted)."""
        if net is None:
            return []
        listed = set(self.intent["nets"])
        return sorted(name for name in self.names_of.get(net, ()) if name in listed)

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
