"""SG13G2 facts that drawing needs: layers, and the grid and rules read from the kit."""

import functools
import json
import os

KIT = "ihp-sg13g2"
KITS = (KIT,)

# database unit of every GDS loris writes (1 nm)
DBU = 0.001

# (layer, datatype) from the kit's KLayout layer properties (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}

# metals that carry nets, bottom up, and the via below each
METALS = ("Metal1", "Metal2", "Metal3")
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2"}


class KitError(RuntimeError):
    pass


def kit_path():
    """The kit's KLayout folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set: loris needs the {KIT} kit under it")
    path = os.path.join(root, KIT, "libs.tech", "klayout")
    if not os.path.isdir(path):
        raise KitError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def tech_file():
    return os.path.join(kit_path(), "python", "sg13g2_pycell_lib", "sg13g2_tech.json")


def read_tech(path):
    """The technology parameters (techParams) of the kit's PCells."""
    try:
        with open(path) as handle:
            params = json.load(handle)["techParams"]
    except OSError as error:
        raise KitError(f"cannot read the kit's technology file {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise KitError(f"{path} holds no techParams table") from None
    if not isinstance(params, dict):
        raise KitError(f"{path} holds no techParams table")
    return params


@functools.cache
def tech():
    return read_tech(tech_file())


def param(key):
    params = tech()
    if key not in params:
        raise KitError(f"the kit's technology file {tech_file()} has no {key}")
    return params[key]


class Rules:
    """Drawing rules by their names in "SG13G2 Layout Rules" (M1.b), in um; the
    technology file spells them with an underscore (M1_b)."""

    def __getitem__(self, name):
        value = param(name.replace(".", "_"))
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"rule {name} in the kit's technology file is {value!r}, not a length")
        return value


RULES = Rules()


def __getattr__(name):
    if name == "GRID":
        return param("grid")
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def snap(value):
    """Round a length in um to the drawing grid."""
    grid = param("grid")
    return round(round(value / grid) * grid, 6)


def on_grid(value):
    grid = param("grid")
    return abs(value / grid - round(value / grid)) < 1e-6


def check_kit(kit):
    """Refuse any kit but the one whose rules loris reads."""
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}: loris draws only for {', '.join(KITS)}")
    return kit
