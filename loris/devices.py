"""The kit's SG13_dev PCells in plain klayout.db."""

import atexit
import collections
import functools
import os
import shutil
import sys
import tempfile

import klayout.db as db

from . import pdk

# loris name -> (PCell name in SG13_dev, SPICE model)
DEVICES = {
    "sg13_hv_nmos": ("nmosHV", "sg13_hv_nmos"),
    "sg13_hv_pmos": ("pmosHV", "sg13_hv_pmos"),
    "rppd": ("rppd", "rppd"),
    "rhigh": ("rhigh", "rhigh"),
    "ptap1": ("ptap1", None),
    "ntap1": ("ntap1", None),
}

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rhigh")

# PCell parameters given in um; the others (ng, b) are counts
LENGTHS = ("w", "l", "ws", "ps")

_LIBRARY = None


def library():
    """Load SG13_dev once and return it."""
    global _LIBRARY
    if _LIBRARY is not None:
        return _LIBRARY
    loaded = db.Library.library_by_name("SG13_dev")
    if loaded is None:
        base = pdk.kit_path()
        # the kit's library imports pya, KLayout's application module; klayout.db has
        # the same API
        sys.modules.setdefault("pya", db)
        for folder in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
            path = os.path.join(base, folder)
            if path not in sys.path:
                sys.path.insert(0, path)
        # load through a temporary folder of our own: the kit's library writes each
        # preprocessed PCell module to a fixed name there (<module>_pre.py) and deletes
        # it, so builds running at once would delete each other's files
        private = tempfile.mkdtemp(prefix="loris-pcells-")
        atexit.register(shutil.rmtree, private, True)
        saved, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            tempfile.tempdir = saved
        loaded = db.Library.library_by_name("SG13_dev")
    if loaded is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not load")
    _LIBRARY = loaded
    return loaded


def um(value):
    """A length in um as the kit's string parameter ('5u', not 5e-6)."""
    return f"{pdk.snap(value):g}u"


def pcell(layout, device, kit=pdk.KIT, **params):
    """A PCell variant of `device` in `layout`; lengths in um become the kit's strings,
    counts such as b (a resistor's bends) plain numbers."""
    pdk.check_kit(kit)
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}: loris knows {', '.join(sorted(DEVICES))}")
    library()
    name = DEVICES[device][0]
    strings = {k: (v if isinstance(v, str) else um(v) if k in LENGTHS else str(v))
               for k, v in params.items()}
    if layout.technology_name != "sg13g2":
        layout.technology_name = "sg13g2"
    cell = layout.create_cell(name, "SG13_dev", strings)
    if cell is None:
        raise RuntimeError(f"SG13_dev did not draw {name} with {strings}")
    return cell


Outline = collections.namedtuple("Outline", "activ gate source drain")


@functools.cache
def outline(device, w, l):
    """Activ, gate poly and the source (left) and drain (right) Metal1 pins of the
    one-finger PCell variant, as boxes in um in its own frame, read from the variant."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    cell = pcell(layout, device, w=w, l=l, ng="1")

    def boxes(name):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()
        return sorted((polygon.bbox().to_dtype(pdk.DBU) for polygon in region.each()),
                      key=lambda box: box.left)

    pins, activ, gate = boxes("Metal1"), boxes("Activ"), boxes("GatPoly")
    if len(pins) != 2 or len(activ) != 1 or len(gate) != 1:
        raise RuntimeError(f"{DEVICES[device][0]} drew {len(activ)} Activ, {len(gate)} gate and "
                           f"{len(pins)} Metal1 shapes, not one transistor with source and drain")
    return Outline(activ[0], gate[0], *pins)


def from_um(text):
    """A length from the kit's string form ('0.30u') in um."""
    try:
        if text.endswith("u"):
            return float(text[:-1])
    except (AttributeError, ValueError):
        pass
    raise pdk.KitError(f"{text!r} is no length in um")


def min_size(device):
    """The PCell's smallest W and L in um (nmosHV_minW and friends in the kit's technology
    file); below them the PCell silently draws the minimum instead."""
    name = DEVICES[device][0]
    return from_um(pdk.param(name + "_minW")), from_um(pdk.param(name + "_minL"))


def check_size(device, w, l):
    """Refuse a MOS W/L that the kit's PCell would not draw as asked."""
    if device not in MOS:
        raise ValueError(f"unknown device {device!r}: loris sizes {', '.join(MOS)}")
    wmin, lmin = min_size(device)
    if not (pdk.on_grid(w) and pdk.on_grid(l)):
        raise ValueError(f"W/L = {w}/{l} um is off the {pdk.GRID} um grid")
    if w < wmin - 1e-9 or l < lmin - 1e-9:
        raise ValueError(f"W/L = {w:g}/{l:g} um is below the kit's minimum {wmin:g}/{lmin:g} um "
                         f"for {device}")
    return pdk.snap(w), pdk.snap(l)


def model(device):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}")
    return DEVICES[device][1]
