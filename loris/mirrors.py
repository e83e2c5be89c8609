"""Current mirrors of one-finger units: cascode and Wilson (four-transistor) mirrors."""

from fractions import Fraction

import klayout.db as db

from . import devices, geom, pdk, rings, router
from . import intent as intent_file

KINDS = ("cascode", "wilson")
SUPPLY = {"sg13_hv_pmos": "VDD", "sg13_hv_nmos": "VSS"}
TIE = {"sg13_hv_pmos": "ntap", "sg13_hv_nmos": "ptap"}
MID_NETS = {"cascode": ("NA", "NB"), "wilson": ("NX", "NY")}
NAMES = {
    "cascode": {"input_bottom": "M1", "output_bottom": "M2", "input_top": "M3", "output_top": "M4"},
    "wilson": {"input_bottom": "M1", "output_bottom": "M2", "input_top": "M4", "output_top": "M3"},
}
INPUT, OUTPUT, DUMMY = "A", "B", "d"

STUB_W = geom.VIA_PAD
TRACK_PITCH = 0.60
VIA_END = STUB_W / 2 + 0.05  # half a via pad and an end cap
SPINE_SPACE = 0.75    # unit Activ to its row's tie spine: room for a dummy's gate contact
RING_SPACE = 0.60     # ring to the nearest tie of its own net (pSD.b between p+ ties)
GROUP_SPACE = 0.60    # tie to tie between the top groups where they share the substrate
CLEAR = 0.25          # Metal1 between stubs that come from opposite rows

# NWell tie to the next of another net: two enclosures, the PWell width NW.b1 and 50 nm
# so that the rule is not met only to the nanometre
WELL_SPACE = pdk.snap(pdk.RULES["NW.e1"] * 2 + pdk.RULES["NW.b1"] + 0.05)

# gaps between units, from the next unit's Activ left edge; an untied gap (sources not
# on the tie's net) holds the tie further left and a Metal1 collector on the source
TIED = {"gap": 1.0, "tooth": (-0.68, -0.32)}
UNTIED = {"gap": 1.35, "tooth": (-1.0, -0.64), "collector": -0.40, "stub": (-0.40, -0.11)}


def channel_tracks(lower, upper, exits, min_gap=1.0):
    """Left-edge tracks, bottom first, for a channel with stubs from both sides. Where a
    lower and an upper stub of different nets come close in x, the lower one's track
    lies below; close stubs of one net are joined by a bar on their track. Returns
    (segments, number of tracks, bars), or None where a dogleg would be needed."""
    spans = {}
    for x, net, _, _ in lower + upper:
        segment = spans.setdefault(net, router.Segment(net, x, x))
        segment.x1, segment.x2 = min(segment.x1, x), max(segment.x2, x)
        segment.pins.append(x)
    for net, x in exits.items():
        segment = spans[net]
        segment.x1, segment.x2 = min(segment.x1, x), max(segment.x2, x)

    below = {net: set() for net in spans}
    bars = []
    for x1, lower_net, h1, _ in lower:
        for x2, upper_net, h2, _ in upper:
            if abs(x1 - x2) < h1 + h2 + CLEAR - 1e-9:
                if lower_net == upper_net:
                    span = pdk.snap(min(x1 - h1, x2 - h2)), pdk.snap(max(x1 + h1, x2 + h2))
                    bars.append((lower_net, *span))
                else:
                    below[upper_net].add(lower_net)

    track = {}
    segments = sorted(spans.values(), key=lambda segment: (segment.x1, segment.x2, segment.net))
    t = 0
    while len(track) < len(segments):
        end = None
        placed = False
        for segment in segments:
            if segment.net in track or any(track.get(net, t) >= t for net in below[segment.net]):
                continue
            if end is None or segment.x1 >= end + min_gap:
                track[segment.net] = t
                segment.track = t
                end = segment.x2
                placed = True
        if not placed:
            return None
        t += 1
    return segments, t, bars


def tokens(pattern):
    if isinstance(pattern, str):
        pattern = pattern.split() if " " in pattern.strip() else list(pattern)
    row = list(pattern)
    for token in row:
        if token not in (INPUT, OUTPUT, DUMMY):
            raise ValueError(f"pattern token {token!r} is none of {INPUT} {OUTPUT} {DUMMY}")
    return row


def check_centroids(pattern, n_in, n_out, pitch):
    """Refuse a bottom row whose input or output centroid is off the row centre by more
    than one grid step (pitch in um)."""
    row = tokens(pattern)
    count = {INPUT: 0, OUTPUT: 0}
    total = {INPUT: 0, OUTPUT: 0}
    for i, token in enumerate(row):
        if token != DUMMY:
            count[token] += 1
            total[token] += i
    for token, n in ((INPUT, n_in), (OUTPUT, n_out)):
        if count[token] != n:
            raise ValueError(f"pattern has {count[token]} {token} units, not {n}")
    centre = Fraction(len(row) - 1, 2)
    for token in (INPUT, OUTPUT):
        offset = float(Fraction(total[token], count[token]) - centre) * pitch
        if abs(offset) > pdk.GRID + 1e-9:
            raise ValueError(f"pattern {''.join(row)} cannot be centred: the {token} centroid is "
                             f"{offset:.4f} um off the row centre, more than one grid step")
    return row


class Row:
    """A row of units between its tie spine and the routing channel, a tie in every gap.
    Slots hold a unit's dict with its nets d, g, s, or None for a dummy; facing is "up"
    when the channel lies above the row. untied gives the untied gaps even where every
    source is on the tie net, so that the row keeps the pitch of untied rows beside it."""

    def __init__(self, slots, device, w, l, tie_net, facing, own_spine, tie_kind, untied=False):
        self.slots = slots
        self.w, self.l = w, l
        self.tie_net = tie_net
        self.facing = facing
        self.own_spine = own_spine
        self.tie_kind = tie_kind
        self.tied = not untied and all(slot["s"] == tie_net for slot in slots if slot is not None)
        self.gap_kind = TIED if self.tied else UNTIED

        unit = devices.outline(device, w, l)
        self.activ_width = pdk.snap(unit.activ.width())
        self.source_right, self.drain_left = pdk.snap(unit.source.right), pdk.snap(unit.drain.left)
        self.poly_bottom, self.poly_top = pdk.snap(unit.gate.bottom), pdk.snap(unit.gate.top)
        self.pitch = pdk.snap(self.activ_width + self.gap_kind["gap"])
        self.source_pins = facing == "down"
        t1, t2 = self.gap_kind["tooth"]
        self.width = pdk.snap(len(slots) * self.pitch + t2 - t1)

        # gate stub: on the gate, but M1.b clear of the drain stub
        self.drain_x = pdk.snap(unit.drain.center().x)
        gate_x = pdk.snap(min(unit.gate.center().x, self.drain_x - STUB_W - pdk.RULES["M1.b"]))
        lowest = 0.14
        if self.source_pins:
            edge = t2 if self.tied else UNTIED["stub"][1]
            lowest = max(lowest, edge + 0.22 + STUB_W / 2)
        if gate_x < lowest - 1e-9:
            raise ValueError(f"L = {l} um leaves no room for the gate stub")
        self.gate_x = gate_x

        reach = self.activ_width / 2 + (-t2)
        if reach > pdk.RULES["LU.a"]:
            raise ValueError(f"L = {l} um puts the unit's middle {reach:.2f} um from its ties, "
                             f"more than the latch-up rules allow ({pdk.RULES['LU.a']} um)")
        self.left = 0.0
        self.y0 = 0.0

    def place(self, left, y0):
        self.left, self.y0 = pdk.snap(left), pdk.snap(y0)

    @property
    def right(self):
        return pdk.snap(self.left + self.width)

    def unit_left(self, k):
        """Activ left edge of unit k (k = len(slots): the virtual unit past the end)."""
        return pdk.snap(self.left - self.gap_kind["tooth"][0] + k * self.pitch)

    def spine_box(self):
        y0, w = self.y0, self.w
        if self.facing == "up":
            return self.left, y0 - SPINE_SPACE - rings.TIE_W, self.right, y0 - SPINE_SPACE
        return self.left, y0 + w + SPINE_SPACE, self.right, y0 + w + SPINE_SPACE + rings.TIE_W

    def pins(self):
        """(x, net, half width, y where the stub starts) of every channel stub."""
        pins = []
        y0, w = self.y0, self.w
        overlap = min(0.3, w / 2)
        for k, slot in enumerate(self.slots):
            if slot is None:
                continue
            left = self.unit_left(k)
            if self.facing == "up":
                pins.append((left + self.gate_x, slot["g"], STUB_W / 2, y0 + w + 0.26))
                pins.append((left + self.drain_x, slot["d"], STUB_W / 2, y0 + w - overlap))
            else:
                pins.append((left + self.gate_x, slot["g"], STUB_W / 2, y0 - 0.26))
                pins.append((left + self.drain_x, slot["d"], STUB_W / 2, y0 + overlap))
                if self.source_pins:
                    a, b = self.gap_kind["tooth"] if self.tied else UNTIED["stub"]
                    pins.append((left + (a + b) / 2, slot["s"], (b - a) / 2, y0 + overlap))
        return [(pdk.snap(x), net, half, pdk.snap(y)) for x, net, half, y in pins]

    def draw(self, canvas, top, unit):
        y0, w = self.y0, self.w
        t1, t2 = self.gap_kind["tooth"]
        up = self.facing == "up"
        for k, slot in enumerate(self.slots):
            left = self.unit_left(k)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(geom.dbu(left), geom.dbu(y0))))
            collector = t1 if slot is None or self.tied else UNTIED["collector"]
            canvas.box("Metal1", left + collector, y0, left + self.source_right, y0 + w)
            gate_x = left + self.gate_x
            if slot is None:
                # dummy: drain to the next tie, gate contacted on the spine side
                canvas.box("Metal1", left + self.drain_left, y0, left + self.pitch + t2, y0 + w)
                contact_y = y0 - 0.41 if up else y0 + w + 0.41
                edge = y0 - SPINE_SPACE if up else y0 + w + SPINE_SPACE
                self._gate_contact(canvas, gate_x, contact_y)
                start = contact_y + (0.15 if up else -0.15)
                canvas.box("Metal1", gate_x - STUB_W / 2, start, gate_x + STUB_W / 2, edge)
            else:
                self._gate_contact(canvas, gate_x, y0 + w + 0.41 if up else y0 - 0.41)
        y1, y2 = (y0 - SPINE_SPACE, y0 + w) if up else (y0, y0 + w + SPINE_SPACE)
        for k in range(len(self.slots) + 1):
            left = self.unit_left(k)
            rings.tie_strip(canvas, left + t1, y1, left + t2, y2, self.tie_kind)
        if self.own_spine:
            rings.tie_strip(canvas, *self.spine_box(), self.tie_kind)

    def _gate_contact(self, canvas, x, y):
        """A poly tab off the gate's end with one contact centred at (x, y)."""
        if y > self.y0:
            canvas.box("GatPoly", x - 0.2, self.y0 + self.poly_top, x + 0.2, y + 0.19)
        else:
            canvas.box("GatPoly", x - 0.2, y - 0.19, x + 0.2, self.y0 + self.poly_bottom)
        canvas.contact(x, y)

    def extent(self):
        """The row's tie Activ box (x1, y1, x2, y2)."""
        y0, w = self.y0, self.w
        spine = rings.TIE_W if self.own_spine else 0
        if self.facing == "up":
            return self.left, y0 - SPINE_SPACE - spine, self.right, y0 + w
        return self.left, y0, self.right, y0 + w + SPINE_SPACE + spine


class Mirror:
    def __init__(self, description):
        self.description = description
        pdk.check_kit(description.get("kit", pdk.KIT))
        device = description["device"]
        if device not in SUPPLY:
            raise ValueError(f"unknown device {device!r}: loris draws mirrors of {', '.join(SUPPLY)}")
        kind = description["kind"]
        if kind not in KINDS:
            raise ValueError(f"unknown mirror kind {kind!r}: loris draws {', '.join(KINDS)}")
        if description.get("fingers", 1) != 1:
            raise ValueError("only one-finger units are drawn so far")
        self.device, self.kind = device, kind
        bottom, top = description["bottom"], description["top"]
        self.bottom_w, self.bottom_l = devices.check_size(device, bottom["w"], bottom["l"])
        self.top_w, self.top_l = devices.check_size(device, top["w"], top["l"])
        n_in, n_out = description["ratio"]
        if not (isinstance(n_in, int) and isinstance(n_out, int) and n_in > 0 and n_out > 0):
            raise ValueError(f"ratio {description['ratio']!r} is not two positive unit counts")
        self.n_in, self.n_out = n_in, n_out
        self.top_dummies = description.get("top_dummies", 1)
        if not (isinstance(self.top_dummies, int) and self.top_dummies >= 0):
            raise ValueError(f"top_dummies {self.top_dummies!r} is not a count")

        nets = description.get("nets", {})
        mid_in, mid_out = MID_NETS[kind]
        self.supply = nets.get("supply", SUPPLY[device])
        self.net_in, self.net_out = nets.get("in", "IN"), nets.get("out", "OUT")
        self.mid_in, self.mid_out = nets.get("input_mid", mid_in), nets.get("output_mid", mid_out)
        names = [self.supply, self.net_in, self.net_out, self.mid_in, self.mid_out]
        if len(set(names)) != len(names):
            raise ValueError(f"mirror nets {names} are not distinct")
        self.names = dict(NAMES[kind], **description.get("names", {}))
        # pmos top devices sit in wells of their own sources, free of body effect
        self.isolated = device == "sg13_hv_pmos"
        self.tie_kind = TIE[device]
        self.ports = [self.net_in, self.net_out, self.supply]

        unit = devices.outline(device, self.bottom_w, self.bottom_l)
        pitch = pdk.snap(unit.activ.width() + TIED["gap"])
        self.pattern = check_centroids(description["pattern"], n_in, n_out, pitch)
        self._circuit()
        self._plan()

    def _circuit(self):
        """Every unit with its nets, row and slot; the netlist and the layout both follow
        this list."""
        supply, a, b = self.supply, self.mid_in, self.mid_out
        bottom_gate = a if self.kind == "cascode" else b
        bulk_in = a if self.isolated else supply
        bulk_out = b if self.isolated else supply
        units = []
        count = {}

        def add(role, drain, gate, source, bulk, row, slot):
            name = self.names[role] if role != "dummy" else "D" + row[0].upper()
            i = count.get(name, 0)
            count[name] = i + 1
            units.append({"name": f"{name}_{i}", "role": role, "d": drain, "g": gate, "s": source,
                          "b": bulk, "row": row, "slot": slot})

        for k, token in enumerate(self.pattern):
            if token == INPUT:
                add("input_bottom", a, bottom_gate, supply, supply, "bottom", k)
            elif token == OUTPUT:
                add("output_bottom", b, bottom_gate, supply, supply, "bottom", k)
            else:
                add("dummy", supply, supply, supply, supply, "bottom", k)
        wells = (("input", self.n_in, "input_top", a, self.net_in, bulk_in),
                 ("output", self.n_out, "output_top", b, self.net_out, bulk_out))
        dummies = self.top_dummies
        for row, n, role, source, drain, bulk in wells:
            for k in range(n + 2 * dummies):
                if dummies <= k < dummies + n:
                    add(role, drain, self.net_in, source, bulk, row, k)
                else:
                    add("dummy", bulk, bulk, bulk, bulk, row, k)
        self.units = units

    def _slots(self, row):
        return [None if unit["role"] == "dummy" else unit
                for unit in self.units if unit["row"] == row]

    def _plan(self):
        bottom = Row(self._slots("bottom"), self.device, self.bottom_w, self.bottom_l, self.supply,
                     "up", False, self.tie_kind)
        tops = []
        for row, net in (("input", self.mid_in), ("output", self.mid_out)):
            tie = net if self.isolated else self.supply
            tops.append(Row(self._slots(row), self.device, self.top_w, self.top_l, tie, "down",
                            self.isolated, self.tie_kind))
        self.bottom, self.tops = bottom, tops
        bottom.place(0.0, 0.0)

        # top row centred over the bottom one where the channel allows
        between = WELL_SPACE if self.isolated else GROUP_SPACE
        side = WELL_SPACE if self.isolated else RING_SPACE
        top_width = tops[0].width + between + tops[1].width
        centre = (bottom.left + bottom.right) / 2
        left0 = pdk.snap(centre - top_width / 2)
        self.x1 = pdk.snap(min(bottom.left - RING_SPACE, left0 - side))
        self.x2 = pdk.snap(max(bottom.right + RING_SPACE, left0 + top_width + side))
        low = self.x1 + side - left0
        high = self.x2 - side - (left0 + top_width)
        for shift in self._shifts(low, high):
            left = pdk.snap(left0 + shift)
            tops[0].place(left, 0.0)
            tops[1].place(left + tops[0].width + between, 0.0)
            lower, upper = bottom.pins(), tops[0].pins() + tops[1].pins()
            exits = self._exits(lower + upper)
            routed = channel_tracks(lower, upper, exits)
            if routed is not None:
                break
        else:
            raise RuntimeError("no placement of the top row lets the channel be routed without doglegs")
        self.shift = shift
        self.exits = exits
        self.segments, self.tracks, self.bars = routed

        n = self.tracks
        separation = WELL_SPACE if self.isolated else 0.0
        self.channel = pdk.snap(max(separation, 1.6 + (n - 1) * TRACK_PITCH))
        y_top = pdk.snap(self.bottom_w + self.channel)
        for row in tops:
            row.place(row.left, y_top)
        middle = self.bottom_w + self.channel / 2
        self.track_y = {segment.net: pdk.snap(middle + (segment.track - (n - 1) / 2) * TRACK_PITCH)
                        for segment in self.segments}
        self.pins = bottom.pins() + tops[0].pins() + tops[1].pins()

        self.y1 = pdk.snap(-SPINE_SPACE)
        top_edge = max(row.extent()[3] for row in tops)
        self.y2 = pdk.snap(top_edge + (WELL_SPACE if self.isolated else 0.0))

    @staticmethod
    def _shifts(low, high):
        yield 0.0
        step = pdk.GRID
        k = 1
        while k * step <= max(-low, high) + 1e-9:
            for shift in (k * step, -k * step):
                if low - 1e-9 <= shift <= high + 1e-9:
                    yield shift
            k += 1

    def _exits(self, pins):
        """The x of each port's Metal3 trunk: right of the port's last stub."""
        exits = {}
        last = None
        for net in sorted((self.net_in, self.net_out),
                          key=lambda port: max(x for x, other, _, _ in pins if other == port)):
            x = pdk.snap(max(x for x, other, _, _ in pins if other == net) + 0.8)
            if last is not None and x < last + 1.0:
                x = pdk.snap(last + 1.0)
            exits[net] = last = x
        return exits

    def draw(self, layout=None):
        layout = layout or db.Layout()
        layout.dbu = pdk.DBU
        top = layout.create_cell(self.description["name"])
        canvas = geom.Canvas(layout, top)
        bottom_unit = devices.pcell(layout, self.device, w=self.bottom_w, l=self.bottom_l, ng="1")
        top_unit = devices.pcell(layout, self.device, w=self.top_w, l=self.top_l, ng="1")

        self.bottom.draw(canvas, top, bottom_unit)
        for row in self.tops:
            row.draw(canvas, top, top_unit)
        self._channel(canvas)

        well = "band" if self.isolated else "cover"
        outer = rings.guard_ring(canvas, self.x1, self.y1, self.x2, self.y2, supply=self.supply,
                                 kind=self.tie_kind, well=well)
        X1, Y1, X2, Y2 = outer
        e = rings.NW_ENC
        if self.isolated:
            canvas.box("NWell", X1 - e, Y1 - e, X2 + e, self.bottom_w + e)
            for row in self.tops:
                x1, y1, x2, y2 = row.extent()
                canvas.box("NWell", x1 - e, y1 - e, x2 + e, y2 + e)
        margin = e if self.isolated else 0.4
        canvas.box("ThickGateOx", X1 - margin, Y1 - margin, X2 + margin, Y2 + margin)
        self._trunks(canvas, Y2)
        self.outer = tuple(pdk.snap(v) for v in outer)
        return layout, top

    def _channel(self, canvas):
        half = STUB_W / 2
        spacing = pdk.RULES["V1.a"] + pdk.RULES["V1.b"]
        vias = []
        for x, net, half_width, y_start in self.pins:
            y_track = self.track_y[net]
            if y_start < y_track:
                canvas.box("Metal1", x - half_width, y_start, x + half_width, y_track + half)
            else:
                canvas.box("Metal1", x - half_width, y_track - half, x + half_width, y_start)
            # two stubs of a net joined by a bar share one via (V1.b)
            if all(abs(x - via_x) >= spacing or y_track != via_y for via_x, via_y in vias):
                canvas.via("Metal1", x, y_track)
                vias.append((x, y_track))
        for segment in self.segments:
            y_track = self.track_y[segment.net]
            x1, x2 = segment.x1 - VIA_END, segment.x2 + VIA_END
            canvas.box("Metal2", x1, y_track - half, x2, y_track + half)
        for net, x1, x2 in self.bars:
            y_track = self.track_y[net]
            canvas.box("Metal1", x1, y_track - half, x2, y_track + half)

    def _trunks(self, canvas, Y2):
        half = STUB_W / 2
        for net, x in self.exits.items():
            y_track = self.track_y[net]
            canvas.via("Metal2", x, y_track)
            canvas.box("Metal3", x - half, y_track - half, x + half, Y2)
            canvas.label("Metal3", net, x, Y2 - 0.25, pin_box=(x - half, Y2 - 0.5, x + half, Y2))

    def netlist(self, ports=None):
        """SPICE subcircuit written from the description, never from the layout."""
        ports = ports or self.ports
        name = self.description["name"]
        model = devices.model(self.device)
        lines = [f".subckt {name} " + " ".join(ports)]
        for unit in self.units:
            bottom = unit["row"] == "bottom"
            w, l = (self.bottom_w, self.bottom_l) if bottom else (self.top_w, self.top_l)
            lines.append(f"X{unit['name']} {unit['d']} {unit['g']} {unit['s']} {unit['b']} {model} "
                         f"w={w:g}u l={l:g}u ng=1 m=1")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    def intent(self):
        groups = {}
        for unit in self.units:
            if unit["role"] != "dummy":
                group = groups.setdefault(unit["role"], {"net": unit["d"], "units": 0})
                group["units"] += 1
        return {
            "cell": self.description["name"],
            "grid": pdk.GRID,
            "kind": self.kind,
            "device": self.device,
            "pattern": "".join(self.pattern),
            "groups": groups,
            "nets": [self.net_in, self.net_out, self.supply, self.mid_in, self.mid_out],
            "rings": [intent_file.ring(self.supply, self.tie_kind, self.outer)],
        }


def build(description, gds, spice=None, intent=None, ports=None):
    return geom.write_views(Mirror(description), description["name"], "loris.mirrors", gds, spice,
                            intent, ports)
