"""Output stack headroom at full scale (master weight 64) by hand, per locked corner."""

from dataclasses import dataclass

from loris.model import devicefit, drift, supply

IOUT = 1.65
BIAS = {"VGL": 1.72, "VBM": 1.33, "VBL": 2.13}
WEIGHT = 64

# fitted devices (w um, l um, fingers), a leg switch element per 1/64 of the ladder input
GEOMETRY = {
    "unit": (5.0, 10.0, 1),
    "master_switch": (600.0, 0.5, 64),
    "ladder_leg": (320.0, 2.0, 32),
    "leg_switch": (8.0, 0.5, 1),
}
SERIES = (640.0, 2.0, 64)
LEGS = ("16", "8", "4", "2", "1", "1/2")


@dataclass(frozen=True)
class Margin:
    device: str
    vds: float
    vdss: float

    @property
    def margin(self):
        return self.vds - self.vdss


@dataclass(frozen=True)
class Stack:
    corner: supply.Corner
    i_ref: float
    nodes: dict
    margins: tuple

    def failing(self):
        return [m for m in self.margins if m.margin < 0]


def least(margins):
    """The margin of least vds - vdss; the first such on a tie."""
    if not margins:
        raise ValueError("no margins")
    return min(margins, key=lambda m: m.margin)


def stack(corner, i_ref, table, bias=BIAS, iout=IOUT, weight=WEIGHT):
    """Node voltages and saturation margins of the stack carrying `weight` I_REF into the ladder."""
    fitted = {name: devicefit.device(table, name, corner.process, corner.temp, geometry)
              for name, geometry in GEOMETRY.items()}
    unit, switch, leg, element = (fitted[n] for n in ("unit", "master_switch", "ladder_leg", "leg_switch"))
    total = weight * i_ref

    # unit under its saturated master switch
    drain = switch.source_voltage(bias["VBM"], total)
    ladder_in = leg.source_voltage(bias["VGL"], total / 2)
    nodes = {"VGM": unit.gate_voltage(0.0, i_ref), "unit drain": drain, "ladder input": ladder_in}
    margins = [Margin("unit", drain, unit.vdss(i_ref)),
               Margin("master switch", ladder_in - drain, switch.vdss(total))]

    # leg k carries total / 2^(k+1), the termination as leg 1/2
    leg_drain = element.source_voltage(bias["VBL"], total / 64)
    nodes["leg drain"] = leg_drain
    for k, name in enumerate(LEGS):
        current = total / 2 ** (k + 1)
        node = leg.source_voltage(bias["VGL"], current)
        if k:
            nodes[f"ladder node {k}"] = node
        margins.append(Margin(f"leg {name}", leg_drain - node, leg.vdss(current)))
    margins.append(Margin("termination", leg_drain - node, leg.vdss(current)))

    # leg switch elements at total / 64 each
    for name in LEGS:
        margins.append(Margin(f"switch {name}", iout - leg_drain, element.vdss(total / 64)))
    margins.append(Margin("switch termination", corner.vdd - leg_drain, element.vdss(total / 64)))
    return Stack(corner, i_ref, nodes, tuple(margins))


def stacks(path=supply.LIMITS, table_path=devicefit.TABLE, kit=None, geometry=None):
    corners, _ = supply.load_limits(path)
    kit = kit or drift.load_kit()
    geometry = geometry or drift.chosen_geometry(kit)
    table = devicefit.load_table(table_path)
    return [stack(c, drift.i_ref(geometry, c.temp, c.res, kit), table) for c in corners]


def report(path=supply.LIMITS, table_path=devicefit.TABLE, kit=None, geometry=None):
    rows = stacks(path, table_path, kit, geometry)
    names = [m.device for m in rows[0].margins]
    lines = [f"biases VGL {BIAS['VGL']} V, VBM {BIAS['VBM']} V, VBL {BIAS['VBL']} V, outputs at {IOUT} V, "
             f"{WEIGHT} I_REF into the ladder; vds - vdss in mV",
             "| corner | I_REF uA | unit drain V | ladder input V | leg drain V | " + " | ".join(names)
             + " | least |", "|" + "---|" * (len(names) + 5)]
    for s in rows:
        low = least(s.margins)
        lines.append(f"| {s.corner.name} | {s.i_ref * 1e6:.3f} | {s.nodes['unit drain']:.3f} | "
                     f"{s.nodes['ladder input']:.3f} | {s.nodes['leg drain']:.3f} | "
                     + " | ".join(f"{1e3 * m.margin:.0f}" for m in s.margins) + f" | {low.device} |")
    low = least([least(s.margins) for s in rows])
    where = next(s.corner.name for s in rows if low in s.margins)
    state = "fails" if low.margin < 0 else "holds"
    lines.append(f"least margin {1e3 * low.margin:.0f} mV: {low.device} at {where} ({state})")
    return lines
