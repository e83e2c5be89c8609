"""Blocks of unit rows, each over its own Metal2 channel, inside one guard ring."""

import klayout.db as db

from . import devices, geom, pdk, rings, router
from .array import TRUNK_PITCH
from .mirrors import RING_SPACE, SPINE_SPACE, STUB_W, TIE, TRACK_PITCH, VIA_END, Row

TRACK_FIRST = 1.0    # unit Activ to the first track, below the gate contacts
SPINE_CLEAR = 0.30   # last track's via pad to the next row's spine
TRUNK_SPACE = 1.2    # ring to the nearest trunk
PIN_RISE = 1.0       # trunk end above the ring


def subcircuit(name, ports, units, model=None, bulk=None):
    """SPICE subcircuit of one-finger units, each a dict with name, d, g, s, w and l, and its
    own b and model where the call gives none."""
    lines = [f".subckt {name} " + " ".join(ports)]
    for unit in units:
        lines.append(f"X{unit['name']} {unit['d']} {unit['g']} {unit['s']} {bulk or unit['b']} "
                     f"{model or unit['model']} w={unit['w']:g}u l={unit['l']:g}u ng=1 m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def check_ports(ports, nets):
    """The ports in the cell's order, refused unless they are exactly the circuit's nets."""
    if ports is None:
        return list(nets)
    if sorted(ports) != sorted(nets):
        missing, extra = sorted(set(nets) - set(ports)), sorted(set(ports) - set(nets))
        raise ValueError(f"ports {' '.join(ports)} are not the circuit's: missing {missing}, "
                         f"extra {extra}")
    return list(ports)


def dummy(name, supply, w, l):
    return {"name": name, "d": supply, "g": supply, "s": supply, "w": w, "l": l, "dummy": True}


def pack(chunks, capacity):
    """Chunks (lists of units kept together) into rows of at most `capacity` units,
    each chunk into the first row with room."""
    rows = []
    for chunk in chunks:
        if len(chunk) > capacity:
            raise ValueError(f"a chunk of {len(chunk)} units does not fit a row of {capacity}")
        for row in rows:
            if len(row) + len(chunk) <= capacity:
                row.extend(chunk)
                break
        else:
            rows.append(list(chunk))
    return rows


class Block:
    """Rows of units stacked downwards, each facing its own channel below. A row is a
    dict with its units (dummies flagged), w, l and band; rows of one band get one
    channel height and one slot pitch, so that they sit on one grid. Every net leaves
    its channels on a Metal3 trunk beside the ring, on the side nearer its stubs, and
    the trunks end above the ring with the net's label; ports also get a pin. NMOS rows
    sit in a p+ ring with p+ ties, PMOS rows in an n+ ring with n+ ties under one NWell
    on the supply."""

    def __init__(self, name, device, rows, supply, ports):
        if device not in TIE:
            raise ValueError(f"unknown device {device!r}: loris draws blocks of "
                             f"{', '.join(TIE)}")
        self.name, self.device, self.supply = name, device, supply
        self.tie_kind = TIE[device]
        self.ports = [port for port in ports if port != supply]
        self.specs = rows
        self.bands = [spec.get("band", r) for r, spec in enumerate(rows)]
        untied = {band for band, spec in zip(self.bands, rows)
                  if any(unit["s"] != supply for unit in spec["units"] if not unit.get("dummy"))}
        self.rows = []
        for band, spec in zip(self.bands, rows):
            slots = [None if unit.get("dummy") else unit for unit in spec["units"]]
            row = Row(slots, device, spec["w"], spec["l"], supply, "down", False, self.tie_kind,
                      untied=band in untied)
            self.rows.append(row)
        for row in self.rows:
            row.place(-row.width / 2, 0.0)
        self._plan_trunks()
        self._plan_channels()
        self._plan_rows()

    def _plan_trunks(self):
        stubs = {}
        for row in self.rows:
            for x, net, _, _ in row.pins():
                stubs.setdefault(net, []).append(x)
        self.x1 = pdk.snap(min(row.left for row in self.rows) - RING_SPACE)
        self.x2 = pdk.snap(max(row.right for row in self.rows) + RING_SPACE)
        self.trunk_x = {}
        count = {"left": 0, "right": 0}
        for net, xs in stubs.items():
            side = "left" if sum(xs) / len(xs) < 0 else "right"
            k = count[side]
            count[side] += 1
            if side == "left":
                x = self.x1 - rings.TIE_W - TRUNK_SPACE - k * TRUNK_PITCH
            else:
                x = self.x2 + rings.TIE_W + TRUNK_SPACE + k * TRUNK_PITCH
            self.trunk_x[net] = pdk.snap(x)
        self.nets = list(stubs)

    def _plan_channels(self):
        self.channels = []
        for row in self.rows:
            pins = [(x, net) for x, net, _, _ in row.pins()]
            exits = [(self.trunk_x[net], net) for net in {net for _, net in pins}]
            segments, count = router.left_edge(pins + exits, min_gap=1.0)
            self.channels.append((segments, count))
        self.tracks = {}
        for band, (_, count) in zip(self.bands, self.channels):
            self.tracks[band] = max(self.tracks.get(band, 1), count)

    def _plan_rows(self):
        """Ring inner top at y = 0; each row's Activ below its spine, its tracks below it."""
        y_spine = 0.0  # the lower edge of the ring or spine above the row
        self.spines = []
        for band, row in zip(self.bands, self.rows):
            y0 = pdk.snap(y_spine - SPINE_SPACE - row.w)
            row.place(row.left, y0)
            tracks = self.tracks[band]
            last = y0 - TRACK_FIRST - (tracks - 1) * TRACK_PITCH
            y_top = pdk.snap(last - STUB_W / 2 - SPINE_CLEAR)
            self.spines.append(y_top)
            y_spine = pdk.snap(y_top - rings.TIE_W)
        self.y1, self.y2 = self.spines.pop(), 0.0

    def track_y(self, r, track):
        return pdk.snap(self.rows[r].y0 - TRACK_FIRST - track * TRACK_PITCH)

    def draw(self, layout=None, labels=True):
        """The block in a new top cell; with labels false, no text and no pin shapes."""
        layout = layout or db.Layout()
        layout.dbu = pdk.DBU
        top = layout.create_cell(self.name)
        canvas = geom.Canvas(layout, top)
        units = {}
        for spec, row in zip(self.specs, self.rows):
            key = (spec["w"], spec["l"])
            if key not in units:
                units[key] = devices.pcell(layout, self.device, w=spec["w"], l=spec["l"], ng="1")
            row.draw(canvas, top, units[key])

        # spines between rows, their ends on the ring
        for y_top in self.spines:
            rings.tie_strip(canvas, self.x1, y_top - rings.TIE_W, self.x2, y_top, self.tie_kind)

        self.trunk_bottom = {}
        for r, row in enumerate(self.rows):
            self._channel(canvas, r, row)

        ring = rings.guard_ring(canvas, self.x1, self.y1, self.x2, self.y2, supply=self.supply,
                                kind=self.tie_kind, well="cover", label=labels)
        self.outer = tuple(pdk.snap(v) for v in ring)
        X1, Y1, X2, Y2 = self.outer
        margin = 0.4
        canvas.box("ThickGateOx", X1 - margin, Y1 - margin, X2 + margin, Y2 + margin)
        self._trunks(canvas, Y2, labels)
        return layout, top

    def _channel(self, canvas, r, row):
        half = STUB_W / 2
        segments, _ = self.channels[r]
        track_of = {segment.net: segment.track for segment in segments}
        for x, net, half_width, y_start in row.pins():
            y_track = self.track_y(r, track_of[net])
            canvas.box("Metal1", x - half_width, y_track - half, x + half_width, y_start)
            canvas.via("Metal1", x, y_track)
        for segment in segments:
            y_track = self.track_y(r, segment.track)
            canvas.box("Metal2", segment.x1 - VIA_END, y_track - half, segment.x2 + VIA_END,
                       y_track + half)
            canvas.via("Metal2", self.trunk_x[segment.net], y_track)
            bottom = self.trunk_bottom.get(segment.net, y_track)
            self.trunk_bottom[segment.net] = min(bottom, y_track)

    def _trunks(self, canvas, Y2, labels=True):
        half = STUB_W / 2
        y_top = pdk.snap(Y2 + PIN_RISE)
        for net in self.nets:
            x = self.trunk_x[net]
            canvas.box("Metal3", x - half, self.trunk_bottom[net] - half, x + half, y_top)
            if not labels:
                continue
            pin = (x - half, y_top - 0.5, x + half, y_top) if net in self.ports else None
            canvas.label("Metal3", net, x, y_top - 0.25, pin_box=pin)

    def edges(self, well=0.0):
        """Left and right drawn edges in um of the ring grown by `well`, and of the trunks."""
        X1, X2 = self.x1 - rings.TIE_W - well, self.x2 + rings.TIE_W + well
        left = min([X1] + [x - STUB_W / 2 for x in self.trunk_x.values()])
        right = max([X2] + [x + STUB_W / 2 for x in self.trunk_x.values()])
        return left, right

    def size(self):
        """Drawn width and height in um, trunks and pins included."""
        left, right = self.edges()
        Y1, Y2 = self.y1 - rings.TIE_W, self.y2 + rings.TIE_W
        return pdk.snap(right - left), pdk.snap(Y2 + PIN_RISE - Y1)
