"""The reference loop's op-amp: a pmos pair on a pmos tail over an nmos mirror load, in two blocks of rows."""

from fractions import Fraction

import klayout.db as db

from . import devices, geom, pdk, rings
from . import rows as block_rows
from .diffpair import MAX_W, DiffPair, check_pattern, count, read_pattern
from .mirrors import STUB_W

PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"
NETS = ("inp", "inn", "out", "bias", "tail", "mirror", "vdd", "vss")
BLOCK_SPACE = 3.0     # between the blocks' outermost shapes, NWell and trunks included
CHANNEL_RISE = 1.2    # trunk top to the first track above the blocks
CHANNEL_PITCH = 1.0
LABEL_DROP = 0.25


def check_tail(tokens, tail_units, bias_units):
    """Refuse a tail row whose tail (T) or bias (B) units are miscounted or off its centre."""
    text = "".join(tokens)
    centre = Fraction(len(tokens) - 1, 2)
    for token, wanted in (("T", tail_units), ("B", bias_units)):
        slots = [k for k, other in enumerate(tokens) if other == token]
        if len(slots) != wanted:
            raise ValueError(f"tail pattern {text} has {len(slots)} {token} units, not {wanted}")
        if Fraction(sum(slots), wanted) != centre:
            raise ValueError(f"tail pattern {text} cannot be centred: its {token} units are off "
                             f"the row's centre")
    unknown = sorted(set(tokens) - {"T", "B"})
    if unknown:
        raise ValueError(f"tail pattern {text} holds unknown tokens {unknown}")


def check_width(w, what):
    if w > MAX_W + 1e-9:
        raise ValueError(f"{what} W = {w:g} um is wider than a finger may be ({MAX_W:g} um)")
    return w


class Opamp:
    def __init__(self, description):
        self.description = description
        pdk.check_kit(description.get("kit", pdk.KIT))
        self.name = description["name"]
        nets = description["nets"]
        missing = [key for key in NETS if key not in nets]
        if missing:
            raise ValueError(f"op-amp nets lack {', '.join(missing)}")
        self.nets = {key: nets[key] for key in NETS}
        if len(set(self.nets.values())) != len(NETS):
            raise ValueError(f"op-amp nets {list(self.nets.values())} are not distinct")

        # input pair, drawn by loris.diffpair
        pair = description["pair"]
        self.pair = DiffPair({
            "name": self.name + "_pair", "kit": pdk.KIT, "device": PMOS,
            "w": pair["w"], "l": pair["l"], "fingers": pair["fingers"], "pattern": pair["pattern"],
            "dummies": pair.get("dummies", 1), "dummy_rows": pair.get("dummy_rows", 1),
            "nets": {"drain_a": self.nets["mirror"], "drain_b": self.nets["out"],
                     "gate_a": self.nets["inp"], "gate_b": self.nets["inn"],
                     "source": self.nets["tail"], "supply": self.nets["vdd"]}})

        # tail and bias
        tail = description["tail"]
        self.tail_w, self.tail_l = devices.check_size(PMOS, tail["w"], tail["l"])
        check_width(self.tail_w, "tail")
        self.tail_units = count(tail["units"], "tail units", 1)
        self.bias_units = count(tail["bias_units"], "bias units", 1)
        self.tail_pattern = [token for token in tail["pattern"] if not token.isspace()]
        check_tail(self.tail_pattern, self.tail_units, self.bias_units)
        self.tail_dummies = count(tail.get("dummies", 1), "tail dummies", 0)

        # mirror load
        load = description["load"]
        self.load_w, self.load_l = devices.check_size(NMOS, load["w"], load["l"])
        check_width(self.load_w, "load")
        self.load_units = count(load["units"], "load units", 1)
        self.load_pattern = read_pattern(load["pattern"])
        check_pattern(self.load_pattern, self.load_units)
        self.load_dummies = count(load.get("dummies", 1), "load dummies", 0)
        self.load_dummy_rows = count(load.get("dummy_rows", 1), "load dummy rows", 0)

        self._circuit()
        # the blocks are drawn without labels, so they take no ports; draw() labels the nets
        self.pmos = block_rows.Block(self.name + "_pmos", PMOS, self.pmos_rows, self.nets["vdd"], [])
        self.nmos = block_rows.Block(self.name + "_nmos", NMOS, self.nmos_rows, self.nets["vss"], [])

    def _circuit(self):
        """Both blocks' rows with every unit and its nets; the netlist and the layout follow them."""
        nets = self.nets
        vdd, vss = nets["vdd"], nets["vss"]
        self.pmos_rows = self.pair.rows("P")

        made = {}

        def name(kind):
            k = made.get(kind, 0)
            made[kind] = k + 1
            return f"{kind}_{k}"

        def unit(kind, drain, gate, source, w, l):
            return {"name": name(kind), "d": drain, "g": gate, "s": source, "w": w, "l": l}

        def dummies(kind, supply, count, w, l):
            return [block_rows.dummy(name(kind), supply, w, l) for _ in range(count)]

        # tail row below the pair
        tw, tl = self.tail_w, self.tail_l
        row = dummies("TDUMMY", vdd, self.tail_dummies, tw, tl)
        for token in self.tail_pattern:
            if token == "T":
                row.append(unit("MT", nets["tail"], nets["bias"], vdd, tw, tl))
            else:
                row.append(unit("MB", nets["bias"], nets["bias"], vdd, tw, tl))
        row += dummies("TDUMMY", vdd, self.tail_dummies, tw, tl)
        self.pmos_rows.append({"units": row, "w": tw, "l": tl, "band": "tail"})

        # load rows: A is the diode on the mirror net, B drives the output
        lw, ll = self.load_w, self.load_l
        columns = len(self.load_pattern[0]) + 2 * self.load_dummies
        rows = [dummies("LDUMMY", vss, columns, lw, ll) for _ in range(self.load_dummy_rows)]
        for tokens in self.load_pattern:
            row = dummies("LDUMMY", vss, self.load_dummies, lw, ll)
            for token in tokens:
                drain = nets["mirror"] if token == "A" else nets["out"]
                row.append(unit("ML" + token, drain, nets["mirror"], vss, lw, ll))
            rows.append(row + dummies("LDUMMY", vss, self.load_dummies, lw, ll))
        rows += [dummies("LDUMMY", vss, columns, lw, ll) for _ in range(self.load_dummy_rows)]
        self.nmos_rows = [{"units": row, "w": lw, "l": ll, "band": "load"} for row in rows]

    def ports(self):
        nets = self.nets
        return [nets["inp"], nets["inn"], nets["out"], nets["bias"], nets["vdd"], nets["vss"]]

    def units(self):
        """(unit, model, bulk) of every unit, active units before dummies in each block."""
        listed = []
        for rows, device, bulk in ((self.pmos_rows, PMOS, self.nets["vdd"]),
                                   (self.nmos_rows, NMOS, self.nets["vss"])):
            made = [unit for spec in rows for unit in spec["units"]]
            ordered = ([unit for unit in made if not unit.get("dummy")]
                       + [unit for unit in made if unit.get("dummy")])
            listed += [(unit, devices.model(device), bulk) for unit in ordered]
        return listed

    def netlist(self, ports=None):
        """SPICE subcircuit written from the description, never from the layout."""
        ports = block_rows.check_ports(ports, self.ports())
        lines = [f".subckt {self.name} " + " ".join(ports)]
        for unit, model, bulk in self.units():
            lines.append(f"X{unit['name']} {unit['d']} {unit['g']} {unit['s']} {bulk} {model} "
                         f"w={unit['w']:g}u l={unit['l']:g}u ng=1 m=1")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    @staticmethod
    def _extent(block):
        """Left and right edges of a drawn block, its NWell included."""
        return block.edges(rings.NW_ENC if block.device == PMOS else 0.0)

    def draw(self, layout=None):
        layout = layout or db.Layout()
        layout.dbu = pdk.DBU
        top = layout.create_cell(self.name)
        canvas = geom.Canvas(layout, top)

        # the two blocks side by side, ring tops level
        _, pmos_cell = self.pmos.draw(layout, labels=False)
        _, nmos_cell = self.nmos.draw(layout, labels=False)
        _, pmos_right = self._extent(self.pmos)
        nmos_left, _ = self._extent(self.nmos)
        shift = pdk.snap(pmos_right + BLOCK_SPACE - nmos_left)
        top.insert(db.CellInstArray(pmos_cell.cell_index(), db.Trans(0, 0)))
        top.insert(db.CellInstArray(nmos_cell.cell_index(), db.Trans(geom.dbu(shift), 0)))
        trunks = {}
        for block, dx in ((self.pmos, 0.0), (self.nmos, shift)):
            for net, x in block.trunk_x.items():
                trunks.setdefault(net, []).append(pdk.snap(x + dx))
        y_top = pdk.snap(max(self.pmos.outer[3], self.nmos.outer[3]) + block_rows.PIN_RISE)

        # one oxide over both blocks and the gap between them
        X1, Y1, _, Y2 = self.pmos.outer
        _, y1, X2, y2 = self.nmos.outer
        margin = 0.4
        canvas.box("ThickGateOx", X1 - margin, min(Y1, y1) - margin, X2 + shift + margin,
                   max(Y2, y2) + margin)

        # nets in both blocks: trunks up to a Metal2 track of their own
        half = STUB_W / 2
        joined = [net for net in trunks if len(trunks[net]) > 1]
        label_at = {}
        for k, net in enumerate(joined):
            y_track = pdk.snap(y_top + CHANNEL_RISE + k * CHANNEL_PITCH)
            xs = sorted(trunks[net])
            for x in xs:
                canvas.box("Metal3", x - half, y_top - half, x + half, y_track + half)
                canvas.via("Metal2", x, y_track)
            canvas.box("Metal2", xs[0] - half, y_track - half, xs[-1] + half, y_track + half)
            label_at[net] = (xs[0], y_track)
        for net, xs in trunks.items():
            label_at.setdefault(net, (xs[0], y_top - LABEL_DROP))

        # one label a net in this cell, pins on the ports; the supplies are labelled on
        # their rings, not on the trunks that tied rows also get
        ports = self.ports()
        for net, (x, y) in label_at.items():
            if net in (self.nets["vdd"], self.nets["vss"]):
                continue
            pin = (x - half, y - half, x + half, y + half) if net in ports else None
            canvas.label("Metal3", net, x, y, pin_box=pin)
        for block, dx in ((self.pmos, 0.0), (self.nmos, shift)):
            X1, _, X2, Y2 = block.outer
            x = pdk.snap((X1 + X2) / 2 + dx)
            y = pdk.snap(Y2 - rings.TIE_W / 2)
            canvas.label("Metal1", block.supply, x, y,
                         pin_box=(x - 0.5, Y2 - rings.TIE_W, x + 0.5, Y2))
        self.shift = shift
        return layout, top

    def intent(self):
        """What the op-amp was drawn from; loris.checks reads unit arrays, not this cell."""
        nets = self.nets
        return {"cell": self.name, "blocks": [self.pmos.name, self.nmos.name],
                "pair": {nets["mirror"]: nets["inp"], nets["out"]: nets["inn"]},
                "tail": nets["tail"], "ports": self.ports()}


def build(description, gds, spice=None, intent=None, ports=None):
    return geom.write_views(Opamp(description), description["name"], "loris.opamp", gds, spice,
                            intent, ports)
