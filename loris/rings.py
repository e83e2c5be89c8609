"""Guard rings and substrate-tie strips.

A p+ ring (Activ AND pSD, contacted, covered by Metal1) ties the substrate to VSS
around NMOS; an n+ ring in NWell ties it to VDD around PMOS (drawn when the first
PMOS structure needs it). Contacts are spaced so that no tie Activ extends more than
LU.d1 beyond a contact (layout rules, section 7.2.2).
"""

from . import pdk

# tie Activ width: a contact with Cnt.c and 30 nm margin on both sides
TIE_W = pdk.snap(pdk.RULES["Cnt.a"] + 2 * (pdk.RULES["Cnt.c"] + 0.03))
PSD_ENC = 0.10    # pSD over tie Activ (pSD.c1 needs 0.03)
CONT_PITCH = 0.50  # along a tie; Cnt.b 0.18 between contacts
NW_ENC = pdk.RULES["NW.e1"]  # NWell over an n+ tie inside ThickGateOx
KINDS = ("ptap", "ntap")
WELLS = ("cover", "band")


def tie_strip(cv, x1, y1, x2, y2, kind="ptap"):
    """A straight contacted tie, the axis-aligned box (x1, y1)-(x2, y2); contacts on
    its centre line. ptap: p+ (pSD) substrate tie; ntap: n+ tie (no pSD), whose NWell
    the caller draws (guard_ring does)."""
    if kind not in KINDS:
        raise ValueError(f"unknown tie kind {kind!r}: loris draws {', '.join(KINDS)}")
    cv.box("Activ", x1, y1, x2, y2)
    cv.box("Metal1", x1, y1, x2, y2)
    if kind == "ptap":
        cv.box("Substrate", x1, y1, x2, y2)
        e = PSD_ENC
        cv.box("pSD", x1 - e, y1 - e, x2 + e, y2 + e)
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    c0 = TIE_W / 2  # first contact as far from the end as from the sides
    n = max(1, int((length - 2 * c0) // CONT_PITCH) + 1)
    step = (length - 2 * c0) / (n - 1) if n > 1 else 0.0
    for i in range(n):
        t = c0 + i * step
        if horizontal:
            cv.contact(pdk.snap(x1 + t), pdk.snap((y1 + y2) / 2))
        else:
            cv.contact(pdk.snap((x1 + x2) / 2), pdk.snap(y1 + t))


def guard_ring(cv, x1, y1, x2, y2, supply="VSS", kind="ptap", width=TIE_W, well="cover"):
    """A closed tie ring whose inner edge is the box (x1, y1)-(x2, y2).
    Returns the outer box (of the tie Activ) and labels the ring's Metal1 with `supply`.
    An ntap ring (n+ to VDD around PMOS) also gets NWell, NW_ENC beyond the ring's outer
    edge: with well="cover" one NWell over the ring and all it encloses, with
    well="band" only a band under the ring (NW_ENC inside its inner edge too), so that
    wells of other nets can sit inside."""
    if well not in WELLS:
        raise ValueError(f"unknown ring well {well!r}: loris draws {', '.join(WELLS)}")
    w = width
    X1, Y1, X2, Y2 = x1 - w, y1 - w, x2 + w, y2 + w
    tie_strip(cv, X1, Y1, X2, y1, kind)            # bottom
    tie_strip(cv, X1, y2, X2, Y2, kind)            # top
    tie_strip(cv, X1, y1, x1, y2, kind)            # left
    tie_strip(cv, x2, y1, X2, y2, kind)            # right
    lx, ly = pdk.snap((X1 + X2) / 2), pdk.snap((Y2 + y2) / 2)
    cv.label("Metal1", supply, lx, ly, pin_box=(lx - 0.5, y2, lx + 0.5, Y2))
    if kind == "ntap":
        e = NW_ENC
        if well == "cover":
            cv.box("NWell", X1 - e, Y1 - e, X2 + e, Y2 + e)
        else:
            cv.box("NWell", X1 - e, Y1 - e, X2 + e, y1 + e)
            cv.box("NWell", X1 - e, y2 - e, X2 + e, Y2 + e)
            cv.box("NWell", X1 - e, y1 + e, x1 + e, y2 - e)
            cv.box("NWell", x2 - e, y1 + e, X2 + e, y2 - e)
    return X1, Y1, X2, Y2
