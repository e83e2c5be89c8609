"""Current mirrors of one-finger units: cascode and Wilson (four-transistor) mirrors."""

from fractions import Fraction

import klayout.db as db

from . import devices, geom, pdk, rings, router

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

# One NWell tie to the next of another net: enclosure, PWell width NW.b1, enclosure,
# and 50 nm so that the rule is not met only to the nanometre.
WELL_SPACE = pdk.snap(pdk.RULES["NW.e1"] * 2 + pdk.RULES["NW.b1"] + 0.05)

# Gaps between units, relative to the next unit's Activ left edge. A tied gap holds a
# tie on the units' source net, and each source is bridged to it. An untied gap (sources
# not on the tie's net) holds the tie further left and a Metal1 collector on the source.
TIED = {"gap": 1.0, "tooth": (-0.68, -0.32)}
UNTIED = {"gap": 1.35, "tooth": (-1.0, -0.64), "collector": -0.40, "stub": (-0.40, -0.11)}


def channel_tracks(lower, upper, exits, min_gap=1.0):
    """Tracks for a channel with stubs from both sides: left-edge, bottom track first,
    with the vertical constraint that where a lower stub and an upper stub of different
    nets come too close in x, the lower one's track lies below the upper one's. Close
    stubs of one net are joined by a bar on their track instead. Returns (segments,
    number of tracks, bars) or None when the constraints form a cycle (a dogleg would
    be needed)."""
    spans = {}
    for x, net, _, _ in lower + upper:
        seg = spans.setdefault(net, router.Segment(net, x, x))
        seg.x1, seg.x2 = min(seg.x1, x), max(seg.x2, x)
        seg.pins.append(x)
    for net, x in exits.items():
        seg = spans[net]
        seg.x1, seg.x2 = min(seg.x1, x), max(seg.x2, x)

    below = {net: set() for net in spans}
    bars = []
    for x1, a, h1, _ in lower:
        for x2, b, h2, _ in upper:
            if abs(x1 - x2) < h1 + h2 + CLEAR - 1e-9:
                if a == b:
                    bars.append((a, pdk.snap(min(x1 - h1, x2 - h2)), pdk.snap(max(x1 + h1, x2 + h2))))
                else:
                    below[b].add(a)

    track = {}
    segs = sorted(spans.values(), key=lambda s: (s.x1, s.x2, s.net))
    t = 0
    while len(track) < len(segs):
        end = None
        placed = False
        for s in segs:
            if s.net in track or any(track.get(p, t) >= t for p in below[s.net]):
                continue
            if end is None or s.x1 >= end + min_gap:
                track[s.net] = t
                s.track = t
                end = s.x2
                placed = True
        if not placed:
            return None
        t += 1
    return segs, t, bars


def tokens(pattern):
    if isinstance(pattern, str):
        pattern = pattern.split() if " " in pattern.strip() else list(pattern)
    out = list(pattern)
    for t in out:
        if t not in (INPUT, OUTPUT, DUMMY):
            raise ValueError(f"pattern token {t!r} is none of {INPUT} {OUTPUT} {DUMMY}")
    return out


def check_centroids(pattern, n_in, n_out, pitch):
    """Refuse a bottom row whose input or output centroid is off the row centre by more
    than one grid step (pitch in um)."""
    row = tokens(pattern)
    count = {INPUT: 0, OUTPUT: 0}
    total = {INPUT: 0, OUTPUT: 0}
    for i, t in enumerate(row):
        if t != DUMMY:
            count[t] += 1
            total[t] += i
    for t, n in ((INPUT, n_in), (OUTPUT, n_out)):
        if count[t] != n:
            raise ValueError(f"pattern has {count[t]} {t} units, not {n}")
    centre = Fraction(len(row) - 1, 2)
    for t in (INPUT, OUTPUT):
        off = float(Fraction(total[t], count[t]) - centre) * pitch
        if abs(off) > pdk.GRID + 1e-9:
            raise ValueError(f"pattern {''.join(row)} cannot be centred: the {t} centroid is "
                             f"{off:.4f} um off the row centre, more than one grid step")
    return row


class Row:
    """A row of units between its tie spine and the routing channel.

    Slots are dicts with the nets d, g, s (None for a dummy). facing is "up" when the
    channel lies above the row. Ties sit in every gap and join the spine."""

    def __init__(self, slots, device, w, l, tie_net, facing, own_spine, tie_kind):
        self.slots = slots
        self.w, self.l = w, l
        self.tie_net = tie_net
        self.facing = facing
        self.own_spine = own_spine
        self.tie_kind = tie_kind
        actives = [s for s in slots if s is not None]
        self.tied = all(s["s"] == tie_net for s in actives)
        self.gap_kind = TIED if self.tied else UNTIED
        unit = devices.outline(device, w, l)
        self.aw = pdk.snap(unit.activ.width())
        self.source_right, self.drain_left = pdk.snap(unit.source.right), pdk.snap(unit.drain.left)
        self.poly_bottom, self.poly_top = pdk.snap(unit.gate.bottom), pdk.snap(unit.gate.top)
        self.pitch = pdk.snap(self.aw + self.gap_kind["gap"])
        self.source_pins = facing == "down"
        t1, t2 = self.gap_kind["tooth"]
        self.width = pdk.snap(len(slots) * self.pitch + t2 - t1)
        self.xd = pdk.snap(unit.drain.center().x)
        xg = min(pdk.snap(unit.gate.center().x), pdk.snap(self.xd - STUB_W - pdk.RULES["M1.b"]))
        lo = 0.14
        if self.source_pins:
            edge = t2 if self.tied else UNTIED["stub"][1]
            lo = max(lo, edge + 0.22 + STUB_W / 2)
        if xg < lo - 1e-9:
            raise ValueError(f"L = {l} um leaves no room for the gate stub")
        self.xg = xg
        reach = self.aw / 2 + (-t2)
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

    def u(self, k):
        """Activ left edge of unit k (k = len(slots): the virtual unit past the end)."""
        return pdk.snap(self.left - self.gap_kind["tooth"][0] + k * self.pitch)

    def spine_box(self):
        y0, w = self.y0, self.w
        if self.facing == "up":
            return self.left, y0 - SPINE_SPACE - rings.TIE_W, self.right, y0 - SPINE_SPACE
        return self.left, y0 + w + SPINE_SPACE, self.right, y0 + w + SPINE_SPACE + rings.TIE_W

    def pins(self):
        """(x, net, half width, y where the stub starts) of every channel stub."""
        out = []
        y0, w = self.y0, self.w
        over = min(0.3, w / 2)
        for k, s in enumerate(self.slots):
            if s is None:
                continue
            u = self.u(k)
            if self.facing == "up":
                out.append((u + self.xg, s["g"], STUB_W / 2, y0 + w + 0.26))
                out.append((u + self.xd, s["d"], STUB_W / 2, y0 + w - over))
            else:
                out.append((u + self.xg, s["g"], STUB_W / 2, y0 - 0.26))
                out.append((u + self.xd, s["d"], STUB_W / 2, y0 + over))
                if self.source_pins:
                    a, b = self.gap_kind["tooth"] if self.tied else UNTIED["stub"]
                    out.append((u + (a + b) / 2, s["s"], (b - a) / 2, y0 + over))
        return [(pdk.snap(x), net, hw, pdk.snap(y)) for x, net, hw, y in out]

    def draw(self, cv, top, unit):
        y0, w = self.y0, self.w
        t1, t2 = self.gap_kind["tooth"]
        up = self.facing == "up"
        for k, s in enumerate(self.slots):
            u = self.u(k)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(geom.dbu(u), geom.dbu(y0))))
            left = t1 if s is None or self.tied else UNTIED["collector"]
            cv.box("Metal1", u + left, y0, u + self.source_right, y0 + w)
            xg = u + self.xg
            if s is None:
                # dummy: drain to the next tie, gate contacted on the spine side
                cv.box("Metal1", u + self.drain_left, y0, u + self.pitch + t2, y0 + w)
                sy = y0 - 0.41 if up else y0 + w + 0.41
                edge = y0 - SPINE_SPACE if up else y0 + w + SPINE_SPACE
                self._gate_contact(cv, xg, sy)
                cv.box("Metal1", xg - STUB_W / 2, sy + (0.15 if up else -0.15), xg + STUB_W / 2, edge)
            else:
                self._gate_contact(cv, xg, y0 + w + 0.41 if up else y0 - 0.41)
        for k in range(len(self.slots) + 1):
            u = self.u(k)
            if up:
                rings.tie_strip(cv, u + t1, y0 - SPINE_SPACE, u + t2, y0 + w, self.tie_kind)
            else:
                rings.tie_strip(cv, u + t1, y0, u + t2, y0 + w + SPINE_SPACE, self.tie_kind)
        if self.own_spine:
            rings.tie_strip(cv, *self.spine_box(), self.tie_kind)

    def _gate_contact(self, cv, x, y):
        """A poly tab off the gate's end with one contact centred at (x, y)."""
        if y > self.y0:
            cv.box("GatPoly", x - 0.2, self.y0 + self.poly_top, x + 0.2, y + 0.19)
        else:
            cv.box("GatPoly", x - 0.2, y - 0.19, x + 0.2, self.y0 + self.poly_bottom)
        cv.contact(x, y)

    def extent(self):
        """The row's tie Activ box (x1, y1, x2, y2)."""
        y0, w = self.y0, self.w
        if self.facing == "up":
            return self.left, y0 - SPINE_SPACE - (rings.TIE_W if self.own_spine else 0), self.right, y0 + w
        return self.left, y0, self.right, y0 + w + SPINE_SPACE + (rings.TIE_W if self.own_spine else 0)


class Mirror:
    def __init__(self, desc):
        self.d = desc
        pdk.check_kit(desc.get("kit", pdk.KIT))
        device = desc["device"]
        if device not in SUPPLY:
            raise ValueError(f"unknown device {device!r}: loris draws mirrors of {', '.join(SUPPLY)}")
        kind = desc["kind"]
        if kind not in KINDS:
            raise ValueError(f"unknown mirror kind {kind!r}: loris draws {', '.join(KINDS)}")
        if desc.get("fingers", 1) != 1:
            raise ValueError("only one-finger units are drawn so far")
        self.device, self.kind = device, kind
        self.bw, self.bl = devices.check_size(device, desc["bottom"]["w"], desc["bottom"]["l"])
        self.tw, self.tl = devices.check_size(device, desc["top"]["w"], desc["top"]["l"])
        n_in, n_out = desc["ratio"]
        if not (isinstance(n_in, int) and isinstance(n_out, int) and n_in > 0 and n_out > 0):
            raise ValueError(f"ratio {desc['ratio']!r} is not two positive unit counts")
        self.n_in, self.n_out = n_in, n_out
        self.top_dummies = desc.get("top_dummies", 1)
        if not (isinstance(self.top_dummies, int) and self.top_dummies >= 0):
            raise ValueError(f"top_dummies {self.top_dummies!r} is not a count")
        nets = desc.get("nets", {})
        mid_in, mid_out = MID_NETS[kind]
        self.supply = nets.get("supply", SUPPLY[device])
        self.net_in, self.net_out = nets.get("in", "IN"), nets.get("out", "OUT")
        self.mid_in, self.mid_out = nets.get("input_mid", mid_in), nets.get("output_mid", mid_out)
        names = [self.supply, self.net_in, self.net_out, self.mid_in, self.mid_out]
        if len(set(names)) != len(names):
            raise ValueError(f"mirror nets {names} are not distinct")
        self.names = dict(NAMES[kind], **desc.get("names", {}))
        # pmos top devices sit in wells of their own sources, free of body effect
        self.isolated = device == "sg13_hv_pmos"
        self.tie_kind = TIE[device]
        self.ports = [self.net_in, self.net_out, self.supply]

        pitch = pdk.snap(devices.outline(device, self.bw, self.bl).activ.width() + TIED["gap"])
        self.pattern = check_centroids(desc["pattern"], n_in, n_out, pitch)
        self._circuit()
        self._plan()

    # -- circuit -------------------------------------------------------------------
    def _circuit(self):
        """Every unit with its nets, row and slot; the netlist and the layout both follow
        this list."""
        sup, a, b = self.supply, self.mid_in, self.mid_out
        gate = a if self.kind == "cascode" else b
        bulk_in = a if self.isolated else sup
        bulk_out = b if self.isolated else sup
        units = []
        count = {}

        def add(role, d, g, s, bulk, row, slot):
            name = self.names[role] if role != "dummy" else "D" + row[0].upper()
            i = count.get(name, 0)
            count[name] = i + 1
            units.append({"name": f"{name}_{i}", "role": role, "d": d, "g": g, "s": s, "b": bulk,
                          "row": row, "slot": slot})

        for k, t in enumerate(self.pattern):
            if t == INPUT:
                add("input_bottom", a, gate, sup, sup, "bottom", k)
            elif t == OUTPUT:
                add("output_bottom", b, gate, sup, sup, "bottom", k)
            else:
                add("dummy", sup, sup, sup, sup, "bottom", k)
        wells = (("input", self.n_in, "input_top", a, self.net_in, bulk_in),
                 ("output", self.n_out, "output_top", b, self.net_out, bulk_out))
        for row, n, role, src, drain, bulk in wells:
            td = self.top_dummies
            for k in range(n + 2 * td):
                if td <= k < td + n:
                    add(role, drain, self.net_in, src, bulk, row, k)
                else:
                    add("dummy", bulk, bulk, bulk, bulk, row, k)
        self.units = units

    def _slots(self, row):
        out = []
        for u in self.units:
            if u["row"] == row:
                out.append(None if u["role"] == "dummy" else u)
        return out

    # -- plan ----------------------------------------------------------------------
    def _plan(self):
        bottom = Row(self._slots("bottom"), self.device, self.bw, self.bl, self.supply, "up", False,
                     self.tie_kind)
        tops = []
        for row, net in (("input", self.mid_in), ("output", self.mid_out)):
            tie = net if self.isolated else self.supply
            tops.append(Row(self._slots(row), self.device, self.tw, self.tl, tie, "down", self.isolated,
                            self.tie_kind))
        self.bottom, self.tops = bottom, tops
        bottom.place(0.0, 0.0)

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
        self.segments, self.ntracks, self.bars = routed
        n = self.ntracks
        sep = WELL_SPACE if self.isolated else 0.0
        self.channel = pdk.snap(max(sep, 1.6 + (n - 1) * TRACK_PITCH))
        ytop = pdk.snap(self.bw + self.channel)
        for t in tops:
            t.place(t.left, ytop)
        mid = self.bw + self.channel / 2
        self.track_y = {s.net: pdk.snap(mid + (s.track - (n - 1) / 2) * TRACK_PITCH) for s in self.segments}
        self.pins = bottom.pins() + tops[0].pins() + tops[1].pins()

        self.y1 = pdk.snap(-SPINE_SPACE)
        top_edge = max(t.extent()[3] for t in tops)
        self.y2 = pdk.snap(top_edge + (WELL_SPACE if self.isolated else 0.0))

    @staticmethod
    def _shifts(low, high):
        yield 0.0
        step = pdk.GRID
        k = 1
        while k * step <= max(-low, high) + 1e-9:
            for s in (k * step, -k * step):
                if low - 1e-9 <= s <= high + 1e-9:
                    yield s
            k += 1

    def _exits(self, pins):
        """The x of each port's Metal3 trunk: right of the port's last stub."""
        exits = {}
        last = None
        for net in sorted((self.net_in, self.net_out),
                          key=lambda n: max(x for x, m, _, _ in pins if m == n)):
            x = pdk.snap(max(x for x, m, _, _ in pins if m == net) + 0.8)
            if last is not None and x < last + 1.0:
                x = pdk.snap(last + 1.0)
            exits[net] = last = x
        return exits

    # -- drawing -------------------------------------------------------------------
    def draw(self, layout=None):
        ly = layout or db.Layout()
        ly.dbu = pdk.DBU
        top = ly.create_cell(self.d["name"])
        cv = geom.Canvas(ly, top)
        bottom_unit = devices.pcell(ly, self.device, w=self.bw, l=self.bl, ng="1")
        top_unit = devices.pcell(ly, self.device, w=self.tw, l=self.tl, ng="1")

        self.bottom.draw(cv, top, bottom_unit)
        for t in self.tops:
            t.draw(cv, top, top_unit)
        self._channel(cv)

        well = "band" if self.isolated else "cover"
        outer = rings.guard_ring(cv, self.x1, self.y1, self.x2, self.y2, supply=self.supply,
                                 kind=self.tie_kind, well=well)
        X1, Y1, X2, Y2 = outer
        e = rings.NW_ENC
        if self.isolated:
            cv.box("NWell", X1 - e, Y1 - e, X2 + e, self.bw + e)
            for t in self.tops:
                x1, y1, x2, y2 = t.extent()
                cv.box("NWell", x1 - e, y1 - e, x2 + e, y2 + e)
        m = e if self.isolated else 0.4
        cv.box("ThickGateOx", X1 - m, Y1 - m, X2 + m, Y2 + m)
        self._trunks(cv, Y2)
        self.outer = tuple(pdk.snap(v) for v in outer)
        return ly, top

    def _channel(self, cv):
        h = STUB_W / 2
        vias = []
        for x, net, hw, ys in self.pins:
            yt = self.track_y[net]
            if ys < yt:
                cv.box("Metal1", x - hw, ys, x + hw, yt + h)
            else:
                cv.box("Metal1", x - hw, yt - h, x + hw, ys)
            # two stubs of a net joined by a bar share one via (V1.b)
            if all(abs(x - v) >= pdk.RULES["V1.a"] + pdk.RULES["V1.b"] or yt != w for v, w in vias):
                cv.via("Metal1", x, yt)
                vias.append((x, yt))
        for s in self.segments:
            yt = self.track_y[s.net]
            cv.box("Metal2", s.x1 - VIA_END, yt - h, s.x2 + VIA_END, yt + h)
        for net, x1, x2 in self.bars:
            yt = self.track_y[net]
            cv.box("Metal1", x1, yt - h, x2, yt + h)

    def _trunks(self, cv, Y2):
        h = STUB_W / 2
        for net, x in self.exits.items():
            yt = self.track_y[net]
            cv.via("Metal2", x, yt)
            cv.box("Metal3", x - h, yt - h, x + h, Y2)
            cv.label("Metal3", net, x, Y2 - 0.25, pin_box=(x - h, Y2 - 0.5, x + h, Y2))

    # -- views ---------------------------------------------------------------------
    def netlist(self, ports=None):
        """SPICE subcircuit written from the description (never from the layout)."""
        ports = ports or self.ports
        model = devices.model(self.device)
        lines = [f".subckt {self.d['name']} " + " ".join(ports)]
        for u in self.units:
            w, l = (self.bw, self.bl) if u["row"] == "bottom" else (self.tw, self.tl)
            lines.append(f"X{u['name']} {u['d']} {u['g']} {u['s']} {u['b']} {model} "
                         f"w={w:g}u l={l:g}u ng=1 m=1")
        lines.append(f".ends {self.d['name']}")
        return "\n".join(lines) + "\n"

    def intent(self):
        groups = {}
        for u in self.units:
            if u["role"] != "dummy":
                g = groups.setdefault(u["role"], {"net": u["d"], "units": 0})
                g["units"] += 1
        return {
            "cell": self.d["name"],
            "grid": pdk.GRID,
            "kind": self.kind,
            "device": self.device,
            "pattern": "".join(self.pattern),
            "groups": groups,
            "nets": [self.net_in, self.net_out, self.supply, self.mid_in, self.mid_out],
            "rings": [{"supply": self.supply, "kind": self.tie_kind, "outer": list(self.outer)}],
        }


def build(desc, gds, spice=None, intent=None, ports=None):
    return geom.write_views(Mirror(desc), desc["name"], "loris.mirrors", gds, spice, intent, ports)
