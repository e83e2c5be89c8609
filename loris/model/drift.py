"""Temperature drift of the reference current I_REF = V_REF / R_R, from the kit's resistor models."""

import math
import os
import re
from dataclasses import dataclass

from loris.model.mismatch import KitFileError, models_dir, read_kit_file

MODEL_FILE = "resistors_mod.lib"
CORNER_FILE = "cornerRES.lib"
DEVICES = ("rppd", "rhigh")
RES_CORNERS = ("typ", "bcs", "wcs")
TEMPERATURES = (-40.0, 27.0, 125.0)

V_REF = 1.2
I_MASTER = 3.2e-6
R_NOMINAL = V_REF / I_MASTER

# r3_cmc terms this model leaves out, refused when set
_UNMODELLED = ("tc1l", "tc2l", "tc1w", "tc2w", "tc1wl", "tc2wl", "xl", "xlw", "rcw", "nwxw", "wexw",
               "fdxwinf", "scale", "shrink", "sw_lin")
_UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_NUMBER = r"[-+]?" + _UNSIGNED
_PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s=]+)")


@dataclass(frozen=True)
class Resistor:
    """One kit resistor as its subcircuit and r3_cmc card define it (lengths in um)."""
    name: str
    sheet: dict          # res corner -> Ohm/square
    width_offset: float  # subcircuit weff = w + width_offset
    model_xw: float      # r3_cmc width offset, added to the subcircuit's weff
    head_spec: float     # rzspec, Ohm um: each contact head is head_spec / w
    kappa: float
    bend_space: float    # ps
    tc1: float
    tc2: float
    tc1rc: float
    tc2rc: float
    tnom: float


@dataclass(frozen=True)
class Segment:
    device: str
    w: float
    l: float
    count: int = 1
    bends: int = 0


@dataclass(frozen=True)
class Geometry:
    segments: tuple

    def describe(self):
        return ", ".join(f"{s.count} x {s.device} {s.w:g}/{s.l:.3f} um" for s in self.segments if s.count)


def _statements(text):
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def _pairs(statement, where):
    found = {}
    for key, value in _PAIR.findall(statement):
        key = key.lower()
        if key in found:
            raise KitFileError(f"{where}: {key} given twice")
        found[key] = value.strip("'")
    return found


def _number(pairs, key, where, low, high, default=None):
    if key not in pairs:
        if default is None:
            raise KitFileError(f"{where}: no {key}")
        return default
    if not re.fullmatch(_NUMBER, pairs[key]):
        raise KitFileError(f"{where}: {key} = {pairs[key]!r} is not a number")
    value = float(pairs[key])
    if not low <= value <= high:
        raise KitFileError(f"{where}: {key} = {value} is outside [{low}, {high}]")
    return value


def _expect(pairs, key, form, where):
    if re.sub(r"\s+", "", pairs.get(key, "")).lower() != form:
        raise KitFileError(f"{where}: {key} is {pairs.get(key)!r}, this model needs {form}")


def _block(statements, opener, closer, name, where):
    starts = [i for i, s in enumerate(statements) if re.match(rf"(?i){opener}\s+{name}(\s|$)", s)]
    ends = [i for i, s in enumerate(statements) if re.fullmatch(rf"(?i){closer}\s+{name}", s)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise KitFileError(f"{where}: expected one block {opener} {name} ... {closer} {name}")
    return statements[starts[0]:ends[0] + 1]


def _sheets(folder):
    where = CORNER_FILE
    statements = _statements(read_kit_file(os.path.join(folder, CORNER_FILE)))
    sheets = {device: {} for device in DEVICES}
    for corner in RES_CORNERS:
        block = _block(statements, ".lib", ".endl", f"res_{corner}", where)
        if not any(re.fullmatch(rf"(?i)\.include\s+{re.escape(MODEL_FILE)}", s) for s in block):
            raise KitFileError(f"{where}: res_{corner} does not include {MODEL_FILE}")
        params = {}
        for statement in block:
            if statement.lower().startswith(".param"):
                for key, value in _pairs(statement[6:], f"{where} res_{corner}").items():
                    if key in params:
                        raise KitFileError(f"{where} res_{corner}: {key} given twice")
                    params[key] = value
        for device in DEVICES:
            sheets[device][corner] = _number(params, f"rsh_{device}", f"{where} res_{corner}", 1.0, 1e5)
    return sheets


def _resistor(statements, device, sheet):
    where = f"{MODEL_FILE} {device}"
    block = _block(statements, ".subckt", ".ends", device, MODEL_FILE)
    params, instances, models = {}, [], []
    for statement in block[1:-1]:
        lower = statement.lower()
        if lower.startswith(".param"):
            for key, value in _pairs(statement[6:], where).items():
                if key in params:
                    raise KitFileError(f"{where}: {key} given twice")
                params[key] = value
        elif lower.startswith(".model"):
            models.append(statement)
        elif lower.startswith("n"):
            instances.append(statement)
    if len(instances) != 1 or len(models) != 1:
        raise KitFileError(f"{where}: expected one r3_cmc instance and one .model card")

    words = instances[0].split()
    if len(words) < 6 or [w.lower() for w in words[1:5]] != ["1", "bn", "2", "dt"]:
        raise KitFileError(f"{where}: instance is {instances[0]!r}")
    model_name = words[5]
    wiring = _pairs(" ".join(words[6:]), where)
    if {k: v.lower() for k, v in wiring.items() if k in ("l", "w", "m")} != {"l": "leff", "w": "weff", "m": "m"}:
        raise KitFileError(f"{where}: the instance must pass L=leff W=weff m=m")
    if wiring.get("c1") != "1" or wiring.get("c2") != "1":
        raise KitFileError(f"{where}: the instance must have both contact heads (c1=1 c2=1)")

    card = models[0].split(None, 3)
    if len(card) < 4 or card[1] != model_name or card[2].lower() != "r3_cmc":
        raise KitFileError(f"{where}: no r3_cmc card named {model_name}")
    model = _pairs(card[3], where)
    _expect(model, "rsh", f"rsh_{device}", where)
    _expect(model, "rc", "rz", where)
    for key in _UNMODELLED:
        if key in model and _number(model, key, where, -1e9, 1e9) != 0:
            raise KitFileError(f"{where}: {key} is set, which this model leaves out")

    weff = re.fullmatch(rf"w([-+]{_UNSIGNED})", re.sub(r"\s+", "", params.get("weff", "")))
    if not weff:
        raise KitFileError(f"{where}: weff is {params.get('weff')!r}, this model needs w + offset")
    _expect(params, "leff", "(b+1)*l+(2/kappa*weff+ps)*b", where)
    _expect(params, "rz", "rzspec/w-(postsim>0)*rqrc/w", where)
    for key in ("postsim", "trise", "sw_et"):
        if _number(params, key, where, -1e3, 1e3) != 0:
            raise KitFileError(f"{where}: {key} is set, which this model leaves out")

    return Resistor(
        name=device, sheet=sheet,
        width_offset=float(weff.group(1)) * 1e6,
        model_xw=_number(model, "xw", where, -1.0, 1.0),
        head_spec=_number(params, "rzspec", where, 1e-9, 1e-3) * 1e6,
        kappa=_number(params, "kappa", where, 0.1, 10.0),
        bend_space=_number(params, "ps", where, 0.0, 1e-5) * 1e6,
        tc1=_number(model, "tc1", where, -0.01, 0.01),
        tc2=_number(model, "tc2", where, -1e-4, 1e-4),
        tc1rc=_number(model, "tc1rc", where, -0.01, 0.01, default=0.0),
        tc2rc=_number(model, "tc2rc", where, -1e-4, 1e-4, default=0.0),
        tnom=_number(model, "tnom", where, -50.0, 150.0, default=27.0),
    )


def load_kit(folder=None):
    """rppd and rhigh as the kit's resistors_mod.lib and cornerRES.lib define them."""
    folder = folder or models_dir()
    sheets = _sheets(folder)
    statements = _statements(read_kit_file(os.path.join(folder, MODEL_FILE)))
    return {device: _resistor(statements, device, sheets[device]) for device in DEVICES}


def segment_ohms(resistor, w, l, temp, corner, bends=0):
    """One kit resistor instance of drawn w, l (um) at temp (C) and res corner, contact heads included."""
    if w <= 0 or l <= 0:
        raise ValueError("w and l must be positive")
    if corner not in resistor.sheet:
        raise KeyError(f"no res corner {corner!r}")
    delta = temp - resistor.tnom
    sub_width = w + resistor.width_offset
    length = (bends + 1) * l + (2 / resistor.kappa * sub_width + resistor.bend_space) * bends
    body = resistor.sheet[corner] * length / (sub_width + resistor.model_xw)
    heads = 2 * resistor.head_spec / w
    body_factor = max(1 + delta * (resistor.tc1 + delta * resistor.tc2), 0.01)
    head_factor = max(1 + delta * (resistor.tc1rc + delta * resistor.tc2rc), 0.01)
    return body * body_factor + heads * head_factor


def r_ref(geometry, temp, corner, kit):
    return sum(s.count * segment_ohms(kit[s.device], s.w, s.l, temp, corner, s.bends)
               for s in geometry.segments if s.count)


def i_ref(geometry, temp, corner, kit, v_ref=V_REF):
    return v_ref / r_ref(geometry, temp, corner, kit)


def rhigh_share(geometry, kit, corner="typ", temp=27.0):
    part = sum(s.count * segment_ohms(kit[s.device], s.w, s.l, temp, corner, s.bends)
               for s in geometry.segments if s.count and s.device == "rhigh")
    return part / r_ref(geometry, temp, corner, kit)


def _length_for(resistor, w, ohms, count):
    per_segment = ohms / count - 2 * resistor.head_spec / w
    width = w + resistor.width_offset + resistor.model_xw
    length = per_segment * width / resistor.sheet["typ"]
    if length <= 0:
        raise ValueError(f"{resistor.name}: {ohms:.0f} Ohm in {count} segments leaves no body")
    return length


def geometry_for(share, kit, total=R_NOMINAL, rppd=(1.0, 27), rhigh=(1.0, 1), grid=None):
    """R_R of `total` Ohm at typ, 27 C, with `share` of it in rhigh: (width um, segments) per device."""
    if not 0 <= share < 1:
        raise ValueError("the rhigh share lies in [0, 1)")
    segments = []
    for device, (w, count), ohms in (("rppd", rppd, (1 - share) * total), ("rhigh", rhigh, share * total)):
        if ohms == 0:
            continue
        length = _length_for(kit[device], w, ohms, count)
        if grid:
            length = round(length / grid) * grid
        segments.append(Segment(device, w, length, count))
    return Geometry(tuple(segments))


def spread_pct(geometry, corner, kit, temperatures=TEMPERATURES):
    """Full-scale spread over `temperatures`, in % of I_REF at 27 C."""
    currents = [i_ref(geometry, t, corner, kit) for t in temperatures]
    return 100 * (max(currents) - min(currents)) / i_ref(geometry, 27.0, corner, kit)


def worst(figures):
    """(key, value) of the greatest value; the first such key on a tie."""
    if not figures:
        raise ValueError("nothing to pick from")
    items = list(figures.items())
    return max(items, key=lambda item: item[1])


def worst_spread(geometry, kit, corners=RES_CORNERS):
    return worst({c: spread_pct(geometry, c, kit) for c in corners})


def best_share(kit, low=0.0, high=0.25, step=0.001, tolerance=1e-6, **layout):
    """The rhigh share (by resistance at typ, 27 C) of least worst-corner spread."""
    def cost(share):
        return worst_spread(geometry_for(share, kit, **layout), kit)[1]

    count = int(round((high - low) / step))
    grid = [low + k * step for k in range(count + 1)]
    costs = [cost(s) for s in grid]
    k = min(range(len(grid)), key=lambda i: costs[i])
    a, b = grid[max(k - 1, 0)], grid[min(k + 1, count)]
    ratio = (math.sqrt(5) - 1) / 2
    while b - a > tolerance:
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if cost(c) <= cost(d):
            b = d
        else:
            a = c
    return (a + b) / 2


def chosen_geometry(kit):
    """First-cut R_R: 27 rppd segments of 1 um width and one rhigh segment, lengths on a 5 nm grid."""
    return geometry_for(best_share(kit), kit, grid=0.005)


def report(kit=None):
    kit = kit or load_kit()
    chosen = chosen_geometry(kit)
    plain = geometry_for(0.0, kit, grid=0.005)
    lines = [f"R_R at typ, 27 C: {r_ref(chosen, 27.0, 'typ', kit) / 1e3:.2f} kOhm ({chosen.describe()}),"
             f" rhigh share {100 * rhigh_share(chosen, kit):.2f} %",
             "| R_R | res | I_REF -40 C uA | 27 C | 125 C | spread % |", "|---|---|---|---|---|---|"]
    for label, geometry in (("chosen", chosen), ("all rppd", plain)):
        for corner in RES_CORNERS:
            currents = [i_ref(geometry, t, corner, kit) * 1e6 for t in TEMPERATURES]
            lines.append(f"| {label} | {corner} | " + " | ".join(f"{i:.4f}" for i in currents)
                         + f" | {spread_pct(geometry, corner, kit):.3f} |")
    corner, value = worst_spread(chosen, kit)
    lines.append(f"worst-corner spread {value:.3f} % ({corner}); all rppd {worst_spread(plain, kit)[1]:.3f} %")
    moves = [100 * (r_ref(plain, t, "typ", kit) / r_ref(plain, 27.0, "typ", kit) - 1) for t in (-40.0, 125.0)]
    lines.append(f"all rppd, typ: R_R moves {moves[0]:+.2f} % at -40 C and {moves[1]:+.2f} % at 125 C")
    return lines
