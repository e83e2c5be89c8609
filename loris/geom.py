"""Small drawing helpers on klayout.db: boxes in um, contacts and via stacks."""

import json

import klayout.db as db

from . import pdk


def dbu(value):
    """um -> database units (1 nm), on the drawing grid."""
    return int(round(pdk.snap(value) / pdk.DBU))


# Metal1 stub or Metal2 track as wide as a Via1 pad
VIA_PAD = pdk.snap(pdk.RULES["V1.a"] + 2 * pdk.RULES["V1.c1"])


class Canvas:
    """A cell and its layout, drawn in um on named kit layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._indexes = {}

    def layer(self, name):
        if name not in self._indexes:
            self._indexes[name] = self.layout.layer(*pdk.LAYERS[name])
        return self._indexes[name]

    def box(self, name, x1, y1, x2, y2):
        shape = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def label(self, metal, text, x, y, pin_box=None):
        """A net name on `metal`'s text layer, with a pin shape where given."""
        self.cell.shapes(self.layer(metal + ".text")).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        if pin_box is not None:
            self.box(metal + ".pin", *pin_box)

    def via(self, lower, x, y):
        """A single via from `lower` metal to the one above, centred at (x, y), with
        both metals' pads."""
        upper = pdk.METALS[pdk.METALS.index(lower) + 1]
        cut = pdk.VIA_BELOW[upper]
        rule = "V1." if cut == "Via1" else "Vn."
        h = pdk.RULES[rule + "a"] / 2
        self.box(cut, x - h, y - h, x + h, y + h)
        e = h + pdk.RULES[rule + "c1"]
        self.box(lower, x - e, y - e, x + e, y + e)
        self.box(upper, x - e, y - e, x + e, y + e)

    def contact(self, x, y):
        h = pdk.RULES["Cnt.a"] / 2
        self.box("Cont", x - h, y - h, x + h, y + h)


def write_views(cell, name, writer, gds, spice=None, intent=None, ports=None):
    """Write a generator's GDS, its netlist (from the description) and its intent."""
    layout, _ = cell.draw()
    layout.write(gds)
    if spice:
        with open(spice, "w") as handle:
            handle.write(f"* {name}: written by {writer} from its description; do not edit\n")
            handle.write(cell.netlist(ports))
    if intent:
        with open(intent, "w") as handle:
            json.dump(cell.intent(), handle, indent=1)
    return cell
