"""Small synthetic unit arrays for the tests of loris.checks, in plain klayout.db boxes (dbu 1 nm)."""

import klayout.db as db

from loris import intent as intent_file
from loris.pdk import LAYERS

LEGEND = {"A": "D1", "B": "D2", "C": "D4", "D": "D8", "R": "DR"}

RING_W = 600
TRACK_PITCH = 350


def _boxes(layout, top):
    layer_index = {}

    def box(layer, x1, y1, x2, y2):
        if layer not in layer_index:
            layer_index[layer] = layout.layer(*LAYERS[layer])
        top.shapes(layer_index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return box


def add_box(layout, layer, x1, y1, x2, y2, cell="master_array"):
    """Add a box (nm) on a loris layer to the top cell."""
    top = layout.cell(cell)
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))


def add_label(layout, metal, name, x, y, cell="master_array"):
    """Add a net label on `metal`'s text layer at (x, y) nm."""
    top = layout.cell(cell)
    top.shapes(layout.layer(*LAYERS[metal + ".text"])).insert(db.Text(name, db.Trans(x, y)))


def remove_label(layout, name, cell="master_array"):
    top = layout.cell(cell)
    for metal in ("Metal1", "Metal2", "Metal3"):
        layer_index = layout.layer(*LAYERS[metal + ".text"])
        for shape in list(top.shapes(layer_index).each(db.Shapes.STexts)):
            if shape.text.string == name:
                top.shapes(layer_index).erase(shape)


def build(rows, legend=None, *, W=2000, L=500, pitch=None, offsets=None, sizes=None,
          ring=True, ring_net="supply", ring_cont=True, ring_gaps=None, ring_psd=100, ring_outer=False, tie_strips=False,
          break_drain=(), cell="master_array", group_order=None, pmos=False, ring_kind=None,
          gate_nets=None, source_net=None, unit_gates=None, unit_sources=None):
    """(layout, intent, info) of an array given as rows of slot keys, top row first.

    A slot key is '.' (empty), 'X' (dummy) or a group key of `legend`; slots are (column, row)
    with rows counted from the top. `offsets` and `sizes` move or resize single units,
    `ring_gaps` ({"ptap" | "ntap" | "Metal1": (side, width)}) cuts a slit across one ring side, or
    deletes the side for width None, and `break_drain` leaves units' drains floating.
    `ring_net` is "supply" (the dummy net), a gate net or None.

    With `pmos` the units get pSD, everything sits in NWell, the supply is VDD and the ring
    is drawn as `ring_kind` (ntap unless given) under an ntap intent. `gate_nets` maps groups
    to at most two gate nets (default VGM for all), `source_net` puts the group units' sources
    on a net of their own, and `unit_gates` and `unit_sources` rewire single units' gates and
    sources to another gate net or to the supply.
    """
    legend = dict(LEGEND if legend is None else legend)
    offsets, sizes, ring_gaps = offsets or {}, sizes or {}, ring_gaps or {}
    unit_gates, unit_sources = unit_gates or {}, unit_sources or {}
    supply = "VDD" if pmos else "VSS"
    intent_kind = "ntap" if pmos else "ptap"
    ring_kind = ring_kind or intent_kind
    ring_net = supply if ring_net == "supply" else ring_net
    row_count, column_count = len(rows), len(rows[0])
    assert all(len(row) == column_count for row in rows)
    size = {}
    for r, row in enumerate(rows):
        for c, key in enumerate(row):
            if key != ".":
                size[(c, r)] = sizes.get((c, r), (W, L))
    widest = max(w for w, _ in size.values())
    longest = max(l for _, l in size.values())
    rail_y = 1000 + widest + 800                 # VGM rail bottom, slot-relative
    channel_x = 1200 + longest + 400             # first channel track, slot-relative
    if pitch is None:
        px = channel_x + row_count * TRACK_PITCH + 400
        py = rail_y + 800
    else:
        px, py = pitch
    assert px >= channel_x + row_count * TRACK_PITCH + 200 and py >= rail_y + 800
    groups = []
    for row in rows:
        for key in row:
            if key not in ".X" and legend[key] not in groups:
                groups.append(legend[key])
    if group_order:
        groups = list(group_order)
    gate_of = {group: (gate_nets or {}).get(group, "VGM") for group in groups}
    gate_list = list(dict.fromkeys(gate_of.values()))
    assert len(gate_list) <= 2
    array_top = row_count * py
    bus_y = {group: array_top + 300 + k * 500 for k, group in enumerate(groups)}
    array_right = column_count * px
    bus_left = -500

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    box = _boxes(layout, top)
    info = {"gates": {}, "pitch": (px, py), "bus_y": bus_y, "xend": array_right, "ytop": array_top}
    counts = {group: 0 for group in groups}

    # units
    for r, row in enumerate(rows):
        level = row_count - 1 - r
        y0 = level * py
        for c, key in enumerate(row):
            if key == ".":
                continue
            x0 = c * px
            dx, dy = offsets.get((c, r), (0, 0))
            w, l = size[(c, r)]
            ux, uy = x0 + dx, y0 + dy
            top_y = uy + 1000 + w
            middle_y = uy + 1000 + w // 2
            gate_left = ux + 600
            gate_x = gate_left + l // 2
            box("Activ", ux, uy + 1000, ux + 1200 + l, top_y)
            if pmos:
                box("pSD", ux - 200, uy + 800, ux + 1400 + l, top_y + 200)
            box("GatPoly", gate_left, uy + 800, gate_left + l, top_y + 700)
            box("GatPoly", gate_x - 250, top_y + 300, gate_x + 250, top_y + 700)
            box("Cont", gate_x - 80, top_y + 420, gate_x + 80, top_y + 580)
            box("Metal1", gate_x - 200, top_y + 300, gate_x + 200, top_y + 700)
            info["gates"][(c, r)] = (gate_left, uy + 1000, gate_left + l, top_y)
            source_x, drain_x = ux + 150, gate_left + l + 150      # Metal1 strips, 300 wide
            box("Cont", source_x + 70, middle_y - 80, source_x + 230, middle_y + 80)
            box("Cont", drain_x + 70, middle_y - 80, drain_x + 230, middle_y + 80)
            if key == "X":
                box("Metal1", source_x, y0 + 200, source_x + 300, top_y + 700)    # source up to the strap
                box("Metal1", source_x, top_y + 300, gate_x + 200, top_y + 700)   # gate strapped to source
                box("Metal1", drain_x, y0 + 200, drain_x + 300, top_y)            # drain to the VSS rail
                continue
            net = legend[key]
            counts[net] = counts.get(net, 0) + 1
            if source_net and unit_sources.get((c, r)) != supply:
                box("Metal1", source_x, y0 + 600, source_x + 300, top_y)
                box("Via1", source_x + 55, y0 + 655, source_x + 245, y0 + 845)
            else:
                box("Metal1", source_x, y0 + 200, source_x + 300, top_y)
            box("Metal1", drain_x, uy + 1000, drain_x + 300, top_y)

            # gate to its gate rail
            rail = y0 + rail_y + 400 * gate_list.index(unit_gates.get((c, r), gate_of[net]))
            box("Metal1", gate_x - 200, top_y + 300, gate_x + 200, rail + 300)
            box("Via1", gate_x - 95, rail + 55, gate_x + 95, rail + 245)

            # drain to its track and up to its bus
            track_x = x0 + channel_x + level * TRACK_PITCH
            box("Metal1", drain_x, middle_y - 150, track_x + 200, middle_y + 150)
            box("Via1", track_x + 5, middle_y - 95, track_x + 195, middle_y + 95)
            box("Metal2", track_x, middle_y - 150, track_x + 200, middle_y + 150)
            if (c, r) not in break_drain:
                box("Via2", track_x + 5, middle_y - 95, track_x + 195, middle_y + 95)
            bus = bus_y[net]
            box("Metal3", track_x, middle_y - 150, track_x + 200, bus + 250)
            box("Via2", track_x + 5, bus + 30, track_x + 195, bus + 220)

    # rails, spines, buses, labels
    xi1, yi1 = -2500, -800
    xi2, yi2 = array_right + 500, array_top + 300 + len(groups) * 500 + 300
    vss_left = xi1 - 300 if (ring and ring_net == supply) else -1000
    for level in range(row_count):
        y0 = level * py
        box("Metal1", vss_left, y0 + 200, array_right, y0 + 500)
        box("Metal2", -1700, y0 + rail_y, array_right, y0 + rail_y + 300)
    box("Metal1", -1000, 200, -700, (row_count - 1) * py + 500)
    vgm_bottom = yi1 - 400 if (ring and ring_net == gate_list[0]) else rail_y
    box("Metal2", -1700, vgm_bottom, -1400, (row_count - 1) * py + rail_y + 300)
    add_label(layout, "Metal1", supply, -850, 350, cell)
    add_label(layout, "Metal2", gate_list[0], -1550, rail_y + 150, cell)
    info["vss_label"] = (-850, 350)
    info["vgm_spine"] = (-1700, vgm_bottom, -1400, (row_count - 1) * py + rail_y + 300)

    # second gate net: rails above the first, spine right of the array
    if len(gate_list) > 1:
        for level in range(row_count):
            y0 = level * py
            box("Metal2", 0, y0 + rail_y + 400, array_right + 400, y0 + rail_y + 700)
        box("Metal2", array_right + 100, rail_y + 400, array_right + 400, (row_count - 1) * py + rail_y + 700)
        add_label(layout, "Metal2", gate_list[1], array_right + 250, rail_y + 550, cell)

    # source net: Metal2 rails under the units, a Metal3 spine left of the array
    if source_net:
        for level in range(row_count):
            y0 = level * py
            box("Metal2", -1200, y0 + 600, array_right, y0 + 900)
            box("Via2", -1195, y0 + 655, -1005, y0 + 845)
        box("Metal3", -1200, 600, -1000, (row_count - 1) * py + 900)
        add_label(layout, "Metal3", source_net, -1100, 750, cell)
    for group, bus in bus_y.items():
        box("Metal2", bus_left, bus, array_right, bus + 250)
        add_label(layout, "Metal2", group, bus_left + 200, bus + 125, cell)

    if tie_strips:
        for level in range(row_count):
            y0 = level * py
            box("Activ", xi1, y0 + 250, xi2, y0 + 450)
            if not pmos:
                box("pSD", xi1, y0 + 150, xi2, y0 + 550)
            for x in range(-900, array_right - 300, 1000):
                box("Cont", x, y0 + 270, x + 160, y0 + 430)

    info["ring_inner"] = (xi1, yi1, xi2, yi2)
    if ring:
        _ring(layout, top, box, (xi1, yi1, xi2, yi2), ring_cont, ring_gaps, ring_psd, ring_kind)
        if ring_net == gate_list[0]:
            box("Via1", -1645, yi1 - 395, -1455, yi1 - 205)
    info["ring_outer"] = (xi1 - RING_W, yi1 - RING_W, xi2 + RING_W, yi2 + RING_W)
    if pmos:
        box("NWell", *(value + grow for value, grow in zip(info["ring_outer"], (-500, -500, 500, 500))))
    outer = [value / 1000 for value in info["ring_outer"]] if ring_outer else None
    intent = intent_file.unit_array(cell, 0.005, {group: counts.get(group, 0) for group in groups},
                                    None if gate_nets else "VGM", supply,
                                    gate_list + groups + ([source_net] if source_net else []) + [supply],
                                    [intent_file.ring(supply, intent_kind, outer)],
                                    gate_nets=gate_of if gate_nets else None, source_net=source_net)
    return layout, intent, info


def _ring(layout, top, box, inner, with_cont, gaps, psd, kind="ptap"):
    xi1, yi1, xi2, yi2 = inner
    xo1, yo1, xo2, yo2 = xi1 - RING_W, yi1 - RING_W, xi2 + RING_W, yi2 + RING_W
    sides = {
        "bottom": db.Box(xo1, yo1, xo2, yi1),
        "top": db.Box(xo1, yi2, xo2, yo2),
        "left": db.Box(xo1, yi1, xi1, yi2),
        "right": db.Box(xi2, yi1, xo2, yi2),
    }

    def cut(side, width):
        side_box = sides[side]
        if width is None:
            return db.Box(side_box.left - 200, side_box.bottom - 200, side_box.right + 200, side_box.top + 200)
        cx, cy = side_box.center().x, side_box.center().y
        if side in ("left", "right"):
            return db.Box(side_box.left - 200, cy - width // 2, side_box.right + 200, cy - width // 2 + width)
        return db.Box(cx - width // 2, side_box.bottom - 200, cx - width // 2 + width, side_box.top + 200)

    def draw(layer, grow, key):
        region = db.Region()
        for side_box in sides.values():
            region.insert(side_box.enlarged(grow, grow))
        if key in gaps:
            side, width = gaps[key]
            gap = cut(side, width)
            if width is None:
                region = db.Region()
                for name, side_box in sides.items():
                    if name != side:
                        region.insert(side_box.enlarged(grow, grow))
            else:
                region -= db.Region(gap)
        top.shapes(layout.layer(*LAYERS[layer])).insert(region)
        return cut(*gaps[key]) if key in gaps else None

    tie_gap = draw("Activ", 0, kind)
    if kind == "ptap":
        draw("pSD", psd, kind)
    draw("Metal1", 0, "Metal1")
    if not with_cont:
        return

    # ring contacts, none in the tie gap
    for side, side_box in sides.items():
        horizontal = side in ("bottom", "top")
        length = side_box.width() if horizontal else side_box.height()
        for t in range(400, length - 400, 1000):
            if horizontal:
                cx, cy = side_box.left + t, side_box.center().y
            else:
                cx, cy = side_box.center().x, side_box.bottom + t
            contact = db.Box(cx - 80, cy - 80, cx + 80, cy + 80)
            if tie_gap is not None and tie_gap.overlaps(contact):
                continue
            box("Cont", contact.left, contact.bottom, contact.right, contact.top)


def write(layout, path):
    layout.write(str(path))
    return path
