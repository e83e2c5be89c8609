"""Guard rings and tie strips: p+ to the substrate, n+ in NWell."""

from . import pdk

# tie Activ width: a contact with Cnt.c and 30 nm margin on both sides
TIE_W = pdk.snap(pdk.RULES["Cnt.a"] + 2 * (pdk.RULES["Cnt.c"] + 0.03))
PSD_ENC = 0.10    # pSD over tie Activ (pSD.c1 needs 0.03)
CONT_PITCH = 0.50  # along a tie; Cnt.b 0.18 between contacts
NW_ENC = pdk.RULES["NW.e1"]  # NWell over an n+ tie inside ThickGateOx
KINDS = ("ptap", "ntap")
WELLS = ("cover", "band")


def tie_strip(canvas, x1, y1, x2, y2, kind="ptap"):
    """A straight tie on the box (x1, y1)-(x2, y2), contacts on its centre line. An ntap
    strip gets no well; the caller draws it."""
    if kind not in KINDS:
        raise ValueError(f"unknown tie kind {kind!r}: loris draws {', '.join(KINDS)}")
    canvas.box("Activ", x1, y1, x2, y2)
    canvas.box("Metal1", x1, y1, x2, y2)
    if kind == "ptap":
        canvas.box("Substrate", x1, y1, x2, y2)
        e = PSD_ENC
        canvas.box("pSD", x1 - e, y1 - e, x2 + e, y2 + e)
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    first = TIE_W / 2  # as far from the end as from the sides
    count = max(1, int((length - 2 * first) // CONT_PITCH) + 1)
    step = (length - 2 * first) / (count - 1) if count > 1 else 0.0
    for i in range(count):
        along = first + i * step
        if horizontal:
            canvas.contact(pdk.snap(x1 + along), pdk.snap((y1 + y2) / 2))
        else:
            canvas.contact(pdk.snap((x1 + x2) / 2), pdk.snap(y1 + along))


def guard_ring(canvas, x1, y1, x2, y2, supply="VSS", kind="ptap", width=TIE_W, well="cover",
               label=True):
    """A closed tie ring whose inner edge is the box (x1, y1)-(x2, y2), its Metal1
    labelled `supply` with a pin unless label is false; returns its outer box. An ntap
    ring also gets NWell, NW_ENC beyond its outer edge: over the ring and all it encloses
    (well="cover"), or a band NW_ENC past both ring edges (well="band"), so that wells of
    other nets can sit inside."""
    if well not in WELLS:
        raise ValueError(f"unknown ring well {well!r}: loris draws {', '.join(WELLS)}")
    w = width
    X1, Y1, X2, Y2 = x1 - w, y1 - w, x2 + w, y2 + w
    tie_strip(canvas, X1, Y1, X2, y1, kind)            # bottom
    tie_strip(canvas, X1, y2, X2, Y2, kind)            # top
    tie_strip(canvas, X1, y1, x1, y2, kind)            # left
    tie_strip(canvas, x2, y1, X2, y2, kind)            # right
    if label:
        label_x, label_y = pdk.snap((X1 + X2) / 2), pdk.snap((Y2 + y2) / 2)
        canvas.label("Metal1", supply, label_x, label_y,
                     pin_box=(label_x - 0.5, y2, label_x + 0.5, Y2))
    if kind == "ntap":
        e = NW_ENC
        if well == "cover":
            canvas.box("NWell", X1 - e, Y1 - e, X2 + e, Y2 + e)
        else:
            canvas.box("NWell", X1 - e, Y1 - e, X2 + e, y1 + e)
            canvas.box("NWell", X1 - e, y2 - e, X2 + e, Y2 + e)
            canvas.box("NWell", X1 - e, y1 + e, x1 + e, y2 - e)
            canvas.box("NWell", x2 - e, y1 + e, X2 + e, y2 - e)
    return X1, Y1, X2, Y2
