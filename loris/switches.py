"""The master group switch pairs and the replica's always-on device, in rows of elements."""

from . import devices, geom, pdk
from . import intent as intent_file
from . import rows as block_rows
from .patterns import interleaved

GROUPS = (1, 2, 4, 8, 16, 32, 64)


class MasterSwitches:
    def __init__(self, description):
        pdk.check_kit(description.get("kit", pdk.KIT))
        self.description = description
        self.device = description["device"]
        self.w, self.l = devices.check_size(self.device, description["w"], description["l"])
        groups = description["groups"]
        if sorted(groups) != list(GROUPS):
            raise ValueError(f"groups {groups!r} are not the master's {list(GROUPS)}")
        self.groups = list(groups)
        self.replica = description["replica"]
        if not (isinstance(self.replica, int) and self.replica > 0):
            raise ValueError(f"replica {self.replica!r} is not an element count")
        self.nets = description["nets"]
        self.supply = self.nets["supply"]
        self.dummies = description.get("dummies", 1)
        self.columns = description["columns"]
        self._circuit()
        self._arrange()

    def _element(self, name, drain, gate, source):
        return {"name": name, "d": drain, "g": gate, "s": source, "w": self.w, "l": self.l}

    def _circuit(self):
        """Every element of the description, grouped in chunks that stay in one row."""
        nets = self.nets
        self.elements, self.chunks = [], []
        for k in sorted(self.groups, reverse=True):
            source = nets["source"].format(k=k)
            sides = {"M": (nets["ms"], nets["gate_ms"].format(k=k), f"SM{k}"),
                     "D": (nets["dump"], nets["gate_dump"].format(k=k), f"SD{k}")}
            count = {"M": 0, "D": 0}
            chunk = []
            for token in interleaved("MD", k):
                drain, gate, name = sides[token]
                element = self._element(f"{name}_{count[token]}", drain, gate, source)
                count[token] += 1
                self.elements.append(element)
                chunk.append(element)
                # an M D D M block is centred on its own
                if len(chunk) == 4:
                    self.chunks.append(chunk)
                    chunk = []
            if chunk:
                self.chunks.append(chunk)
        replica = [self._element(f"R_{i}", nets["replica_drain"], nets["replica_gate"],
                                 nets["replica_source"]) for i in range(self.replica)]
        self.elements += replica
        self.chunks.append(replica)

    def _arrange(self):
        rows = []
        self.dummy_units = []
        for units in block_rows.pack(self.chunks, self.columns):
            ends = []
            for _ in range(2 * self.dummies):
                name = f"DUMMY_{len(self.dummy_units)}"
                unit = block_rows.dummy(name, self.supply, self.w, self.l)
                self.dummy_units.append(unit)
                ends.append(unit)
            half = self.dummies
            rows.append({"units": ends[:half] + units + ends[half:], "w": self.w, "l": self.l})
        self.block = block_rows.Block(self.description["name"], self.device, rows, self.supply,
                                      self.ports())

    def ports(self):
        nets = self.nets
        names = [nets["source"].format(k=k) for k in self.groups]
        names += [nets["replica_source"], nets["ms"], nets["dump"], nets["replica_drain"],
                  nets["replica_gate"], self.supply]
        for k in self.groups:
            names += [nets["gate_ms"].format(k=k), nets["gate_dump"].format(k=k)]
        return names

    def draw(self, layout=None):
        return self.block.draw(layout)

    def netlist(self, ports=None):
        """SPICE subcircuit written from the description, never from the layout."""
        ports = block_rows.check_ports(ports, self.ports())
        return block_rows.subcircuit(self.description["name"], ports,
                                     self.elements + self.dummy_units, devices.model(self.device),
                                     self.supply)

    def intent(self):
        counts = {}
        for element in self.elements:
            device = element["name"].split("_")[0]
            counts[device] = counts.get(device, 0) + 1
        ring = intent_file.ring(self.supply, "ptap", self.block.outer)
        return intent_file.unit_array(self.description["name"], pdk.GRID, counts, None,
                                      self.supply, self.block.nets + [self.supply], [ring])


def build(description, gds, spice=None, intent=None, ports=None):
    return geom.write_views(MasterSwitches(description), description["name"], "loris.switches",
                            gds, spice, intent, ports)
