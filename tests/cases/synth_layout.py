"""Small synthetic unit arrays for the tests of loris.checks, drawn with plain
klayout.db boxes (no PCells), in nm (dbu 1 nm), on the loris layers (loris.pdk).

These are topology fixtures, not DRC-clean cells. A slot holds one unit:

    Activ 1200+L wide and W tall; GatPoly strip L wide across it (gate L x W), with a
    contacted poly pad above; one Cont per diffusion under a Metal1 strip.
    Source (left) Metal1 runs down to the row's VSS rail (Metal1).
    Active unit: gate pad Metal1 up to the row's VGM rail (Metal2) with a Via1; drain
    Metal1 right into the column's channel, Via1 + Metal2 pad + Via2 to a Metal3 track
    of its own (one per row) that climbs to its group's Metal2 bus above the array.
    Dummy: gate pad strapped to the source; drain Metal1 down to the VSS rail.

VSS rails join a Metal1 spine (label VSS), VGM rails a Metal2 spine (label VGM), group
buses carry their net's label on Metal2. A ptap guard ring (Activ, pSD, Cont, Metal1)
encloses everything and joins the VSS rails on the left.

build(rows, ...) -> (layout, intent, info). `rows` are strings, top row first, one
character per slot: '.' empty slot, 'X' dummy, any other character a group key mapped
to its net by `legend`. Slots are addressed (col, row) with row counted from the top,
as in `rows`.

Faults, for the tests:
    offsets      {(c, r): (dx, dy)} move a unit (with its gate, diffusions, contacts)
    sizes        {(c, r): (W, L)} another gate size for one unit
    ring         False: no guard ring
    ring_net     "VSS" (default), "VGM" (ring tied to the VGM spine) or None (floating)
    ring_cont    False: no contacts on the ring (tie not joined to its Metal1)
    ring_gaps    {"ptap" | "Metal1": (side, width)}: cut a slit of `width` nm across the
                 middle of side 'left'|'right'|'bottom'|'top'; width None deletes the side
    ring_psd     pSD enclosure of the ring's Activ, nm (default 100)
    ring_outer   True: the intent's ring carries "outer", the ring's drawn outer box (um)
    tie_strips   True: a contacted ptap strip under every VSS rail, joined to the ring
    break_drain  {(c, r)}: no Via2 on that unit's drain landing (drain floats)
"""

import klayout.db as db

from loris.pdk import LAYERS

LEGEND = {"A": "D1", "B": "D2", "C": "D4", "D": "D8", "R": "DR"}

RING_W = 600
TRACK_PITCH = 350


def _boxes(ly, top):
    idx = {}

    def box(layer, x1, y1, x2, y2):
        if layer not in idx:
            idx[layer] = ly.layer(*LAYERS[layer])
        top.shapes(idx[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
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
        li = layout.layer(*LAYERS[metal + ".text"])
        for s in list(top.shapes(li).each(db.Shapes.STexts)):
            if s.text.string == name:
                top.shapes(li).erase(s)


def build(rows, legend=None, *, W=2000, L=500, pitch=None, offsets=None, sizes=None,
          ring=True, ring_net="VSS", ring_cont=True, ring_gaps=None, ring_psd=100, ring_outer=False, tie_strips=False,
          break_drain=(), cell="master_array", group_order=None):
    legend = dict(LEGEND if legend is None else legend)
    offsets, sizes, ring_gaps = offsets or {}, sizes or {}, ring_gaps or {}
    ny, nx = len(rows), len(rows[0])
    assert all(len(r) == nx for r in rows)
    size = {}
    for r, row in enumerate(rows):
        for c, ch in enumerate(row):
            if ch != ".":
                size[(c, r)] = sizes.get((c, r), (W, L))
    wmax = max(w for w, _ in size.values())
    lmax = max(l for _, l in size.values())
    zv = 1000 + wmax + 800                       # VGM rail bottom, slot-relative
    ch0 = 1200 + lmax + 400                      # first channel track, slot-relative
    if pitch is None:
        px = ch0 + ny * TRACK_PITCH + 400
        py = zv + 800
    else:
        px, py = pitch
    assert px >= ch0 + ny * TRACK_PITCH + 200 and py >= zv + 800
    groups = []
    for row in rows:
        for ch in row:
            if ch not in ".X" and legend[ch] not in groups:
                groups.append(legend[ch])
    if group_order:
        groups = list(group_order)
    ytop = ny * py
    bus_y = {g: ytop + 300 + k * 500 for k, g in enumerate(groups)}
    xend = nx * px
    xb0 = -500

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    box = _boxes(ly, top)
    info = {"gates": {}, "pitch": (px, py), "bus_y": bus_y, "xend": xend, "ytop": ytop}
    counts = {g: 0 for g in groups}

    for r, row in enumerate(rows):
        yb = ny - 1 - r
        y0 = yb * py
        for c, ch in enumerate(row):
            if ch == ".":
                continue
            x0 = c * px
            dx, dy = offsets.get((c, r), (0, 0))
            w, l = size[(c, r)]
            ux, uy = x0 + dx, y0 + dy
            top_y = uy + 1000 + w
            ym = uy + 1000 + w // 2
            gx0 = ux + 600
            gc = gx0 + l // 2
            box("Activ", ux, uy + 1000, ux + 1200 + l, top_y)
            box("GatPoly", gx0, uy + 800, gx0 + l, top_y + 700)
            box("GatPoly", gc - 250, top_y + 300, gc + 250, top_y + 700)
            box("Cont", gc - 80, top_y + 420, gc + 80, top_y + 580)
            box("Metal1", gc - 200, top_y + 300, gc + 200, top_y + 700)
            info["gates"][(c, r)] = (gx0, uy + 1000, gx0 + l, top_y)
            xs, xd = ux + 150, gx0 + l + 150          # Metal1 strips, 300 wide
            box("Cont", xs + 70, ym - 80, xs + 230, ym + 80)
            box("Cont", xd + 70, ym - 80, xd + 230, ym + 80)
            if ch == "X":
                box("Metal1", xs, y0 + 200, xs + 300, top_y + 700)     # source, up to the strap
                box("Metal1", xs, top_y + 300, gc + 200, top_y + 700)  # gate strapped to source
                box("Metal1", xd, y0 + 200, xd + 300, top_y)           # drain to VSS rail
                continue
            net = legend[ch]
            counts[net] = counts.get(net, 0) + 1
            box("Metal1", xs, y0 + 200, xs + 300, top_y)
            box("Metal1", xd, uy + 1000, xd + 300, top_y)
            # gate to the VGM rail
            box("Metal1", gc - 200, top_y + 300, gc + 200, y0 + zv + 300)
            box("Via1", gc - 95, y0 + zv + 55, gc + 95, y0 + zv + 245)
            # drain to its track and up to its bus
            tx = x0 + ch0 + yb * TRACK_PITCH
            box("Metal1", xd, ym - 150, tx + 200, ym + 150)
            box("Via1", tx + 5, ym - 95, tx + 195, ym + 95)
            box("Metal2", tx, ym - 150, tx + 200, ym + 150)
            if (c, r) not in break_drain:
                box("Via2", tx + 5, ym - 95, tx + 195, ym + 95)
            by = bus_y[net]
            box("Metal3", tx, ym - 150, tx + 200, by + 250)
            box("Via2", tx + 5, by + 30, tx + 195, by + 220)

    # rails, spines, buses, labels
    xi1, yi1 = -2500, -800
    xi2, yi2 = xend + 500, ytop + 300 + len(groups) * 500 + 300
    vss_x0 = xi1 - 300 if (ring and ring_net == "VSS") else -1000
    for yb in range(ny):
        y0 = yb * py
        box("Metal1", vss_x0, y0 + 200, xend, y0 + 500)
        box("Metal2", -1700, y0 + zv, xend, y0 + zv + 300)
    box("Metal1", -1000, 200, -700, (ny - 1) * py + 500)
    vgm_bot = yi1 - 400 if (ring and ring_net == "VGM") else zv
    box("Metal2", -1700, vgm_bot, -1400, (ny - 1) * py + zv + 300)
    add_label(ly, "Metal1", "VSS", -850, 350, cell)
    add_label(ly, "Metal2", "VGM", -1550, zv + 150, cell)
    info["vss_label"] = (-850, 350)
    info["vgm_spine"] = (-1700, vgm_bot, -1400, (ny - 1) * py + zv + 300)
    for g, by in bus_y.items():
        box("Metal2", xb0, by, xend, by + 250)
        add_label(ly, "Metal2", g, xb0 + 200, by + 125, cell)

    if tie_strips:
        for yb in range(ny):
            y0 = yb * py
            box("Activ", xi1, y0 + 250, xi2, y0 + 450)
            box("pSD", xi1, y0 + 150, xi2, y0 + 550)
            for x in range(-900, xend - 300, 1000):
                box("Cont", x, y0 + 270, x + 160, y0 + 430)

    info["ring_inner"] = (xi1, yi1, xi2, yi2)
    if ring:
        _ring(ly, top, box, (xi1, yi1, xi2, yi2), ring_cont, ring_gaps, ring_psd)
        if ring_net == "VGM":
            box("Via1", -1645, yi1 - 395, -1455, yi1 - 205)
    intent = {
        "cell": cell, "grid": 0.005,
        "groups": {g: counts.get(g, 0) for g in groups},
        "gate_net": "VGM", "dummy_net": "VSS",
        "nets": ["VGM"] + groups + ["VSS"],
        "rings": [{"supply": "VSS", "kind": "ptap"}],
    }
    info["ring_outer"] = (xi1 - RING_W, yi1 - RING_W, xi2 + RING_W, yi2 + RING_W)
    if ring_outer:
        intent["rings"][0]["outer"] = [v / 1000 for v in info["ring_outer"]]
    return ly, intent, info


def _ring(ly, top, box, inner, with_cont, gaps, psd):
    xi1, yi1, xi2, yi2 = inner
    w = RING_W
    xo1, yo1, xo2, yo2 = xi1 - w, yi1 - w, xi2 + w, yi2 + w
    sides = {
        "bottom": db.Box(xo1, yo1, xo2, yi1),
        "top": db.Box(xo1, yi2, xo2, yo2),
        "left": db.Box(xo1, yi1, xi1, yi2),
        "right": db.Box(xi2, yi1, xo2, yi2),
    }

    def cut(side, width):
        b = sides[side]
        if width is None:
            return db.Box(b.left - 200, b.bottom - 200, b.right + 200, b.top + 200)
        cx, cy = b.center().x, b.center().y
        if side in ("left", "right"):
            return db.Box(b.left - 200, cy - width // 2, b.right + 200, cy - width // 2 + width)
        return db.Box(cx - width // 2, b.bottom - 200, cx - width // 2 + width, b.top + 200)

    def draw(layer, grow, key):
        reg = db.Region()
        for b in sides.values():
            reg.insert(b.enlarged(grow, grow))
        if key in gaps:
            side, width = gaps[key]
            g = cut(side, width)
            if width is None:
                reg = db.Region()
                for s, b in sides.items():
                    if s != side:
                        reg.insert(b.enlarged(grow, grow))
            else:
                reg -= db.Region(g)
        top.shapes(ly.layer(*LAYERS[layer])).insert(reg)
        return cut(*gaps[key]) if key in gaps else None

    tie_gap = draw("Activ", 0, "ptap")
    draw("pSD", psd, "ptap")
    draw("Metal1", 0, "Metal1")
    if not with_cont:
        return
    for side, b in sides.items():
        horizontal = side in ("bottom", "top")
        length = b.width() if horizontal else b.height()
        for t in range(400, length - 400, 1000):
            if horizontal:
                cx, cy = b.left + t, b.center().y
            else:
                cx, cy = b.center().x, b.bottom + t
            cb = db.Box(cx - 80, cy - 80, cx + 80, cy + 80)
            if tie_gap is not None and tie_gap.overlaps(cb):
                continue
            box("Cont", cb.left, cb.bottom, cb.right, cb.top)


def write(layout, path):
    layout.write(str(path))
    return path
