"""The kit's SG13_dev PCells, loaded into plain klayout.db with string parameters.

The IHP PCell library is written against KLayout's application module `pya`; in a
standalone Python the same API is `klayout.db`, so it is registered under that name
before the library is imported. Parameters are given as strings, as the kit expects
('5u', not 5e-6).
"""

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
    "ptap1": ("ptap1", None),
    "ntap1": ("ntap1", None),
}

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

_LIB = None


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: loris needs the ihp-sg13g2 kit under it")
    path = os.path.join(root, pdk.KIT, "libs.tech", "klayout")
    if not os.path.isdir(path):
        raise RuntimeError(f"kit {pdk.KIT} not found under PDK_ROOT={root}")
    return path


def library():
    """Load SG13_dev once and return it."""
    global _LIB
    if _LIB is not None:
        return _LIB
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        base = kit_path()
        sys.modules.setdefault("pya", db)
        for sub in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
            p = os.path.join(base, sub)
            if p not in sys.path:
                sys.path.insert(0, p)
        # The kit's library writes each preprocessed PCell module to a fixed name in the
        # temporary folder (<module>_pre.py) and deletes it; two builds at once (signoff's
        # faults run in parallel) would delete each other's files. Each process loads it
        # through a temporary folder of its own.
        private = tempfile.mkdtemp(prefix="loris-pcells-")
        atexit.register(shutil.rmtree, private, True)
        saved, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            tempfile.tempdir = saved
        lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not load")
    _LIB = lib
    return lib


def um(value):
    """A length in um as the kit's string parameter ('5u')."""
    v = pdk.snap(value)
    return f"{v:g}u"


def pcell(layout, device, kit=pdk.KIT, **params):
    """A PCell variant of `device` in `layout`, with string parameters.

    Unknown devices and kits are refused with a clear error.
    """
    pdk.check_kit(kit)
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}: loris knows {', '.join(sorted(DEVICES))}")
    library()
    name = DEVICES[device][0]
    sparams = {k: (v if isinstance(v, str) else um(v) if k in ("w", "l", "b", "ws") else str(v))
               for k, v in params.items()}
    if layout.technology_name != "sg13g2":
        layout.technology_name = "sg13g2"
    cell = layout.create_cell(name, "SG13_dev", sparams)
    if cell is None:
        raise RuntimeError(f"SG13_dev did not draw {name} with {sparams}")
    return cell


Outline = collections.namedtuple("Outline", "activ gate source drain")


@functools.cache
def outline(device, w, l):
    """Activ, gate poly and the source (left) and drain (right) Metal1 pins of the
    one-finger PCell variant, as boxes in um in its own frame, read from the variant."""
    layout = db.Layout()
    layout.dbu = pdk.DBU
    cell = pcell(layout, device, w=w, l=l, ng="1")

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name])))

    pins = sorted((p.bbox().to_dtype(pdk.DBU) for p in region("Metal1").merged().each()),
                  key=lambda box: box.left)
    if len(pins) != 2:
        raise RuntimeError(f"{DEVICES[device][0]} drew {len(pins)} Metal1 pins, not a source and a drain")
    return Outline(region("Activ").bbox().to_dtype(pdk.DBU), region("GatPoly").bbox().to_dtype(pdk.DBU),
                   *pins)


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
