"""Logic cells: two rows of hv gates facing one routed channel."""

import klayout.db as db

from . import gates, geom, intent, pdk, router
from .rows import check_ports, subcircuit

TRACK_PITCH = 0.60
STRAP_W = 1.0         # Metal1 straps joining the rows' rails at the left end
STRAP_SPACE = 1.0     # first column's Activ to the VDD strap, VDD strap to the VSS strap
OUT_LENGTH = 0.50     # output pin boxes at the lower edge
TGO_MARGIN = 0.40     # ThickGateOx past the drawn devices


class Logic:
    def __init__(self, description):
        pdk.check_kit(description.get("kit", pdk.KIT))
        self.description = description
        self.name = description["name"]
        self.nets = description["nets"]
        self.ground = self.nets["vss"]
        if len(description["rows"]) != 2:
            raise ValueError("a logic cell is two rows facing one channel")
        top, bottom = description["rows"]
        if (top["facing"], bottom["facing"]) != ("down", "up"):
            raise ValueError("the upper row must face down and the lower row up")
        outputs = set(description["outputs"])
        # each row's first column, in column pitches from the cell's first
        self.offsets = [spec.get("offset", 0) for spec in description["rows"]]
        if min(self.offsets) != 0 or any(int(offset) != offset for offset in self.offsets):
            raise ValueError(f"row offsets {self.offsets} must be whole columns, one of them 0")
        self.rows = []
        for spec in description["rows"]:
            outward = [g["name"] for segment in spec["segments"] for g in segment["gates"]
                       if g.get("out") in outputs]
            self.rows.append(gates.GateRow(spec["segments"], spec["facing"], self.ground, outward))
        if [g for g in self.rows[0].gates if g.get("out") in outputs]:
            raise ValueError("outputs leave through the lower row's lower edge only")
        self.inputs = list(description["inputs"])
        self.outputs = list(description["outputs"])
        self._check_circuit()

    # circuit
    def supplies(self):
        return [self.nets[key] for key in ("vdd", "vbm", "vbl", "vss")]

    def devices(self):
        made = []
        for row in self.rows:
            for segment in row.segments:
                for gate in segment["gates"]:
                    if gate["kind"] != gates.TIE:
                        made += gates.transistors(gate, segment["supply"], self.ground)
        return made

    def ports(self):
        return self.inputs + self.outputs + [self.nets["vbm"], self.nets["vbl"], self.nets["vdd"],
                                             self.ground]

    def _check_circuit(self):
        """Every gate input is driven by one gate or is a port or a supply; every output once."""
        drivers = {}
        for row in self.rows:
            for gate in row.gates:
                if gate["kind"] == gates.TIE:
                    continue
                if gate["out"] in drivers:
                    raise ValueError(f"net {gate['out']} is driven by {drivers[gate['out']]} "
                                     f"and {gate['name']}")
                drivers[gate["out"]] = gate["name"]
        known = set(drivers) | set(self.inputs) | set(self.supplies())
        for row in self.rows:
            for gate in row.gates:
                for net in gate.get("in", []):
                    if net not in known:
                        raise ValueError(f"gate {gate['name']}: input {net} has no driver")
        missing = [net for net in self.outputs if net not in drivers]
        if missing:
            raise ValueError(f"outputs {', '.join(missing)} have no driver")

    def netlist(self, ports=None):
        ports = check_ports(ports, self.ports())
        return subcircuit(self.name, ports, self.devices())

    # layout
    def draw(self, layout=None):
        layout = layout or db.Layout()
        layout.dbu = pdk.DBU
        top_cell = layout.create_cell(self.name)
        canvas = geom.Canvas(layout, top_cell)
        upper, lower = self.rows

        # the lower row at y = 0, its channel-facing stubs are the channel's bottom pins
        x0 = 0.0
        x_upper = pdk.snap(x0 + self.offsets[0] * gates.COLUMN)
        lower_stubs, lower_rails = lower.draw(canvas, pdk.snap(x0 + self.offsets[1] * gates.COLUMN), 0.0)
        y_channel = lower.height()
        bottom = [(x, net) for x, net, towards in lower_stubs if towards == "channel"]
        # the upper row's stubs are known before it is drawn
        top = [(pdk.snap(x_upper + x), net) for x, net, towards in upper.pins() if towards == "channel"]
        route = router.route_channel(top, bottom, left=self.inputs)
        x_left = self._x_left()
        height = router.channel_height(route.tracks, TRACK_PITCH)
        y_upper = pdk.snap(y_channel + height)
        x_right = pdk.snap(max(x for x, _ in top + bottom) + 1.0)
        router.draw_channel(canvas, route, y_upper, x_left, x_right, pitch=TRACK_PITCH)
        upper_stubs, upper_rails = upper.draw(canvas, x_upper, y_upper)
        self.route, self.channel = route, (y_channel, y_upper)

        self._straps(canvas, lower_rails, upper_rails, y_upper + upper.height())
        self._outputs(canvas, lower_stubs)
        box = top_cell.dbbox()
        canvas.box("ThickGateOx", box.left - TGO_MARGIN, box.bottom - TGO_MARGIN,
                   box.right + TGO_MARGIN, box.top + TGO_MARGIN)
        return layout, top_cell

    def _x_left(self):
        return pdk.snap(-gates.ACTIV_END - 2 * STRAP_SPACE - 2 * STRAP_W - 1.0)

    def _straps(self, canvas, lower_rails, upper_rails, y_top):
        """VDD across the channel between the rows' p rails, VSS outside both rows between
        their n rails; one label each, and one on each bias rail."""
        vdd, vss = self.nets["vdd"], self.ground
        x_vdd = pdk.snap(-gates.ACTIV_END - STRAP_SPACE - STRAP_W)
        x_vss = pdk.snap(x_vdd - STRAP_SPACE - STRAP_W)
        strap = {}
        for net, x in ((vdd, x_vdd), (vss, x_vss)):
            (lx1, ly1, _, ly2), (ux1, uy1, _, uy2) = (min(rails[net], key=lambda r: r[0])
                                                      for rails in (lower_rails, upper_rails))
            canvas.box("Metal1", x, ly1, lx1, ly2)
            canvas.box("Metal1", x, uy1, ux1, uy2)
            strap[net] = (x, min(ly1, uy1), x + STRAP_W, max(ly2, uy2))
            canvas.box("Metal1", *strap[net])
        for net, (x1, y1, x2, y2) in strap.items():
            xc, yc = pdk.snap((x1 + x2) / 2), pdk.snap((y1 + y2) / 2)
            canvas.label("Metal1", net, xc, yc, pin_box=(x1, yc - 0.5, x2, yc + 0.5))
        for net in (self.nets["vbm"], self.nets["vbl"]):
            x1, y1, x2, y2 = lower_rails[net][0]
            xc, yc = pdk.snap((x1 + x2) / 2), pdk.snap((y1 + y2) / 2)
            canvas.label("Metal1", net, xc, yc, pin_box=(xc - 0.5, y1, xc + 0.5, y2))

    def _outputs(self, canvas, stubs):
        half = geom.VIA_PAD / 2
        for x, net, towards in stubs:
            if towards != "out":
                continue
            canvas.label("Metal2", net, x, OUT_LENGTH / 2,
                         pin_box=(x - half, 0.0, x + half, OUT_LENGTH))

    def intent(self):
        routed = {net for net, *_ in self.route.runs} | {net for net, *_ in self.route.branches}
        return intent.logic_cell(self.name, pdk.GRID, routed | set(self.outputs) | set(self.supplies()))


def build(description, gds, spice=None, intent=None, ports=None):
    return geom.write_views(Logic(description), description["name"], "loris.logic", gds, spice,
                            intent, ports)
