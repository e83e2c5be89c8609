"""The bias generator: VBM, VGL and VBL from copies of the reference current, each a diode-connected replica on a level held by a follower."""

from . import compose, devices, pdk, rows
from .opamp import check_width
from .resistors import ResistorArray

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
RAILS = ("VBM", "VGL", "VBL")
SUFFIX = {"VBM": "M", "VGL": "G", "VBL": "L"}
NETS = ("vgm", "ibias", "vdd", "vss")


class BlockCell:
    """A rows.Block drawn as a subcell of its own, with its subcircuit; every net it labels
    is a port, so that the composer can join any of them."""

    def __init__(self, name, device, specs, supply):
        self.name, self.device, self.supply = name, device, supply
        self.specs = specs
        nets = []
        for spec in specs:
            for unit in spec["units"]:
                for net in (unit["d"], unit["g"], unit["s"]):
                    if net not in nets:
                        nets.append(net)
        if supply not in nets:
            nets.append(supply)
        self.ports = nets
        self.block = rows.Block(name, device, specs, supply, nets)

    def draw(self, layout=None):
        return self.block.draw(layout)

    def netlist(self, ports=None):
        units = [unit for spec in self.specs for unit in spec["units"]]
        active = [unit for unit in units if not unit.get("dummy")]
        dummies = [unit for unit in units if unit.get("dummy")]
        return rows.subcircuit(self.name, rows.check_ports(ports, self.ports), active + dummies,
                               devices.model(self.device), self.supply)


def size(device, pair, what):
    w, l = devices.check_size(device, *pair)
    return check_width(w, what), l


class Bias:
    def __init__(self, description):
        self.description = description
        pdk.check_kit(description.get("kit", pdk.KIT))
        self.name = description["name"]
        nets = description["nets"]
        missing = [key for key in NETS + tuple(rail.lower() for rail in RAILS) if key not in nets]
        if missing:
            raise ValueError(f"bias nets lack {', '.join(missing)}")
        self.nets = dict(nets)
        self.unit = size(NMOS, description["unit"], "unit")
        self.mirror = size(PMOS, description["mirror"], "mirror")
        self.follower = size(NMOS, description["follower"], "follower")
        self.rails = {}
        for rail in RAILS:
            spec = description["rails"][rail]
            self.rails[rail] = {"replica": size(NMOS, spec["replica"], rail + " replica"),
                                "copies": int(spec.get("copies", 1))}
        self.startup = description["startup"]
        self.row_units = int(description.get("row_units", 6))
        self._circuit()

    def _circuit(self):
        nets = self.nets
        vdd, vss, vgm = nets["vdd"], nets["vss"], nets["vgm"]
        made = {}

        def name(kind):
            k = made.get(kind, 0)
            made[kind] = k + 1
            return f"{kind}_{k}"

        def unit(kind, drain, gate, source, pair):
            return {"name": name(kind), "d": drain, "g": gate, "s": source, "w": pair[0], "l": pair[1]}

        def row(kind, supply, active, pair, band=None, ends=True):
            left = [rows.dummy(name(kind + "D"), supply, *pair)] if ends else []
            right = [rows.dummy(name(kind + "D"), supply, *pair)] if ends else []
            spec = {"units": left + active + right, "w": pair[0], "l": pair[1]}
            if band:
                spec["band"] = band
            return spec

        # the rails' levels and followers, by rail
        levels = {rail: "T" + SUFFIX[rail] for rail in RAILS}
        holds = {rail: "S" + SUFFIX[rail] for rail in RAILS}
        gates = {rail: "F" + SUFFIX[rail] for rail in RAILS}

        # copies of I_REF off VGM: the pmos mirror's input, and for each follower's sink two and
        # one for each copy its rail carries
        copies = [unit("MU", "PB", vgm, vss, self.unit)]
        for rail in RAILS:
            sinks = 2 + self.rails[rail]["copies"]
            copies += [unit("MU", holds[rail], vgm, vss, self.unit) for _ in range(sinks)]
        nmos = [row("MU", vss, copies[k:k + self.row_units], self.unit, band="copies")
                for k in range(0, len(copies), self.row_units)]

        # the op-amp's own bias: a beta multiplier, so that its tail does not follow VGM
        core = self.description["core"]
        pair = size(NMOS, core["nmos"], "core nmos")
        wide = int(core["ratio"])
        cells = [unit("MB", "NG", "NG", vss, pair)]
        half = wide // 2
        cells = ([unit("MB", "PA", "NG", "NS", pair) for _ in range(half)] + cells
                 + [unit("MB", "PA", "NG", "NS", pair) for _ in range(wide - half)])
        cells += [unit("MB", nets["ibias"], "NG", vss, pair), unit("MB", "K", "NG", vss, pair)]
        nmos.append(row("MB", vss, cells, pair))

        followers = []
        for rail in RAILS:
            # the follower carries twice its diode's current on twice its width
            followers += [unit("MF", vdd, gates[rail], holds[rail], self.follower),
                          unit("MF", gates[rail], gates[rail], levels[rail], self.follower),
                          unit("MF", vdd, gates[rail], holds[rail], self.follower)]
        nmos.append(row("MF", vss, followers, self.follower))

        for rail in RAILS:
            pair = self.rails[rail]["replica"]
            # a rail of n copies of I_REF has n replicas, so that its density stays the switch's
            net = nets[rail.lower()]
            replicas = [unit("MR", net, net, holds[rail], pair)
                        for _ in range(self.rails[rail]["copies"])]
            nmos.append(row("MR", vss, replicas, pair))

        start = self.startup
        kick = size(NMOS, start["kick"], "start-up kick")
        nmos.append(row("MS", vss, [unit("MS", "PA", "K", vss, kick)], kick))

        # pmos copies: the core, the diode, then the rails' copies and one for each follower's diode
        pmos_units = [unit("MQ", "PA", "PA", vdd, self.mirror), unit("MQ", "NG", "PA", vdd, self.mirror),
                      unit("MP", "PB", "PB", vdd, self.mirror)]
        for rail in RAILS:
            pmos_units += [unit("MP", nets[rail.lower()], "PB", vdd, self.mirror)
                           for _ in range(self.rails[rail]["copies"])]
            pmos_units.append(unit("MP", gates[rail], "PB", vdd, self.mirror))
        pull = size(PMOS, start["pull"], "start-up pull-up")
        # two long devices in series pull K up weakly, well under one copy of I_REF
        pmos = [row("MP", vdd, pmos_units, self.mirror),
                row("MK", vdd, [unit("MK", "KM", vss, vdd, pull), unit("MK", "K", vss, "KM", pull)], pull,
                    ends=False)]

        self.nmos = BlockCell(self.name + "_n", NMOS, nmos, vss)
        self.pmos = BlockCell(self.name + "_p", PMOS, pmos, vdd)

        # level string from VSS up through the three taps
        string = self.description["levels"]
        # the core's source resistor first, its low end on VSS in the string's middle
        device, l, count = core["resistor"]
        segments = [{"device": device, "w": string["w"], "l": l, "count": int(count)}]
        node = int(count)
        taps = {"NS": 0, "RB": node}
        for rail in RAILS:
            for device, l, count in string["parts"][rail]:
                segments.append({"device": device, "w": string["w"], "l": l, "count": int(count)})
                node += int(count)
            taps[levels[rail]] = node
        self.levels = ResistorArray({
            "name": self.name + "_levels", "kit": pdk.KIT, "segments": segments,
            "grouping": "series", "taps": taps, "dummies": 1, "substrate": vss})

        self.top_ports = [vgm, nets["ibias"]] + [nets[rail.lower()] for rail in RAILS] + [vdd, vss]
        level_map = {net: net for net in self.levels.port_order}
        level_map["RB"] = vss
        self.compose = compose.Compose(
            self.name,
            [("P", self.pmos, {net: net for net in self.pmos.ports}),
             ("N", self.nmos, {net: net for net in self.nmos.ports}),
             ("R", self.levels, level_map)],
            self.top_ports, [vdd, vss])

    def ports(self):
        return list(self.top_ports)

    def draw(self, layout=None):
        return self.compose.draw(layout)

    def netlist(self, ports=None):
        return self.compose.netlist(ports)

    def intent(self):
        return {"cell": self.name, "rails": list(RAILS), "ports": self.ports(),
                **self.compose.intent()}


def build(description, gds, spice=None, intent=None, ports=None):
    from . import geom
    return geom.write_views(Bias(description), description["name"], "loris.bias", gds, spice,
                            intent, ports)


class RailCaps:
    """Decoupling of the bias rails: nmos gates on each rail, drain, source and bulk on VSS,
    in rows of `row_units` with a dummy at each end."""

    def __init__(self, description):
        pdk.check_kit(description.get("kit", pdk.KIT))
        self.name = description["name"]
        self.cap = size(NMOS, description["cap"], "decoupling unit")
        self.row_units = int(description.get("row_units", 12))
        vss = description["vss"]
        specs = []
        for rail, count in description["rails"].items():
            units = [{"name": f"MC_{rail}_{k}", "d": vss, "g": rail, "s": vss, "w": self.cap[0],
                      "l": self.cap[1]} for k in range(int(count))]
            for k in range(0, len(units), self.row_units):
                part = units[k:k + self.row_units]
                filler = [rows.dummy(f"MCD_{rail}_{k}_{j}", vss, *self.cap)
                          for j in range(self.row_units - len(part) + 2)]
                specs.append({"units": filler[:1] + part + filler[1:], "w": self.cap[0],
                              "l": self.cap[1], "band": "cap"})
        self.cell = BlockCell(self.name, NMOS, specs, vss)
        self.ports = self.cell.ports

    def draw(self, layout=None):
        return self.cell.draw(layout)

    def netlist(self, ports=None):
        return self.cell.netlist(ports)

    def intent(self):
        return {"cell": self.name, "ports": self.ports}


def build_caps(description, gds, spice=None, intent=None, ports=None):
    from . import geom
    return geom.write_views(RailCaps(description), description["name"], "loris.bias", gds, spice,
                            intent, ports)
