"""The slave M-2M ladder with its three-way leg switches, in rows of one-finger units."""

import math

from . import devices, geom, pdk
from . import intent as intent_file
from . import rows as block_rows
from .mirrors import UNTIED
from .patterns import interleaved, point_symmetric_pattern

SIDES = ("P", "N", "D")
FIRST_WEIGHT = 16


def check_weights(weights, termination):
    """Refuse leg weights that are not binary from 16 down, and a termination that is
    missing or unequal to the last leg."""
    if not weights:
        raise ValueError("the ladder has no legs")
    if weights[0] != FIRST_WEIGHT:
        raise ValueError(f"leg weights {weights} do not start at {FIRST_WEIGHT}")
    for before, weight in zip(weights, weights[1:]):
        if weight * 2 != before:
            raise ValueError(f"leg weights {weights} are not binary: {weight} follows {before}")
    if termination is None:
        raise ValueError("the ladder has no termination")
    if termination != weights[-1]:
        raise ValueError(f"termination {termination} is unequal to the last leg {weights[-1]}")


def unit_pitch(device, w, l):
    """Slot pitch of a row of untied one-finger units."""
    return devices.outline(device, w, l).activ.width() + UNTIED["gap"]


class Ladder:
    def __init__(self, description):
        self.description = description
        pdk.check_kit(description.get("kit", pdk.KIT))
        self.device = description["device"]
        unit, switch = description["unit"], description["switch"]
        self.w, self.l = devices.check_size(self.device, unit["w"], unit["l"])
        self.switch_w, self.switch_l = devices.check_size(self.device, switch["w"], switch["l"])
        fingers = description["fingers"]
        if not (isinstance(fingers, int) and fingers >= 2 and fingers % 2 == 0):
            raise ValueError(f"fingers {fingers!r} is not an even count of 2 or more: "
                             f"every ladder device is placed in point-symmetric pairs")
        self.fingers = fingers
        self.weights = list(description["weights"])
        check_weights(self.weights, description.get("termination"))
        self.tags = list(description["tags"])
        if len(self.tags) != len(self.weights) or len(set(self.tags)) != len(self.tags):
            raise ValueError(f"tags {self.tags} do not name the {len(self.weights)} legs once each")
        self.per_64th = switch["per_64th"]
        self.dummies = description.get("dummies", 1)
        self.nets = description["nets"]
        self.supply = self.nets["supply"]
        self._circuit()
        self._arrange()

    def _node(self, k):
        return self.nets["input"] if k == 0 else self.nets["node"].format(k=k)

    def _circuit(self):
        """Every device of the description with its units; the netlist and the rows both
        follow these lists."""
        nets = self.nets
        gate = nets["gate"]
        self.devices = {}
        self.switches = {}

        def units(key, count, drain, gate, source, w, l):
            made = [{"name": f"{key}_{i}", "d": drain, "g": gate, "s": source, "w": w, "l": l}
                    for i in range(count)]
            self.devices[key] = made
            return made

        last = len(self.weights) - 1
        for i, tag in enumerate(self.tags):
            units(f"LEG{tag}", self.fingers, nets["leg"].format(tag=tag), gate, self._node(i),
                  self.w, self.l)
        units("TERM", self.fingers, nets["termination"], gate, self._node(last), self.w, self.l)
        for k in range(1, len(self.weights)):
            units(f"SER{k}", 2 * self.fingers, self._node(k), gate, self._node(k - 1),
                  self.w, self.l)
        self.ladder_keys = list(self.devices)

        for weight, tag in zip(self.weights, self.tags):
            count = weight * 2 * self.per_64th
            if count != int(count) or count < 1:
                raise ValueError(f"leg {tag} needs {count} switch elements, not a whole count")
            for side in SIDES:
                units(f"SW{tag}{side}", int(count), nets["outputs"][side],
                      nets["switch_gate"].format(tag=tag, side=side), nets["leg"].format(tag=tag),
                      self.switch_w, self.switch_l)
        count = self.description["termination"] * 2 * self.per_64th
        if count != 1:
            raise ValueError(f"the termination needs {count} switch elements, not one")
        units("SWT", 1, nets["outputs"]["D"], nets["termination_gate"], nets["termination"],
              self.switch_w, self.switch_l)

    def _grid(self):
        """Rows and columns of the ladder's units, and the width that the switch rows may
        take, for a block about as wide as it is tall; both sides odd would leave a
        centre slot."""
        total = sum(len(self.devices[key]) for key in self.ladder_keys)
        switches = sum(len(units) for key, units in self.devices.items()
                       if key not in self.ladder_keys)
        pitch = unit_pitch(self.device, self.w, self.l)
        switch_pitch = unit_pitch(self.device, self.switch_w, self.switch_l)

        # rough row heights: unit, spine and gate contacts, one track a net
        height = self.w + 3.0 + 0.6 * (2 * len(self.weights) + 2)
        switch_height = self.switch_w + 3.0 + 0.6 * 10
        side = math.sqrt(total * pitch * height + switches * switch_pitch * switch_height)

        rows = self.description.get("rows")
        if rows is None:
            shapes = [r for r in range(1, total + 1)
                      if total % r == 0 and not (r % 2 and (total // r) % 2)]
            rows = min(shapes, key=lambda r: abs(math.log((total // r) * pitch / side)))
        if total % rows:
            raise ValueError(f"{total} ladder units do not fill {rows} rows")
        columns = total // rows
        if rows % 2 and columns % 2:
            raise ValueError(f"a {columns} x {rows} grid has a centre slot")
        width = max(side, (columns + 2 * self.dummies) * pitch)
        capacity = max(2 * len(SIDES), int(width // switch_pitch) - 2 * self.dummies)
        return rows, columns, capacity

    def _switch_rows(self, chunks, capacity):
        """The chunks packed into as few rows as `capacity` allows, each row as short as
        that count of rows allows."""
        count = len(block_rows.pack(chunks, capacity))
        shortest = max(len(chunk) for chunk in chunks)
        for length in range(max(shortest, sum(map(len, chunks)) // count), capacity + 1):
            packed = block_rows.pack(chunks, length)
            if len(packed) == count:
                return packed
        return block_rows.pack(chunks, capacity)

    def _arrange(self):
        rows, columns, capacity = self._grid()
        pairs = [(key, len(self.devices[key]) // 2, "spread") for key in self.ladder_keys]
        self.pattern = point_symmetric_pattern(columns, rows, pairs)
        taken = {key: iter(units) for key, units in self.devices.items()}
        self.dummy_units = []

        def ends(w, l):
            made = [block_rows.dummy(f"DUMMY_{len(self.dummy_units) + i}", self.supply, w, l)
                    for i in range(2 * self.dummies)]
            self.dummy_units += made
            return made[:self.dummies], made[self.dummies:]

        # switch rows above the ladder
        specs = []
        chunks = []
        for tag in self.tags:
            count = len(self.devices[f"SW{tag}P"])
            block = 2 * len(SIDES) if count % 2 == 0 else len(SIDES) * count
            row = [next(taken[f"SW{tag}{side}"]) for side in interleaved(SIDES, count)]
            chunks += [row[i:i + block] for i in range(0, len(row), block)]
        chunks.append(list(taken["SWT"]))
        for units in self._switch_rows(chunks, capacity):
            left, right = ends(self.switch_w, self.switch_l)
            specs.append({"units": left + units + right, "w": self.switch_w, "l": self.switch_l})

        for pattern_row in self.pattern:
            left, right = ends(self.w, self.l)
            units = [next(taken[key]) for key in pattern_row]
            specs.append({"units": left + units + right, "w": self.w, "l": self.l,
                          "band": "ladder"})
        self.block = block_rows.Block(self.description["name"], self.device, specs, self.supply,
                                      self.ports())

    def ports(self):
        nets = self.nets
        names = [nets["input"], nets["outputs"]["P"], nets["outputs"]["N"], nets["outputs"]["D"],
                 nets["gate"], nets["termination_gate"], self.supply]
        for tag in self.tags:
            names += [nets["switch_gate"].format(tag=tag, side=side) for side in SIDES]
        return names

    def internal_nets(self):
        nets = self.nets
        names = [self._node(k) for k in range(1, len(self.weights))]
        names += [nets["leg"].format(tag=tag) for tag in self.tags] + [nets["termination"]]
        return names

    def draw(self, layout=None):
        return self.block.draw(layout)

    def netlist(self, ports=None):
        """SPICE subcircuit written from the description, never from the layout."""
        units = [unit for made in self.devices.values() for unit in made]
        ports = block_rows.check_ports(ports, self.ports())
        return block_rows.subcircuit(self.description["name"], ports, units + self.dummy_units,
                                     devices.model(self.device), self.supply)

    def intent(self):
        counts = {key: len(units) for key, units in self.devices.items()}
        ring = intent_file.ring(self.supply, "ptap", self.block.outer)
        return intent_file.unit_array(self.description["name"], pdk.GRID, counts,
                                      self.nets["gate"], self.supply,
                                      self.block.nets + [self.supply], [ring])


def build(description, gds, spice=None, intent=None, ports=None):
    return geom.write_views(Ladder(description), description["name"], "loris.ladder", gds, spice,
                            intent, ports)
