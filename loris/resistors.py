"""Strings of poly resistors drawn as one row of straight stripes inside a p+ guard ring."""

import functools

import klayout.db as db

from . import devices, geom, pdk, rings, router
from .array import TRUNK_PITCH
from .mirrors import STUB_W, TRACK_PITCH, VIA_END
from .rows import PIN_RISE, TRUNK_SPACE, check_ports

GROUPINGS = ("series", "parallel")
KEYS = ("name", "segments", "taps", "substrate")

# poly to poly between stripes: 0.44 um between SalBlocks (Sal.b 0.42) and 0.46 um from
# EXTBlock to the next stripe's pSD (EXTB.c 0.31)
STRIPE_SPACE = 0.84
RING_SPACE = 0.8      # drawn shapes to the ring's inner edge; EXTB.c to the ring's pSD
TRACK_FIRST = 0.6     # head band edge to the first Metal2 track
TRACK_GAP = 1.0       # between two nets' segments on one track
# taps carry the string's current to the pins: wide trunks with two vias onto each track
TRUNK_W = 1.0
WIDE_PITCH = pdk.snap(TRUNK_PITCH - STUB_W + TRUNK_W)


@functools.cache
def outline(device, w, l):
    """Bottom and top Metal1 heads and the drawn box of a straight stripe, in um in the
    PCell's frame (body from y = 0 to l), read from the variant."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    cell = devices.pcell(layout, device, w=w, l=l, b="0")
    region = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal1"]))).merged()
    heads = sorted((polygon.bbox().to_dtype(pdk.DBU) for polygon in region.each()),
                   key=lambda box: box.bottom)
    if len(heads) != 2:
        raise RuntimeError(f"{device} drew {len(heads)} Metal1 shapes, not two heads")
    return heads[0], heads[1], cell.dbbox()


def read_count(value, what, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return value


def read_length(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ValueError(f"{what} must be a positive length in um, not {value!r}")
    if not pdk.on_grid(value):
        raise ValueError(f"{what} = {value} um is off the {pdk.GRID} um grid")
    return pdk.snap(value)


def read_segment(segment, k):
    if not isinstance(segment, dict):
        raise ValueError(f"segment {k} is not a table of device, w, l and count")
    device = segment.get("device")
    if device not in devices.RESISTORS:
        raise ValueError(f"segment {k}: unknown device {device!r}: loris draws resistors of "
                         f"{', '.join(devices.RESISTORS)}")
    w = read_length(segment.get("w"), f"segment {k} w")
    l = read_length(segment.get("l"), f"segment {k} l")
    wmin, lmin = devices.min_size(device)
    if w < wmin - 1e-9 or l < lmin - 1e-9:
        raise ValueError(f"segment {k}: w/l = {w:g}/{l:g} um is below the kit's minimum "
                         f"{wmin:g}/{lmin:g} um for {device}")
    count = read_count(segment.get("count"), f"segment {k} count", 1)
    return device, w, l, count


class ResistorArray:
    """Units joined in series in the order of their segments, node k between unit k and
    unit k + 1 (node 0 and node N are the string's free ends). Every unit is a straight
    stripe, its body upwards, in one row ordered by the pattern; the row is bottom aligned,
    so that a shorter unit reaches the top band on a Metal1 riser. Even nodes lie on the
    bottom band and odd nodes on the top band. Neighbours in the row that share a node are
    joined on Metal1; every other join, and every tap, runs on a Metal2 track beyond the
    band. A tapped net leaves on a Metal3 trunk beside the ring, as rows.Block does."""

    def __init__(self, description):
        if not isinstance(description, dict):
            raise ValueError("a resistor array description must be a table")
        missing = [key for key in KEYS if key not in description]
        if missing:
            raise ValueError(f"resistor array description lacks {', '.join(missing)}")
        self.description = description
        pdk.check_kit(description.get("kit", pdk.KIT))
        self.name = description["name"]
        self.substrate = self.supply = description["substrate"]
        if not isinstance(self.substrate, str) or not self.substrate:
            raise ValueError(f"substrate net {self.substrate!r} is no net name")
        grouping = description.get("grouping", "series")
        if grouping not in GROUPINGS:
            raise ValueError(f"unknown grouping {grouping!r}: loris knows {', '.join(GROUPINGS)}")
        if grouping != "series":
            raise ValueError("parallel grouping is not drawn yet: give the units in series")

        # units in series order
        segments = description["segments"]
        if not isinstance(segments, list) or not segments:
            raise ValueError("segments must be a non-empty list")
        self.units = []
        for k, segment in enumerate(segments, 1):
            device, w, l, count = read_segment(segment, k)
            for _ in range(count):
                n = len(self.units)
                self.units.append({"name": f"R{n + 1}", "device": device, "w": w, "l": l,
                                   "nodes": (n, n + 1)})
        self.count = len(self.units)
        self._read_taps(description["taps"])
        self._read_pattern(description.get("pattern"))
        self.dummies = read_count(description.get("dummies", 1), "dummies", 0)
        self._read_ports(description.get("ports"))

        self._place()
        self._plan_tracks()
        self._plan_ring()

    def _read_taps(self, taps):
        if not isinstance(taps, dict) or not taps:
            raise ValueError("taps must be a table of net name -> node index")
        self.taps = {}
        for net, node in taps.items():
            if not isinstance(net, str) or not net:
                raise ValueError(f"tap net {net!r} is no net name")
            if net.upper() == self.substrate.upper():
                raise ValueError(f"tap {net} is the substrate net; the ring carries it")
            if isinstance(node, bool) or not isinstance(node, int) or not 0 <= node <= self.count:
                raise ValueError(f"tap {net} on node {node!r} is off the string, whose nodes run "
                                 f"from 0 to {self.count}")
            if node in self.taps:
                raise ValueError(f"taps {self.taps[node]} and {net} are both on node {node}")
            self.taps[node] = net
        self.node_nets = [self.taps.get(n, f"N{n}") for n in range(self.count + 1)]
        names = [net.upper() for net in self.node_nets] + [self.substrate.upper()]
        if len(set(names)) != len(names):
            raise ValueError(f"tap names {sorted(self.taps.values())} clash with the internal "
                             f"node names N1 to N{self.count - 1} or the substrate")

    def _read_pattern(self, pattern):
        """The row as unit numbers (1 for R1); the series order by default."""
        if pattern is None:
            pattern = list(range(1, self.count + 1))
        numbers = list(range(1, self.count + 1))
        if (not isinstance(pattern, (list, tuple))
                or not all(isinstance(number, int) for number in pattern)
                or sorted(pattern) != numbers):
            raise ValueError(f"pattern {pattern!r} must list each unit number from 1 to "
                             f"{self.count} exactly once")
        self.pattern = [self.units[number - 1] for number in pattern]

    def _read_ports(self, ports):
        nets = list(self.taps.values()) + [self.substrate]
        if ports is None:
            ports = nets
        if not isinstance(ports, (list, tuple)):
            raise ValueError(f"ports {ports!r} must be a list of net names")
        strangers = [port for port in ports if port not in nets]
        if strangers:
            raise ValueError(f"ports {strangers} are neither taps nor the substrate net")
        if self.substrate not in ports:
            raise ValueError(f"the substrate net {self.substrate} must be a port")
        # as in rows.Block, the substrate's pin is on the ring, not on a trunk
        self.ports = [port for port in ports if port != self.substrate]
        self.port_order = list(ports)

    def _place(self):
        """Stripes left to right, dummies at both ends, the row centred on x = 0."""
        first, last = self.pattern[0], self.pattern[-1]
        left = [dict(first, name=f"D{k + 1}", nodes=(), dummy=True) for k in range(self.dummies)]
        right = [dict(last, name=f"D{self.dummies + k + 1}", nodes=(), dummy=True)
                 for k in range(self.dummies)]
        self.row = left + self.pattern + right
        x = 0.0
        for position, unit in enumerate(self.row):
            unit["position"], unit["x"] = position, x
            x = pdk.snap(x + unit["w"] + STRIPE_SPACE)
        shift = pdk.snap((x - STRIPE_SPACE) / 2)
        for unit in self.row:
            unit["x"] = pdk.snap(unit["x"] - shift)

        shapes = [outline(unit["device"], unit["w"], unit["l"]) for unit in self.row]
        self.band_bottom = min(bottom.bottom for bottom, _, _ in shapes)
        self.band_top = max(top.top for _, top, _ in shapes)
        self.band = min(min(bottom.height(), top.height()) for bottom, top, _ in shapes)
        self.row_box = (min(unit["x"] + box.left for unit, (_, _, box) in zip(self.row, shapes)),
                        min(box.bottom for _, _, box in shapes),
                        max(unit["x"] + box.right for unit, (_, _, box) in zip(self.row, shapes)),
                        max(box.top for _, _, box in shapes))

    @staticmethod
    def side(node):
        return "bottom" if node % 2 == 0 else "top"

    def _plan_tracks(self):
        """Nodes that leave the band: joins of units that are not neighbours, and taps."""
        holders = {}
        for unit in self.pattern:
            for node in unit["nodes"]:
                holders.setdefault(node, []).append(unit)
        self.bars, pins = [], {"bottom": [], "top": []}
        for node, units in holders.items():
            net = self.node_nets[node]
            positions = sorted(unit["position"] for unit in units)
            joined = len(positions) == 2 and positions[1] - positions[0] == 1
            if joined:
                self.bars.append((node, positions[0], positions[1]))
            if node in self.taps or (len(positions) == 2 and not joined):
                for unit in units:
                    pins[self.side(node)].append((self.centre(unit), net))

        # trunks beside the ring on the side nearer the net's pins
        self.nets = [self.taps[node] for node in sorted(self.taps)]
        x1 = pdk.snap(self.row_box[0] - RING_SPACE)
        x2 = pdk.snap(self.row_box[2] + RING_SPACE)
        self.x1, self.x2 = x1, x2
        count = {"left": 0, "right": 0}
        self.trunk_x = {}
        for net in self.nets:
            xs = [x for side in pins.values() for x, other in side if other == net]
            side = "left" if sum(xs) / len(xs) < 0 else "right"
            k = count[side]
            count[side] += 1
            if side == "left":
                x = x1 - rings.TIE_W - TRUNK_SPACE - (TRUNK_W - STUB_W) / 2 - k * WIDE_PITCH
            else:
                x = x2 + rings.TIE_W + TRUNK_SPACE + (TRUNK_W - STUB_W) / 2 + k * WIDE_PITCH
            self.trunk_x[net] = pdk.snap(x)

        self.channels = {}
        for side, side_pins in pins.items():
            exits = [(self.trunk_x[net], net) for net in {net for _, net in side_pins}
                     if net in self.trunk_x]
            self.channels[side] = router.left_edge(side_pins + exits, min_gap=TRACK_GAP)

    def centre(self, unit):
        return pdk.snap(unit["x"] + unit["w"] / 2)

    def track_y(self, side, track):
        if side == "top":
            return pdk.snap(self.band_top + TRACK_FIRST + track * TRACK_PITCH)
        return pdk.snap(self.band_bottom - TRACK_FIRST - track * TRACK_PITCH)

    def _plan_ring(self):
        half = STUB_W / 2
        _, bottom_tracks = self.channels["bottom"]
        _, top_tracks = self.channels["top"]
        low = min(self.row_box[1], self.band_bottom)
        if bottom_tracks:
            low = min(low, self.track_y("bottom", bottom_tracks - 1) - half)
        high = max(self.row_box[3], self.band_top)
        if top_tracks:
            high = max(high, self.track_y("top", top_tracks - 1) + half)
        self.y1 = pdk.snap(low - RING_SPACE)
        self.y2 = pdk.snap(high + RING_SPACE)
        w = rings.TIE_W
        self.outer = (pdk.snap(self.x1 - w), pdk.snap(self.y1 - w), pdk.snap(self.x2 + w),
                      pdk.snap(self.y2 + w))

    def draw(self, layout=None, labels=True):
        """The array in a new top cell; with labels false, no text and no pin shapes."""
        layout = layout or db.Layout()
        layout.dbu = pdk.DBU
        top = layout.create_cell(self.name)
        canvas = geom.Canvas(layout, top)
        variants = {}
        for unit in self.row:
            key = (unit["device"], unit["w"], unit["l"])
            if key not in variants:
                variants[key] = devices.pcell(layout, unit["device"], w=unit["w"], l=unit["l"],
                                              b="0")
            top.insert(db.CellInstArray(variants[key].cell_index(),
                                        db.Trans(geom.dbu(unit["x"]), 0)))
        self._bands(canvas)
        self._dummy_ties(canvas)
        self._channels(canvas)
        rings.guard_ring(canvas, self.x1, self.y1, self.x2, self.y2, supply=self.substrate,
                         kind="ptap", label=labels)
        self._trunks(canvas, labels)
        return layout, top

    def _bands(self, canvas):
        """Every unit's heads stretched to the bands, and the Metal1 joins of neighbours."""
        band, half = self.band, STUB_W / 2
        for unit in self.pattern:
            bottom, head, _ = outline(unit["device"], unit["w"], unit["l"])
            x, c = unit["x"], self.centre(unit)
            canvas.box("Metal1", x + bottom.left, self.band_bottom, x + bottom.right,
                       self.band_bottom + band)
            if bottom.bottom > self.band_bottom + band:
                canvas.box("Metal1", c - half, self.band_bottom, c + half, bottom.top)
            canvas.box("Metal1", x + head.left, self.band_top - band, x + head.right, self.band_top)
            if head.top < self.band_top - band:
                canvas.box("Metal1", c - half, head.bottom, c + half, self.band_top)
        for node, left, right in self.bars:
            a, b = self.row[left], self.row[right]
            head_a, head_b = (outline(u["device"], u["w"], u["l"])[0] for u in (a, b))
            if self.side(node) == "bottom":
                y1, y2 = self.band_bottom, self.band_bottom + band
            else:
                y1, y2 = self.band_top - band, self.band_top
            canvas.box("Metal1", a["x"] + head_a.left, y1, b["x"] + head_b.right, y2)

    def _dummy_ties(self, canvas):
        """Both heads of every dummy on Metal1 to the ring's nearer side."""
        d = self.dummies
        if not d:
            return
        for group, edge in ((self.row[:d], self.x1), (self.row[-d:], self.x2)):
            for k in (0, 1):
                heads = [(unit["x"], outline(unit["device"], unit["w"], unit["l"])[k])
                         for unit in group]
                y1 = min(head.bottom for _, head in heads)
                y2 = max(head.top for _, head in heads)
                xs = [x + head.left for x, head in heads] + [x + head.right for x, head in heads]
                canvas.box("Metal1", min(xs + [edge]), y1, max(xs + [edge]), y2)

    def _channels(self, canvas):
        half = STUB_W / 2
        self.trunk_ends = {}
        for side, (segments, _) in self.channels.items():
            band = self.band_top if side == "top" else self.band_bottom
            for segment in segments:
                y = self.track_y(side, segment.track)
                for x in segment.pins:
                    if x == self.trunk_x.get(segment.net):
                        continue
                    canvas.box("Metal1", x - half, band, x + half, y)
                    canvas.via("Metal1", x, y)
                canvas.box("Metal2", segment.x1 - VIA_END, y - half, segment.x2 + VIA_END, y + half)
                if segment.net in self.trunk_x:
                    x = self.trunk_x[segment.net]
                    offset = (TRUNK_W - STUB_W) / 2
                    canvas.box("Metal2", x - TRUNK_W / 2, y - half, x + TRUNK_W / 2, y + half)
                    canvas.via("Metal2", pdk.snap(x - offset), y)
                    canvas.via("Metal2", pdk.snap(x + offset), y)
                    self.trunk_ends.setdefault(segment.net, []).append(y)

    def _trunks(self, canvas, labels=True):
        half = TRUNK_W / 2
        y_top = pdk.snap(self.outer[3] + PIN_RISE)
        for net in self.nets:
            x = self.trunk_x[net]
            canvas.box("Metal3", x - half, min(self.trunk_ends[net]) - STUB_W / 2, x + half, y_top)
            if not labels:
                continue
            pin = (x - half, y_top - 0.5, x + half, y_top) if net in self.ports else None
            canvas.label("Metal3", net, x, y_top - 0.25, pin_box=pin)

    def edges(self, well=0.0):
        """Left and right drawn edges in um of the ring grown by `well`, and of the trunks."""
        X1, _, X2, _ = self.outer
        left = min([X1 - well] + [x - TRUNK_W / 2 for x in self.trunk_x.values()])
        right = max([X2 + well] + [x + TRUNK_W / 2 for x in self.trunk_x.values()])
        return pdk.snap(left), pdk.snap(right)

    def size(self):
        """Drawn width and height in um, trunks and pins included."""
        left, right = self.edges()
        _, Y1, _, Y2 = self.outer
        return pdk.snap(right - left), pdk.snap(Y2 + PIN_RISE - Y1)

    def netlist(self, ports=None):
        """SPICE subcircuit written from the description, never from the layout; dummies
        have both ends and the bulk on the substrate net."""
        ports = check_ports(ports, self.port_order)
        lines = [f".subckt {self.name} " + " ".join(ports)]
        for unit in self.units:
            a, b = (self.node_nets[node] for node in unit["nodes"])
            lines.append(self._line(unit, a, b))
        for unit in self.row[:self.dummies] + self.row[len(self.row) - self.dummies:]:
            lines.append(self._line(unit, self.substrate, self.substrate))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def _line(self, unit, a, b):
        return (f"X{unit['name']} {a} {b} {self.substrate} {devices.model(unit['device'])} "
                f"w={unit['w']:g}u l={unit['l']:g}u b=0 m=1")

    def intent(self):
        """What the array was drawn from; loris.checks reads unit arrays, not this cell."""
        return {"cell": self.name, "grouping": "series",
                "units": [{"name": unit["name"], "device": unit["device"], "w": unit["w"],
                           "l": unit["l"], "nets": [self.node_nets[n] for n in unit["nodes"]]}
                          for unit in self.units],
                "row": [unit["name"] for unit in self.row],
                "taps": {net: node for node, net in self.taps.items()},
                "substrate": self.substrate, "ports": self.port_order,
                "ring": {"supply": self.substrate, "kind": "ptap", "outer": list(self.outer)}}


def build(description, gds, spice=None, intent=None, ports=None):
    return geom.write_views(ResistorArray(description), description["name"], "loris.resistors",
                            gds, spice, intent, ports)
