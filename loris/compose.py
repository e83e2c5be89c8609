"""Drawn cells placed side by side in a new top cell and joined on Metal2 tracks above them."""

import importlib

import klayout.db as db

from . import geom, pdk

GAP = 3.0            # between neighbours' outermost shapes, NWell included
MIN_GAP = pdk.RULES["NW.b1"]  # wells of two nets may face each other across the gap
TRACK_RISE = 1.2     # highest subcell shape to the first track
LABEL_LAYERS = ("Metal1", "Metal3")
ALIGNS = ("top", "bottom")

# risers and tracks as wide as a Via2 pad, one spacing apart
WIDTH = pdk.snap(max(pdk.RULES["Mn.a"], pdk.RULES["Vn.a"] + 2 * pdk.RULES["Vn.c1"]))
PITCH = pdk.snap(WIDTH + pdk.RULES["Mn.b"])
# a lone Metal2 pad or track must still meet the minimum area (Mn.d)
MIN_LENGTH = pdk.snap(2 * PITCH)
# supplies carry every subcell's current along the tracks: wide tracks, risers with two vias
SUPPLY_WIDTH = 2.0
SUPPLY_RISER = 1.0
SUPPLY_SPACE = 0.5

GENERATORS = {"mirrors": ("loris.mirrors", "Mirror"), "opamp": ("loris.opamp", "Opamp"),
              "diffpair": ("loris.diffpair", "DiffPair"), "ladder": ("loris.ladder", "Ladder"),
              "switches": ("loris.switches", "MasterSwitches"), "array": ("loris.array", "UnitArray"),
              "resistors": ("loris.resistors", "ResistorArray"), "bias": ("loris.bias", "Bias"),
              "rail_caps": ("loris.bias", "RailCaps")}


def generator_of(cell, root="."):
    """The generator object of a cell description under cells/, by its name."""
    from .build import load_cell
    module = load_cell(cell, root)
    kind = getattr(module, "GENERATOR", "array")
    if kind not in GENERATORS:
        raise ValueError(f"cell {cell}: the composer cannot place generator {kind!r}")
    path, name = GENERATORS[kind]
    return getattr(importlib.import_module(path), name)(module.DESCRIPTION)


def port_list(generator):
    # a resistor array's ports attribute leaves out the substrate, whose pin is on the ring
    ports = getattr(generator, "port_order", None) or generator.ports
    return list(ports() if callable(ports) else ports)


def subckt_ports(text, name):
    """The port order of subcircuit `name` in a netlist."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"the netlist of {name} holds no .subckt {name}")


def text_cell(text, instance):
    """The name of the first subcircuit in a generator's netlist."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            return words[1]
    raise ValueError(f"the netlist of instance {instance} holds no .subckt")


def labels(layout, cell):
    """(net, metal, x, y) of every label among the cell's own shapes, in um."""
    found = []
    for metal in LABEL_LAYERS:
        layer = layout.find_layer(*pdk.LAYERS[metal + ".text"])
        if layer is None:
            continue
        for shape in cell.shapes(layer).each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, metal, pdk.snap(text.x * pdk.DBU),
                          pdk.snap(text.y * pdk.DBU)))
    return found


class Compose:
    """Subcells left to right with ring tops (or bottoms) level, each net of two or more
    connection points or a port on a Metal2 track of its own above them all. An instance
    is (name, generator or cell name, {subcell net: top net}) and must map every port of
    its subcell."""

    def __init__(self, name, instances, ports, supplies, gap=GAP, align="top", root="."):
        self.name = name
        if align not in ALIGNS:
            raise ValueError(f"unknown alignment {align!r}: the composer levels ring "
                             f"{' or '.join(ALIGNS)}")
        if gap < MIN_GAP - 1e-9:
            raise ValueError(f"gap {gap:g} um is below {MIN_GAP:g} um, the NWell spacing of two "
                             f"nets (NW.b1)")
        self.gap, self.align = pdk.snap(gap), align
        self.top_ports = list(ports)
        self.supplies = list(supplies)
        if len(set(self.top_ports)) != len(self.top_ports):
            raise ValueError(f"ports {' '.join(self.top_ports)} of {name} repeat a net")
        missing = [net for net in self.supplies if net not in self.top_ports]
        if missing:
            raise ValueError(f"supplies {' '.join(missing)} of {name} are not among its ports")

        self.instances = []
        self.cells = {}
        names = set()
        for instance, generator, mapping in instances:
            if instance in names:
                raise ValueError(f"instance name {instance} is used twice in {name}")
            names.add(instance)
            if isinstance(generator, str):
                generator = generator_of(generator, root)
            subports = port_list(generator)
            lacking = [net for net in subports if net not in mapping]
            if lacking:
                raise ValueError(f"instance {instance} maps no top net to {' '.join(lacking)}")
            extra = sorted(set(mapping) - set(subports))
            if extra:
                raise ValueError(f"instance {instance} maps {' '.join(extra)}, which are not "
                                 f"ports of its subcell")
            text = generator.netlist()
            # a composed subcell's netlist opens with its own subcells
            cell = getattr(generator, "name", None) or text_cell(text, instance)
            self.instances.append((instance, generator, dict(mapping), cell))
            if cell in self.cells and self.cells[cell][1] != text:
                raise ValueError(f"two different subcells are both named {cell}")
            self.cells.setdefault(cell, (generator, text))
        if name in self.cells:
            raise ValueError(f"the top cell {name} shares its name with a subcell")

        used = {net for _, _, mapping, _ in self.instances for net in mapping.values()}
        unused = [net for net in self.top_ports if net not in used]
        if unused:
            raise ValueError(f"ports {' '.join(unused)} of {name} reach no instance")

    def ports(self):
        return list(self.top_ports)

    def nets(self):
        """Every top net, ports first."""
        nets = list(self.top_ports)
        for _, _, mapping, _ in self.instances:
            nets += [net for net in mapping.values() if net not in nets]
        return nets

    def netlist(self, ports=None):
        """Each distinct subcircuit once, then the top cell instancing them."""
        ports = list(ports) if ports is not None else self.ports()
        if sorted(ports) != sorted(self.top_ports):
            raise ValueError(f"ports {' '.join(ports)} are not those of {self.name}: "
                             f"{' '.join(self.top_ports)}")
        parts = [text.rstrip("\n") + "\n" for _, text in self.cells.values()]
        lines = [f".subckt {self.name} " + " ".join(ports)]
        for instance, _, mapping, cell in self.instances:
            order = subckt_ports(self.cells[cell][1], cell)
            lines.append(f"X{instance} " + " ".join(mapping[net] for net in order) + f" {cell}")
        lines.append(f".ends {self.name}")
        return "".join(parts) + "\n".join(lines) + "\n"

    def draw(self, layout=None):
        layout = layout or db.Layout()
        layout.dbu = pdk.DBU
        top = layout.create_cell(self.name)
        canvas = geom.Canvas(layout, top)

        # each distinct subcell drawn once
        drawn = {}
        for cell, (generator, _) in self.cells.items():
            _, made = generator.draw(layout)
            if made.name != cell:
                raise ValueError(f"subcell {cell} was drawn as {made.name}")
            drawn[cell] = made

        # left to right, rings level
        metal1 = layout.layer(*pdk.LAYERS["Metal1"])
        placed = []
        right = None
        for instance, _, mapping, name in self.instances:
            cell = drawn[name]
            box = cell.bbox().to_dtype(pdk.DBU)
            ring = cell.bbox_per_layer(metal1).to_dtype(pdk.DBU)
            if box.empty() or ring.empty():
                raise ValueError(f"subcell {cell.name} of {instance} draws no ring on Metal1")
            dy = -(ring.top if self.align == "top" else ring.bottom)
            dx = 0.0 if right is None else right + self.gap - box.left
            dx, dy = pdk.snap(dx), pdk.snap(dy)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(geom.dbu(dx), geom.dbu(dy))))
            right = box.right + dx
            placed.append((instance, cell, mapping, dx, dy, box.moved(dx, dy)))
        self.placement = {instance: (dx, dy) for instance, _, _, dx, dy, _ in placed}

        # connection points from the subcells' own labels
        points = {}
        for instance, cell, mapping, dx, dy, _ in placed:
            for net, metal, x, y in labels(layout, cell):
                if net not in mapping:
                    continue
                if metal == "Metal1" and mapping[net] not in self.supplies:
                    raise ValueError(f"{instance} labels {net} on Metal1, a ring, but its top net "
                                     f"{mapping[net]} is no supply")
                point = (pdk.snap(x + dx), pdk.snap(y + dy), metal, instance, cell, dx, dy)
                points.setdefault(mapping[net], []).append(point)
        found = {(point[3], net) for net, listed in points.items() for point in listed}
        lacking = [f"{instance}:{net}" for instance, _, mapping, *_ in placed
                   for net in mapping if (instance, mapping[net]) not in found]
        if lacking:
            raise ValueError(f"no label found in the drawn subcells for {' '.join(lacking)}")
        self._check_apart(points)

        # a track for each joined net or port, stacked upwards
        y_edge = pdk.snap(max(box.top for *_, box in placed) + TRACK_RISE - WIDTH / 2)
        routed = [net for net in self.nets() if len(points[net]) > 1 or net in self.top_ports]
        label_at = {}
        below = None    # whether the track below is a supply's
        for net in routed:
            supply = net in self.supplies
            width = SUPPLY_WIDTH if supply else WIDTH
            if below is None:
                space = 0.0
            else:
                space = SUPPLY_SPACE if supply or below else pdk.RULES["Mn.b"]
            y_track = pdk.snap(y_edge + space + width / 2)
            y_edge = pdk.snap(y_track + width / 2)
            below = supply
            xs = sorted({point[0] for point in points[net]})
            for x, y, metal, instance, cell, dx, dy in points[net]:
                self._riser(canvas, layout, cell, net, metal, x, y, dx, dy, y_track, supply)
            reach = SUPPLY_RISER / 2 if supply else WIDTH / 2
            x1, x2 = xs[0] - reach, xs[-1] + reach
            short = MIN_LENGTH - (x2 - x1)
            if short > 0:
                x1, x2 = pdk.snap(x1 - short / 2), pdk.snap(x2 + short / 2)
            canvas.box("Metal2", x1, y_track - width / 2, x2, y_track + width / 2)
            label_at[net] = (xs[0], y_track)
        for net in self.nets():
            if net not in label_at:
                x, y, *_ = points[net][0]
                label_at[net] = (x, y)
        self.tracks = {net: label_at[net][1] for net in routed}

        # one label a net, pins on the ports
        half = WIDTH / 2
        for net, (x, y) in label_at.items():
            pin = (x - half, y - half, x + half, y + half) if net in self.top_ports else None
            canvas.label("Metal3", net, x, y, pin_box=pin)
        return layout, top

    def _check_apart(self, points):
        """Refuse label points of different nets closer in x than a riser pitch."""
        listed = sorted((point[0], net, point[3]) for net, found in points.items()
                        for point in found)
        for (x1, net1, at1), (x2, net2, at2) in zip(listed, listed[1:]):
            if net1 != net2 and x2 - x1 < PITCH - 1e-9:
                raise ValueError(f"risers of {net1} ({at1}, x = {x1:g}) and {net2} ({at2}, "
                                 f"x = {x2:g}) would land on each other: label points of two "
                                 f"nets must be {PITCH:g} um apart in x")

    def _riser(self, canvas, layout, cell, net, metal, x, y, dx, dy, y_track, supply=False):
        """Metal3 from a label point up to its net's track, through a Via1 and Via2 stack
        where the point is on a Metal1 ring; a supply's riser from a ring is wider, with two
        vias at each step (a trunk's riser stays as narrow as the trunk)."""
        supply = supply and metal == "Metal1"
        half = (SUPPLY_RISER if supply else WIDTH) / 2
        xs = [x]
        if supply:
            offset = pdk.snap(half - WIDTH / 2)
            xs = [pdk.snap(x - offset), pdk.snap(x + offset)]
        shapes = []
        if metal == "Metal1":
            for at in xs:
                canvas.via("Metal1", at, y)
                canvas.via("Metal2", at, y)
            # the pad between the two vias alone would miss the Metal2 minimum area
            reach = max(MIN_LENGTH / 2, half)
            shapes.append(("Metal2", canvas.box("Metal2", x - reach, y - WIDTH / 2,
                                                x + reach, y + WIDTH / 2)))
        riser = canvas.box("Metal3", x - half, y - WIDTH / 2, x + half, y_track + WIDTH / 2)
        shapes.append(("Metal3", riser))
        for at in xs:
            canvas.via("Metal2", at, y_track)
        # only a Metal3 label sits on a shape of its own net on the riser's layers
        own = (x - dx, y - dy) if metal == "Metal3" else None
        for name, shape in shapes:
            clash = self._clash(layout, cell, name, shape, own, dx, dy)
            if clash:
                raise ValueError(f"the {name} riser of {net} at x = {x:g} um would touch "
                                 f"{cell.name}'s {name} of another net near {clash}")

    @staticmethod
    def _clash(layout, cell, name, shape, own, dx, dy):
        """Where a new shape (top frame) comes within spacing of a subcell shape on the same
        layer, leaving out the one that holds the point `own` (subcell frame); None if clear."""
        layer = layout.find_layer(*pdk.LAYERS[name])
        if layer is None:
            return None
        others = db.Region(cell.begin_shapes_rec(layer)).merged()
        if own is not None:
            x, y = geom.dbu(own[0]), geom.dbu(own[1])
            others -= others.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        space = geom.dbu(pdk.RULES["Mn.b"] if name != "Metal1" else pdk.RULES["M1.b"])
        mine = db.Region(shape).moved(-geom.dbu(dx), -geom.dbu(dy)).sized(space - 1)
        hit = others & mine
        if hit.is_empty():
            return None
        box = hit.bbox().to_dtype(pdk.DBU)
        return f"({box.center().x + dx:g}, {box.center().y + dy:g})"

    def intent(self):
        """What the composition was drawn from."""
        return {"cell": self.name,
                "instances": {instance: {"cell": cell, "nets": mapping}
                              for instance, _, mapping, cell in self.instances},
                "nets": self.nets(), "ports": self.ports(), "supplies": self.supplies}


def build(description, gds, spice=None, intent=None, ports=None):
    """description: name, instances, ports and supplies, with gap, align and root optional."""
    made = Compose(description["name"], description["instances"], description["ports"],
                   description["supplies"], gap=description.get("gap", GAP),
                   align=description.get("align", "top"), root=description.get("root", "."))
    return geom.write_views(made, description["name"], "loris.compose", gds, spice, intent, ports)
