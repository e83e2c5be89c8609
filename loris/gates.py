"""Static CMOS gates of sg13_hv_nmos and sg13_hv_pmos, drawn in rows with shared rails."""

from . import devices, geom, pdk, rings

# each network as its diffusion columns and gate columns in turn, left to right: "S" is the
# network's rail, "Y" the output, lower case an inner node, upper case an input
KINDS = {
    "inv": {"inputs": "A", "n": ("S", "A", "Y"), "p": ("S", "A", "Y")},
    "nand2": {"inputs": "AB", "n": ("Y", "A", "x1", "B", "S"), "p": ("S", "A", "Y", "B", "S")},
    "nand3": {"inputs": "ABC", "n": ("Y", "A", "x1", "B", "x2", "C", "S"),
              "p": ("S", "A", "Y", "B", "S", "C", "Y")},
    "nor2": {"inputs": "AB", "n": ("S", "A", "Y", "B", "S"), "p": ("Y", "A", "x1", "B", "S")},
    "nor3": {"inputs": "ABC", "n": ("S", "A", "Y", "B", "S", "C", "Y"),
             "p": ("Y", "A", "x1", "B", "x2", "C", "S")},
}
# a rail pin: one column whose stub joins the row's supply rail to the channel
TIE = "tie"

COLUMN = 1.1          # diffusion column pitch, and the pitch of every pin stub
CONTACT = pdk.RULES["Cnt.a"]
CONTACT_PITCH = pdk.snap(pdk.RULES["Cnt.a"] + pdk.RULES["Cnt.b"])
ACTIV_END = pdk.snap(CONTACT / 2 + pdk.RULES["Cnt.c"])   # column centre to the Activ end
ENDCAP = pdk.RULES["Gat.c"]
STRIP_W = 0.20        # Metal1 over a diffusion column
PAD = 0.30            # Metal1 over a gate contact; GatPoly at least this wide under it
RAIL_W = 0.80         # Metal1 supply rail
TIE_SPACE = 0.60      # rail's tie Activ to the nearest transistor Activ: PSD_GATE and pSD.d
PSD_GATE = 0.40       # pSD past the p Activ across the gates (pSD.i1, inside ThickGateOx)
# the gap between the n and p Activ, measured up from the n Activ: output jog, gate contacts,
# output via, then the p Activ
JOG = (0.30, 0.50)
GATE_Y = 0.95
OUT_Y = 1.50
GAP = 1.80
WELL_Y = 0.90         # NWell edge in the gap: NW.d1 from the n Activ, NW.c1 under the p Activ
SEGMENT_SPACE = 4     # columns between two wells of different supplies (NW.b1 and NW.c1 twice)


def check_kind(kind):
    if kind not in KINDS and kind != TIE:
        raise ValueError(f"unknown gate {kind!r}: loris draws {', '.join(sorted(KINDS))} and {TIE}")
    return kind


def transistors(gate, supply, ground="VSS"):
    """The gate's devices as dicts (name, d, g, s, b, model, w, l): one per gate column of
    each network, drain on its left diffusion and source on its right."""
    if check_kind(gate["kind"]) == TIE:
        raise ValueError(f"gate {gate['name']}: a tie has no devices")
    kind = KINDS[gate["kind"]]
    inputs = dict(zip(kind["inputs"], gate["in"]))
    if len(gate["in"]) != len(kind["inputs"]):
        raise ValueError(f"gate {gate['name']}: {gate['kind']} takes {len(kind['inputs'])} "
                         f"inputs, not {len(gate['in'])}")
    made = []
    for side, rail, bulk, model, w in (("n", ground, ground, "sg13_hv_nmos", gate["wn"]),
                                       ("p", supply, supply, "sg13_hv_pmos", gate["wp"])):
        columns = kind[side]

        def net(token):
            if token == "S":
                return rail
            if token == "Y":
                return gate["out"]
            return f"{gate['name']}_{token}"

        for i in range(1, len(columns), 2):
            made.append({"name": f"{gate['name']}_{side}{i // 2}", "d": net(columns[i - 1]),
                         "g": inputs[columns[i]], "s": net(columns[i + 1]), "b": bulk,
                         "model": model, "w": w, "l": gate["l"]})
    return made


def gate_span(gate):
    """Columns from the gate's first diffusion column to its last, and each gate column's
    offset from the first, in column pitches; a long channel spreads its diffusions apart."""
    if gate["kind"] == TIE:
        return 0, []
    inputs = len(KINDS[gate["kind"]]["inputs"])
    # diffusion column to gate edge: half a contact and Cnt.f, plus margin
    steps = max(1, -int(-(CONTACT + 2 * pdk.RULES["Cnt.f"] + 0.2 + gate["l"]) // COLUMN))
    return inputs * steps, [steps * i + steps / 2 for i in range(inputs)]


class GateRow:
    """Gates side by side between a p-side rail (a supply per segment, each segment in its
    own NWell) and the n-side VSS rail. The row is drawn facing up (the channel above the
    p rail); facing "down" mirrors it. Every input and output leaves on a Metal2 stub at a
    diffusion column, towards the channel, or away from it for the gates listed as `out`."""

    def __init__(self, segments, facing="up", ground="VSS", outward=()):
        if facing not in ("up", "down"):
            raise ValueError(f"facing {facing!r} is neither up nor down")
        self.segments, self.facing, self.ground = segments, facing, ground
        self.outward = set(outward)
        self.gates = [gate for segment in segments for gate in segment["gates"]]
        for gate in self.gates:
            check_kind(gate["kind"])
            if gate["kind"] != TIE:
                devices.check_size("sg13_hv_nmos", gate["wn"], gate["l"])
                devices.check_size("sg13_hv_pmos", gate["wp"], gate["l"])
        self.wn = max([gate["wn"] for gate in self.gates if gate["kind"] != TIE] or [0])
        self.wp = max([gate["wp"] for gate in self.gates if gate["kind"] != TIE] or [0])
        self._place()

    def _place(self):
        """Column of every gate's first diffusion, segment by segment."""
        column, self.first, self.segment_columns = 0, {}, []
        for s, segment in enumerate(self.segments):
            if s:
                column += SEGMENT_SPACE
            start = column
            for gate in segment["gates"]:
                self.first[gate["name"]] = column
                span, _ = gate_span(gate)
                column += span + 1
            self.segment_columns.append((start, column - 1))
        self.columns = column - 1

    # heights, facing up, from the n-side rail's outer edge
    def heights(self):
        n_bottom = pdk.snap(RAIL_W / 2 + rings.TIE_W / 2 + TIE_SPACE)
        y_gap = pdk.snap(n_bottom + self.wn)
        p_top = pdk.snap(y_gap + GAP + self.wp)
        p_rail = pdk.snap(p_top + TIE_SPACE + rings.TIE_W / 2 - RAIL_W / 2)
        return {"n_rail": (0.0, RAIL_W), "gap": y_gap, "p_top": p_top,
                "p_rail": (p_rail, pdk.snap(p_rail + RAIL_W))}

    def height(self):
        return self.heights()["p_rail"][1]

    def pins(self):
        """(x, net, towards) of every stub in the row's own frame, x from the first column;
        towards is "channel" or "out"."""
        found = []
        for gate in self.gates:
            x0 = self.first[gate["name"]] * COLUMN
            if gate["kind"] == TIE:
                found.append((x0, gate["net"], "channel"))
                continue
            for column, net in self._stubs(gate).items():
                towards = "out" if net == gate["out"] and gate["name"] in self.outward else "channel"
                found.append((pdk.snap(x0 + column * COLUMN), net, towards))
        return found

    def _stubs(self, gate):
        """Diffusion column (in pitches from the gate's first) of each pin's stub: the output
        on a p-side output column, each input on the nearest column that is not the output's."""
        kind = KINDS[gate["kind"]]
        span, offsets = gate_span(gate)
        steps = span // len(kind["inputs"])
        p_columns = kind["p"][0::2]
        y_column = max(i for i, token in enumerate(p_columns) if token == "Y") * steps
        stubs = {y_column: gate["out"]}
        for offset, net in zip(offsets, gate["in"]):
            left, right = int(offset - steps / 2), int(offset + steps / 2)
            column = left if left not in stubs and left < y_column else right
            if column in stubs:
                column = left
            if column in stubs:
                raise ValueError(f"gate {gate['name']}: no free column for input {net}")
            stubs[column] = net
        return {column: stubs[column] for column in sorted(stubs)}

    def draw(self, canvas, x0, y0):
        """The row with its first column at x0 and its lower edge at y0. Returns the stubs'
        (x, net, towards) and the rails' boxes by net."""
        h = self.heights()
        top = self.height()
        if self.facing == "up":
            def fy(y):
                return pdk.snap(y0 + y)
        else:
            def fy(y):
                return pdk.snap(y0 + top - y)

        def box(layer, x1, y1, x2, y2):
            canvas.box(layer, x1, fy(y1), x2, fy(y2))

        y_gap = h["gap"]
        p_bottom = pdk.snap(y_gap + GAP)
        rails = {}

        # n-side rail and its tie, the whole row long
        x_first, x_last = x0 - ACTIV_END, x0 + self.columns * COLUMN + ACTIV_END
        n_rail = h["n_rail"]
        box("Metal1", x_first - 0.3, n_rail[0], x_last + 0.3, n_rail[1])
        tie_y = pdk.snap(sum(n_rail) / 2)
        y1, y2 = sorted((fy(tie_y - rings.TIE_W / 2), fy(tie_y + rings.TIE_W / 2)))
        rings.tie_strip(canvas, x_first, y1, x_last, y2, "ptap")
        ry1, ry2 = sorted((fy(n_rail[0]), fy(n_rail[1])))
        rails.setdefault(self.ground, []).append((x_first - 0.3, ry1, x_last + 0.3, ry2))

        # p-side rail, tie and well for each segment
        p_rail = h["p_rail"]
        tie_y = pdk.snap(sum(p_rail) / 2)
        for segment, (c1, c2) in zip(self.segments, self.segment_columns):
            sx1, sx2 = x0 + c1 * COLUMN - ACTIV_END, x0 + c2 * COLUMN + ACTIV_END
            box("Metal1", sx1, p_rail[0], sx2, p_rail[1])
            y1, y2 = sorted((fy(tie_y - rings.TIE_W / 2), fy(tie_y + rings.TIE_W / 2)))
            rings.tie_strip(canvas, sx1, y1, sx2, y2, "ntap")
            e = rings.NW_ENC
            box("NWell", sx1 - e, y_gap + WELL_Y, sx2 + e, tie_y + rings.TIE_W / 2 + e)
            ry1, ry2 = sorted((fy(p_rail[0]), fy(p_rail[1])))
            rails.setdefault(segment["supply"], []).append((sx1, ry1, sx2, ry2))

        stubs = []
        for gate in self.gates:
            x = x0 + self.first[gate["name"]] * COLUMN
            if gate["kind"] == TIE:
                # rail pin: a via on the rail and a stub to the channel edge
                y_via = pdk.snap(sum(p_rail) / 2)
                canvas.via("Metal1", x, fy(y_via))
                box("Metal2", x - geom.VIA_PAD / 2, y_via, x + geom.VIA_PAD / 2, top)
                stubs.append((x, gate["net"], "channel"))
                continue
            stubs += self._draw_gate(canvas, box, fy, gate, x, h, p_bottom, top)
        return stubs, rails

    def _draw_gate(self, canvas, box, fy, gate, x0, h, p_bottom, top):
        kind = KINDS[gate["kind"]]
        y_gap = h["gap"]
        span, offsets = gate_span(gate)
        steps = span // len(kind["inputs"])
        l = gate["l"]
        n_bottom, p_top = pdk.snap(y_gap - gate["wn"]), pdk.snap(p_bottom + gate["wp"])
        n_rail, p_rail = h["n_rail"], h["p_rail"]
        x_end = x0 + span * COLUMN

        # Activ and implant
        box("Activ", x0 - ACTIV_END, n_bottom, x_end + ACTIV_END, y_gap)
        box("Activ", x0 - ACTIV_END, p_bottom, x_end + ACTIV_END, p_top)
        e = pdk.RULES["pSD.c"]
        box("pSD", x0 - ACTIV_END - e, p_bottom - PSD_GATE, x_end + ACTIV_END + e, p_top + PSD_GATE)

        # gates, each with its contact in the gap
        for offset in offsets:
            x = pdk.snap(x0 + offset * COLUMN)
            box("GatPoly", x - l / 2, n_bottom - ENDCAP, x + l / 2, p_top + ENDCAP)
            if l < PAD:
                box("GatPoly", x - PAD / 2, GATE_Y + y_gap - PAD / 2, x + PAD / 2, GATE_Y + y_gap + PAD / 2)
            canvas.contact(x, fy(y_gap + GATE_Y))
            box("Metal1", x - PAD / 2, y_gap + GATE_Y - PAD / 2, x + PAD / 2, y_gap + GATE_Y + PAD / 2)

        # diffusion columns: contacts, rail straps and the output's verticals
        y_columns = []
        for side, (a1, a2) in (("n", (n_bottom, y_gap)), ("p", (p_bottom, p_top))):
            for i, token in enumerate(kind[side][0::2]):
                if token not in ("S", "Y"):
                    continue
                x = pdk.snap(x0 + i * steps * COLUMN)
                self._contacts(canvas, fy, x, a1, a2)
                if token == "S":
                    y1, y2 = (n_rail[1] - 0.1, a2) if side == "n" else (a1, p_rail[0] + 0.1)
                elif side == "n":
                    y1, y2 = a1, y_gap + JOG[1]
                    y_columns.append(x)
                else:
                    y1, y2 = y_gap + JOG[0], a2
                    y_columns.append(x)
                box("Metal1", x - STRIP_W / 2, y1, x + STRIP_W / 2, y2)
        box("Metal1", min(y_columns) - STRIP_W / 2, y_gap + JOG[0], max(y_columns) + STRIP_W / 2,
            y_gap + JOG[1])

        # stubs: inputs from their gate contacts, the output from its via above them
        stubs = []
        half = geom.VIA_PAD / 2
        for column, net in self._stubs(gate).items():
            x = pdk.snap(x0 + column * COLUMN)
            if net == gate["out"]:
                y_via = y_gap + OUT_Y
                canvas.via("Metal1", x, fy(y_via))
                outward = gate["name"] in self.outward
                end = 0.0 if outward else top
                box("Metal2", x - half, y_via, x + half, end)
                stubs.append((x, net, "out" if outward else "channel"))
                continue
            offset = offsets[list(gate["in"]).index(net)]
            x_gate = pdk.snap(x0 + offset * COLUMN)
            y_via = y_gap + GATE_Y
            canvas.via("Metal1", x_gate, fy(y_via))
            box("Metal2", min(x, x_gate) - half, y_via - half, max(x, x_gate) + half, y_via + half)
            box("Metal2", x - half, y_via - half, x + half, top)
            stubs.append((x, net, "channel"))
        return stubs

    def _contacts(self, canvas, fy, x, y1, y2):
        margin = pdk.RULES["Cnt.c"] + CONTACT / 2
        length = y2 - y1 - 2 * margin
        count = max(1, int(length // CONTACT_PITCH) + 1)
        step = length / (count - 1) if count > 1 else 0.0
        for i in range(count):
            y = y1 + margin + i * step if count > 1 else (y1 + y2) / 2
            canvas.contact(x, fy(pdk.snap(y)))
