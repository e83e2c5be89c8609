"""Unit arrays: groups of identical unit transistors on a grid of slots, with a
centroid pattern, dummy rows, substrate-tie strips, a guard ring and channel routing.

Description (a dict):
    name      cell name
    kit       "ihp-sg13g2"
    device    "sg13_hv_nmos"
    w, l      unit width and length in um; fingers: 1 (the only count drawn so far)
    groups    {key: {"net": drain net, "units": count}}; the key is the pattern token
    dummy     pattern token of a dummy unit (gate, drain and source on `source`)
    source    source net and substrate (VSS); gate: the active units' gate net (VGM)
    pattern   rows of tokens, top row first (a list of lists of keys)
    dummy_rows  rings of dummy units drawn around the pattern
    gap       Activ-to-Activ space between units in a row, um

A pattern whose groups cannot be centred within one grid step is refused.
Layout: every unit is the kit's nmosHV PCell. Below every row runs a channel of
Metal2 tracks (router.left_edge) and then a p+ tie strip (latch-up rule LU.b); each
unit sends Metal1 stubs down: its gate to the gate track, its drain to its group's
track, its source to the tie strip. Tracks leave the array on the left through the
guard ring to vertical Metal3 trunks, one per net, labelled with the net's name.
"""

import klayout.db as db

from . import devices, geom, pdk, rings, router
from .patterns import centred_groups, check_centred
from .patterns import centrosymmetric_pattern  # noqa: F401  (cells import it from here)

STUB_W = TRACK_W = geom.VIA_PAD
TRACK_PITCH = 0.60  # Mn.b 0.21 between tracks, V1.b between vias
TRUNK_PITCH = 0.80
VIA_END = TRACK_W / 2 + 0.05  # half a via pad plus an end cap


def check_centrable(desc, px, py):
    """Refuse a description whose pattern cannot be centred at pitches px, py in um."""
    check_centred(centred_groups(desc["pattern"], desc["groups"], desc["dummy"]), px, py)


class UnitArray:
    def __init__(self, desc):
        self.d = desc
        pdk.check_kit(desc.get("kit", pdk.KIT))
        if desc["device"] != "sg13_hv_nmos":
            raise ValueError(f"unit arrays of {desc['device']!r} are not drawn yet")
        if desc.get("fingers", 1) != 1:
            raise ValueError("only one-finger units are drawn so far")
        self.w, self.l = pdk.snap(desc["w"]), pdk.snap(desc["l"])
        if self.l < pdk.RULES["Gat.a3"]:
            raise ValueError(f"L = {self.l} um is below Gat.a3 ({pdk.RULES['Gat.a3']} um)")
        self.nd = desc.get("dummy_rows", 1)
        pat = desc["pattern"]
        nd, dm = self.nd, desc["dummy"]
        cols = len(pat[0]) + 2 * nd
        self.slots = [[dm] * cols for _ in range(nd)]
        self.slots += [[dm] * nd + list(row) + [dm] * nd for row in pat]
        self.slots += [[dm] * cols for _ in range(nd)]
        self.rows, self.cols = len(self.slots), cols
        self.gap = desc.get("gap", 1.0)
        # unit geometry in the PCell's frame, Activ from (0, 0)
        unit = devices.outline(desc["device"], self.w, self.l)
        self.xs = pdk.snap(unit.source.center().x)
        self.xd = pdk.snap(unit.drain.center().x)
        self.xg = pdk.snap(unit.gate.center().x)
        self.act_w = pdk.snap(unit.activ.width())
        self.poly_bottom, self.poly_top = pdk.snap(unit.gate.bottom), pdk.snap(unit.gate.top)
        self.px = pdk.snap(self.act_w + self.gap)
        self.xl = -self.gap / 2 - 0.2  # left end of the tie strips, the ring's inner edge
        self.net_of = {k: g["net"] for k, g in desc["groups"].items()}
        self.gate = desc["gate"]
        self.vss = desc["source"]
        self._plan_channels()

    # -- channels ------------------------------------------------------------
    def _pins(self, r):
        pins = []
        for c, tok in enumerate(self.slots[r]):
            if tok == self.d["dummy"]:
                continue
            x0 = c * self.px
            pins.append((x0 + self.xg, self.gate))
            pins.append((x0 + self.xd, self.net_of[tok]))
        return pins

    def _plan_channels(self):
        self.channels = []
        ntr = 0
        for r in range(self.rows):
            segs, n = router.left_edge(self._pins(r), exit_x=-2.0)
            self.channels.append(segs)
            ntr = max(ntr, n)
        self.ntracks = ntr
        w = self.w
        # vertical plan of one slot, y downwards from the unit's Activ bottom (0)
        self.y_track0 = -1.0
        self.y_last = self.y_track0 - (ntr - 1) * TRACK_PITCH if ntr else -0.6
        self.y_tie_top = pdk.snap(self.y_last - VIA_END - 0.30)
        self.y_tie_bot = pdk.snap(self.y_tie_top - rings.TIE_W)
        # next row's Activ top: pSD edge plus pSD.j1 and margin
        self.py = pdk.snap(w - (self.y_tie_bot - rings.PSD_ENC - pdk.RULES["pSD.j1"] - 0.10))
        check_centrable(self.d, self.px, self.py)

    def track_y(self, r, t):
        return pdk.snap(-r * self.py + self.y_track0 - t * TRACK_PITCH)

    # -- drawing ---------------------------------------------------------------
    def draw(self, layout=None):
        d = self.d
        ly = layout or db.Layout()
        ly.dbu = pdk.DBU
        top = ly.create_cell(d["name"])
        cv = geom.Canvas(ly, top)
        unit = devices.pcell(ly, d["device"], w=self.w, l=self.l, ng="1")
        self._trunk_span = {}
        nets_seen = set()
        for r, row in enumerate(self.slots):
            for c, tok in enumerate(row):
                x0, y0 = c * self.px, -r * self.py
                top.insert(db.CellInstArray(unit.cell_index(), db.Trans(geom.dbu(x0), geom.dbu(y0))))
                self._unit_wiring(cv, r, c, tok, x0, y0)
            self._channel(cv, r, nets_seen)
        # tie strips below every row, joined to the ring
        xl = self.xl
        xr = (self.cols - 1) * self.px + self.act_w + self.gap / 2 + 0.2
        for r in range(self.rows):
            y0 = -r * self.py
            rings.tie_strip(cv, xl, y0 + self.y_tie_bot, xr, y0 + self.y_tie_top)
        # above the top row: gate end cap, pSD.j1 and margin, the ring's pSD
        top_y = self.poly_top + pdk.RULES["pSD.j1"] + 0.05 + rings.PSD_ENC
        bot_y = -(self.rows - 1) * self.py + self.y_tie_bot
        # the ring's inner edge meets the ends of the strips
        outer = rings.guard_ring(cv, xl, bot_y, xr, top_y, supply=self.vss)
        X1, Y1, X2, Y2 = outer
        cv.box("ThickGateOx", X1 - 0.4, Y1 - 0.4, X2 + 0.4, Y2 + 0.4)
        self._trunks(cv, X1, Y2, nets_seen)
        self.outer = outer
        return ly, top

    def _unit_wiring(self, cv, r, c, tok, x0, y0):
        """Gate contact and the three Metal1 stubs of one unit."""
        xg = x0 + self.xg
        cv.box("GatPoly", xg - 0.2, y0 - 0.6, xg + 0.2, y0 + self.poly_bottom)
        cv.contact(xg, y0 - 0.41)
        tie = y0 + self.y_tie_top - 0.1  # into the strip's Metal1
        h = STUB_W / 2
        if tok == self.d["dummy"]:
            for x in (x0 + self.xs, xg, x0 + self.xd):
                cv.box("Metal1", x - h, y0 + (0.3 if x != xg else -0.26), x + h, tie)
            return
        # source to the tie strip
        cv.box("Metal1", x0 + self.xs - h, y0 + 0.3, x0 + self.xs + h, tie)
        for x, net in ((xg, self.gate), (x0 + self.xd, self.net_of[tok])):
            seg = next(s for s in self.channels[r] if s.net == net)
            yt = self.track_y(r, seg.track)
            ytop = y0 - 0.26 if x == xg else y0 + 0.3
            cv.box("Metal1", x - h, ytop, x + h, yt - h)
            cv.via("Metal1", x, yt)

    def _channel(self, cv, r, nets_seen):
        trunk = self._trunk_x
        for seg in self.channels[r]:
            yt = self.track_y(r, seg.track)
            xt = trunk(seg.net)
            x1 = min(xt, min(seg.pins)) - VIA_END
            x2 = max(seg.pins) + VIA_END
            cv.box("Metal2", x1, yt - TRACK_W / 2, x2, yt + TRACK_W / 2)
            cv.via("Metal2", xt, yt)
            nets_seen.add(seg.net)
            self._trunk_span.setdefault(seg.net, [yt, yt])
            lo, hi = self._trunk_span[seg.net]
            self._trunk_span[seg.net] = [min(lo, yt), max(hi, yt)]

    @property
    def trunk_nets(self):
        return [self.gate] + [g["net"] for g in self.d["groups"].values()]

    def _trunk_x(self, net):
        k = self.trunk_nets.index(net)
        ring_left = self.xl - 2 * rings.TIE_W - rings.PSD_ENC
        return pdk.snap(ring_left - 1.2 - k * TRUNK_PITCH)

    def _trunks(self, cv, X1, Y2, nets_seen):
        h = TRACK_W / 2
        ytop = pdk.snap(Y2 + 1.0)
        for net in self.trunk_nets:
            if net not in nets_seen:
                continue
            x = self._trunk_x(net)
            lo, _ = self._trunk_span[net]
            cv.box("Metal3", x - h, lo - h, x + h, ytop)
            cv.label("Metal3", net, x, ytop - 0.25, pin_box=(x - h, ytop - 0.5, x + h, ytop))

    # -- views -----------------------------------------------------------------
    def intent(self):
        """What was asked for (groups, nets, ring and its outer box as drawn by
        draw()); the checks read what was drawn from the GDS."""
        d = self.d
        return {
            "cell": d["name"],
            "grid": pdk.GRID,
            "groups": {g["net"]: g["units"] for g in d["groups"].values()},
            "gate_net": self.gate,
            "dummy_net": self.vss,
            "nets": self.trunk_nets + [self.vss],
            "rings": [{"supply": self.vss, "kind": "ptap",
                       "outer": [pdk.snap(v) for v in self.outer]}],
        }

    def netlist(self, ports):
        """SPICE subcircuit written from the description (never from the layout)."""
        d = self.d
        lines = [f".subckt {d['name']} " + " ".join(ports)]
        for r, row in enumerate(self.slots):
            for c, tok in enumerate(row):
                if tok == d["dummy"]:
                    dr, g = self.vss, self.vss
                else:
                    dr, g = self.net_of[tok], self.gate
                lines.append(f"XU{c}_{r} {dr} {g} {self.vss} {self.vss} {devices.model(d['device'])} "
                             f"w={self.w:g}u l={self.l:g}u ng=1 m=1")
        lines.append(f".ends {d['name']}")
        return "\n".join(lines) + "\n"


def build(desc, gds, spice=None, intent=None, ports=None):
    arr = UnitArray(desc)
    return geom.write_views(arr, desc["name"], "loris.array", gds, spice, intent,
                            ports or (arr.trunk_nets + [arr.vss]))
