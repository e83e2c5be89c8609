"""Pelgrom mismatch of master units, groups of units and group-to-replica ratios, in percent."""

import math
import os
import re
from dataclasses import dataclass

from . import files

PARAM_FILE = "sg13g2_moshv_mismatch.lib"
MODEL_FILE = "sg13g2_moshv_mod_mismatch.lib"
REPLICA_UNITS = 4

# kit parameter prefix by device
_PREFIX = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitFileError(ValueError):
    """A kit mismatch file is missing, or does not say what this model assumes."""


@dataclass(frozen=True)
class Coefficients:
    """One-sigma mismatch coefficients of one device, as the kit gives them."""
    device: str
    a_vt: float      # V um: sigma(VT) = a_vt / sqrt(W L / um2)
    a_beta: float    # relative um: sigma(beta)/beta = a_beta / sqrt(W L / um2)
    sigma_w: float   # um, per device
    sigma_l: float   # um, per device


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitFileError("PDK_ROOT is not set: the kit's mismatch files are read from under it")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")


def read_kit_file(path):
    return files.read_text(path, KitFileError)


def kit_coefficients(device="sg13_hv_nmos", folder=None):
    """Coefficients of `device` read from the kit's two mismatch files in `folder`.

    The parameter file gives the numbers. The model file must apply delvto and factuo divided
    by sqrt(m*l*w*1e12) and w, l unscaled, or unit_sigma_pct's Pelgrom form would not be the kit's.
    """
    if device not in _PREFIX:
        raise KeyError(f"no mismatch model for device {device!r}")
    folder = folder or models_dir()
    prefix = _PREFIX[device]
    text = read_kit_file(os.path.join(folder, PARAM_FILE))
    params = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        key = f"{prefix}_{name}_mm"
        found = re.findall(rf"(?im)^[ \t]*\.param[ \t]+{key}[ \t]*=[ \t]*(\S+)[ \t]*$", text)
        if len(found) != 1:
            raise KitFileError(f"{PARAM_FILE}: expected one '.param {key} = number', found {len(found)}")
        if not re.fullmatch(_NUMBER, found[0]):
            raise KitFileError(f"{PARAM_FILE}: {key} = {found[0]!r} is not a number")
        value = float(found[0])
        if not 0 < value < 1:
            raise KitFileError(f"{PARAM_FILE}: {key} = {value} is outside (0, 1)")
        params[name] = value
    model = re.sub(r"\s+", "", read_kit_file(os.path.join(folder, MODEL_FILE)))
    area = "/sqrt(m*l*w*1e12)"
    wanted = [f"delvto='agauss(0,{prefix}_delvto_mm{area},", f"factuo='agauss(1,{prefix}_factuo_mm{area},",
              f"w='agauss(w,{prefix}_dw_mm,", f"l='agauss(l,{prefix}_dl_mm,"]
    for form in wanted:
        if form not in model:
            raise KitFileError(f"{MODEL_FILE}: no {form}...: the kit applies {device} mismatch otherwise")
    return Coefficients(device, params["delvto"], params["factuo"], params["dw"] * 1e6, params["dl"] * 1e6)


def unit_sigma_pct(w_um, l_um, gm_id, coeffs):
    """sigma(I)/I of one saturated unit, in %. gm_id in 1/V, at the unit's operating point."""
    if w_um <= 0 or l_um <= 0 or gm_id <= 0:
        raise ValueError("W, L and gm/Id must be positive")
    area = w_um * l_um
    pelgrom = math.hypot(gm_id * coeffs.a_vt, coeffs.a_beta) / math.sqrt(area)
    return 100 * math.sqrt(pelgrom ** 2 + (coeffs.sigma_w / w_um) ** 2 + (coeffs.sigma_l / l_um) ** 2)


def group_sigma_pct(k, w_um, l_um, gm_id, coeffs):
    """sigma of the current of a group of k units, relative, in %."""
    if k < 1:
        raise ValueError("a group has at least one unit")
    return unit_sigma_pct(w_um, l_um, gm_id, coeffs) / math.sqrt(k)


def ratio_sigma_pct(k, w_um, l_um, gm_id, coeffs, replica=REPLICA_UNITS):
    """sigma of I(group k) / I(replica of `replica` units), relative, in %."""
    if k < 1 or replica < 1:
        raise ValueError("a group and the replica have at least one unit")
    return unit_sigma_pct(w_um, l_um, gm_id, coeffs) * math.sqrt(1 / k + 1 / replica)
