"""Unit arrays of one-finger sg13_hv_nmos units on a centred slot pattern."""

import klayout.db as db

from . import devices, geom, pdk, rings, router
from . import intent as intent_file
from .patterns import centred_groups, check_centred

STUB_W = TRACK_W = geom.VIA_PAD
TRACK_PITCH = 0.60  # Mn.b 0.21 between tracks, V1.b between vias
TRUNK_PITCH = 0.80
VIA_END = TRACK_W / 2 + 0.05  # half a via pad plus an end cap


def check_centrable(description, px, py):
    """Refuse a description whose pattern cannot be centred at pitches px, py in um."""
    offsets = centred_groups(description["pattern"], description["groups"], description["dummy"])
    check_centred(offsets, px, py)


class UnitArray:
    def __init__(self, description):
        self.description = description
        pdk.check_kit(description.get("kit", pdk.KIT))
        if description["device"] != "sg13_hv_nmos":
            raise ValueError(f"unit arrays of {description['device']!r} are not drawn yet")
        if description.get("fingers", 1) != 1:
            raise ValueError("only one-finger units are drawn so far")
        self.w, self.l = pdk.snap(description["w"]), pdk.snap(description["l"])
        if self.l < pdk.RULES["Gat.a3"]:
            raise ValueError(f"L = {self.l} um is below Gat.a3 ({pdk.RULES['Gat.a3']} um)")

        # pattern inside its rings of dummies
        dummy, ring = description["dummy"], description.get("dummy_rows", 1)
        self.dummy, self.dummy_rows = dummy, ring
        pattern = description["pattern"]
        columns = len(pattern[0]) + 2 * ring
        self.slots = [[dummy] * columns for _ in range(ring)]
        self.slots += [[dummy] * ring + list(row) + [dummy] * ring for row in pattern]
        self.slots += [[dummy] * columns for _ in range(ring)]
        self.rows, self.cols = len(self.slots), columns

        # unit geometry in the PCell's frame, Activ from (0, 0)
        unit = devices.outline(description["device"], self.w, self.l)
        self.source_x = pdk.snap(unit.source.center().x)
        self.drain_x = pdk.snap(unit.drain.center().x)
        self.gate_x = pdk.snap(unit.gate.center().x)
        self.activ_width = pdk.snap(unit.activ.width())
        self.poly_bottom, self.poly_top = pdk.snap(unit.gate.bottom), pdk.snap(unit.gate.top)
        self.gap = description.get("gap", 1.0)
        self.px = pdk.snap(self.activ_width + self.gap)
        self.strip_left = -self.gap / 2 - 0.2  # also the ring's inner edge

        self.net_of = {key: group["net"] for key, group in description["groups"].items()}
        self.gate = description["gate"]
        self.vss = description["source"]
        self._plan_channels()

    def _pins(self, r):
        pins = []
        for c, token in enumerate(self.slots[r]):
            if token == self.dummy:
                continue
            x0 = c * self.px
            pins.append((x0 + self.gate_x, self.gate))
            pins.append((x0 + self.drain_x, self.net_of[token]))
        return pins

    def _plan_channels(self):
        self.channels = []
        tracks = 0
        for r in range(self.rows):
            segments, count = router.left_edge(self._pins(r), exit_x=-2.0)
            self.channels.append(segments)
            tracks = max(tracks, count)
        self.tracks = tracks

        # vertical plan of a slot, y = 0 at the unit's Activ bottom
        self.y_track0 = -1.0
        y_last = self.y_track0 - (tracks - 1) * TRACK_PITCH if tracks else -0.6
        self.y_tie_top = pdk.snap(y_last - VIA_END - 0.30)
        self.y_tie_bottom = pdk.snap(self.y_tie_top - rings.TIE_W)
        # next row's Activ top: pSD edge plus pSD.j1 and margin
        next_top = self.y_tie_bottom - rings.PSD_ENC - pdk.RULES["pSD.j1"] - 0.10
        self.py = pdk.snap(self.w - next_top)
        check_centrable(self.description, self.px, self.py)

    def track_y(self, r, track):
        return pdk.snap(-r * self.py + self.y_track0 - track * TRACK_PITCH)

    def draw(self, layout=None):
        layout = layout or db.Layout()
        layout.dbu = pdk.DBU
        top = layout.create_cell(self.description["name"])
        canvas = geom.Canvas(layout, top)
        unit = devices.pcell(layout, self.description["device"], w=self.w, l=self.l, ng="1")
        self._trunk_bottom = {}
        for r, row in enumerate(self.slots):
            for c, token in enumerate(row):
                x0, y0 = c * self.px, -r * self.py
                top.insert(db.CellInstArray(unit.cell_index(), db.Trans(geom.dbu(x0), geom.dbu(y0))))
                self._unit_wiring(canvas, r, token, x0, y0)
            self._channel(canvas, r)

        # tie strips below every row, their ends on the ring
        left = self.strip_left
        right = (self.cols - 1) * self.px + self.activ_width + self.gap / 2 + 0.2
        for r in range(self.rows):
            y0 = -r * self.py
            rings.tie_strip(canvas, left, y0 + self.y_tie_bottom, right, y0 + self.y_tie_top)
        # above the top row: gate end cap, pSD.j1 and margin, the ring's pSD
        top_y = self.poly_top + pdk.RULES["pSD.j1"] + 0.05 + rings.PSD_ENC
        bottom_y = -(self.rows - 1) * self.py + self.y_tie_bottom
        outer = rings.guard_ring(canvas, left, bottom_y, right, top_y, supply=self.vss)
        X1, Y1, X2, Y2 = outer
        canvas.box("ThickGateOx", X1 - 0.4, Y1 - 0.4, X2 + 0.4, Y2 + 0.4)
        self._trunks(canvas, Y2)
        self.outer = outer
        return layout, top

    def _unit_wiring(self, canvas, r, token, x0, y0):
        """Gate contact and the three Metal1 stubs of one unit."""
        gate_x = x0 + self.gate_x
        canvas.box("GatPoly", gate_x - 0.2, y0 - 0.6, gate_x + 0.2, y0 + self.poly_bottom)
        canvas.contact(gate_x, y0 - 0.41)
        tie = y0 + self.y_tie_top - 0.1  # into the strip's Metal1
        half = STUB_W / 2
        if token == self.dummy:
            for x in (x0 + self.source_x, gate_x, x0 + self.drain_x):
                canvas.box("Metal1", x - half, y0 + (0.3 if x != gate_x else -0.26), x + half, tie)
            return

        source_x = x0 + self.source_x
        canvas.box("Metal1", source_x - half, y0 + 0.3, source_x + half, tie)
        for x, net in ((gate_x, self.gate), (x0 + self.drain_x, self.net_of[token])):
            segment = next(s for s in self.channels[r] if s.net == net)
            y_track = self.track_y(r, segment.track)
            y_start = y0 - 0.26 if x == gate_x else y0 + 0.3
            canvas.box("Metal1", x - half, y_start, x + half, y_track - half)
            canvas.via("Metal1", x, y_track)

    def _channel(self, canvas, r):
        for segment in self.channels[r]:
            y_track = self.track_y(r, segment.track)
            x_trunk = self._trunk_x(segment.net)
            x1 = min(x_trunk, min(segment.pins)) - VIA_END
            x2 = max(segment.pins) + VIA_END
            canvas.box("Metal2", x1, y_track - TRACK_W / 2, x2, y_track + TRACK_W / 2)
            canvas.via("Metal2", x_trunk, y_track)
            bottom = self._trunk_bottom.get(segment.net, y_track)
            self._trunk_bottom[segment.net] = min(bottom, y_track)

    @property
    def trunk_nets(self):
        return [self.gate] + [group["net"] for group in self.description["groups"].values()]

    def _trunk_x(self, net):
        k = self.trunk_nets.index(net)
        ring_left = self.strip_left - 2 * rings.TIE_W - rings.PSD_ENC
        return pdk.snap(ring_left - 1.2 - k * TRUNK_PITCH)

    def _trunks(self, canvas, Y2):
        half = TRACK_W / 2
        y_top = pdk.snap(Y2 + 1.0)
        for net in self.trunk_nets:
            if net not in self._trunk_bottom:
                continue
            x = self._trunk_x(net)
            canvas.box("Metal3", x - half, self._trunk_bottom[net] - half, x + half, y_top)
            pin = (x - half, y_top - 0.5, x + half, y_top)
            canvas.label("Metal3", net, x, y_top - 0.25, pin_box=pin)

    def intent(self):
        """What was asked for, and the ring's outer box as drawn; the checks read the rest
        from the GDS."""
        groups = self.description["groups"].values()
        ring = intent_file.ring(self.vss, "ptap", [pdk.snap(v) for v in self.outer])
        return intent_file.unit_array(self.description["name"], pdk.GRID,
                                      {group["net"]: group["units"] for group in groups},
                                      self.gate, self.vss, self.trunk_nets + [self.vss], [ring])

    def netlist(self, ports):
        """SPICE subcircuit written from the description, never from the layout."""
        name = self.description["name"]
        model = devices.model(self.description["device"])
        lines = [f".subckt {name} " + " ".join(ports)]
        for r, row in enumerate(self.slots):
            for c, token in enumerate(row):
                if token == self.dummy:
                    drain, gate = self.vss, self.vss
                else:
                    drain, gate = self.net_of[token], self.gate
                lines.append(f"XU{c}_{r} {drain} {gate} {self.vss} {self.vss} {model} "
                             f"w={self.w:g}u l={self.l:g}u ng=1 m=1")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


def build(description, gds, spice=None, intent=None, ports=None):
    unit_array = UnitArray(description)
    return geom.write_views(unit_array, description["name"], "loris.array", gds, spice, intent,
                            ports or (unit_array.trunk_nets + [unit_array.vss]))
