"""Full-scale output stack in ngspice at the locked corners, beside the headroom and supply hand models."""

import os
import sys

sys.path.insert(0, os.getcwd())
from loris.model import devicefit, drift, headroom, supply  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

FOLDER = "build/hand_models/stack"
MARGIN_TOLERANCE = (0.040, 0.30)
SUPPLY_TOLERANCE_PCT = 0.5
REPLICA_HOLD = 1.5
GROUPS = (1, 2, 4, 8, 16, 32, 64)

# probe instance of each hand-model margin
PROBED = {"unit": "xu64_0", "master switch": "xms64", "termination": "xterm", "switch termination": "xst"}
PROBED.update({f"leg {name}": f"xleg{k}" for k, name in enumerate(headroom.LEGS)})
PROBED.update({f"switch {name}": f"xsp{k}" for k, name in enumerate(headroom.LEGS)})
NODES = {"unit drain": "U64", "ladder input": "MS", "leg drain": "LD0", "VGM": "VGM"}
NODES.update({f"ladder node {k}": f"N{k}" for k in range(1, len(headroom.LEGS))})


def mos(name, drain, gate, source, w, l, ng):
    return f"{name} {drain} {gate} {source} VSS sg13_hv_nmos w={w:g}u l={l:g}u ng={ng} m=1"


def deck(corner, geometry, kit_models):
    bias = headroom.BIAS
    unit = headroom.GEOMETRY["unit"]
    master_w, master_l, master_ng = headroom.GEOMETRY["master_switch"]
    leg = headroom.GEOMETRY["ladder_leg"]
    element_w, element_l, _ = headroom.GEOMETRY["leg_switch"]
    lines = [f"* stack probe, {corner.name}",
             f".lib {kit_models}/cornerMOShv.lib mos_{corner.process}",
             f".lib {kit_models}/cornerRES.lib res_{corner.res}",
             f".temp {corner.temp:g}",
             "vgnd VSS 0 0", f"vdump DUMP 0 {corner.vdd:g}", f"voutp IOUTP 0 {headroom.IOUT}",
             f"voutn IOUTN 0 {headroom.IOUT}"]
    lines += [f"v{name.lower()} {name} 0 {value}" for name, value in bias.items()]

    # V_REF across R_R
    lines.append(f"vref X 0 {drift.V_REF}")
    pieces = [segment for segment in geometry.segments for _ in range(segment.count)]
    node = "X"
    for k, segment in enumerate(pieces):
        below = "RREF_LO" if k == len(pieces) - 1 else f"R{k + 1}"
        lines.append(f"xr{k} {node} {below} VSS {segment.device} w={segment.w:g}u l={segment.l:.4f}u "
                     f"b={segment.bends} m=1")
        node = below
    lines.append("vlo RREF_LO VSS 0")

    # replica under its own VBM device, servo to 4 I(R_R)
    replica = 4
    lines += [mos(f"xrep{j}", "RU", "VGM", "VSS", *unit) for j in range(replica)]
    lines += [mos("xrepsw", "RD", "VBM", "RU", master_w * replica / 64, master_l, replica),
              f"vrh RH 0 {REPLICA_HOLD}", "vrep RH RD 0",
              f"fa 0 VGM vlo {replica}", "fb VGM 0 vrep 1"]

    # full scale: group 64 to the ladder, the rest to DUMP
    for k in GROUPS:
        lines += [mos(f"xu{k}_{j}", f"U{k}", "VGM", "VSS", *unit) for j in range(k)]
        on, off = ("MS", "DUMP") if k == 64 else ("DUMP", "MS")
        lines += [mos(f"xms{k}" if on == "MS" else f"xmd{k}", on, "VBM", f"U{k}", master_w * k / 64, master_l, k),
                  mos(f"xmd{k}" if on == "MS" else f"xms{k}", off, "VSS", f"U{k}", master_w * k / 64, master_l, k)]

    # ladder and leg switches, every leg to IOUTP
    count = len(headroom.LEGS)
    for k in range(count):
        source = "MS" if k == 0 else f"N{k}"
        lines.append(mos(f"xleg{k}", f"LD{k}", "VGL", source, *leg))
        if k + 1 < count:
            lines.append(mos(f"xser{k}", f"N{k + 1}", "VGL", source, *headroom.SERIES))
        elements = 32 // 2 ** k
        for tag, drain, gate in (("p", "IOUTP", "VBL"), ("n", "IOUTN", "VSS"), ("d", "DUMP", "VSS")):
            lines.append(mos(f"xs{tag}{k}", drain, gate, f"LD{k}", element_w * elements, element_l, elements))
    lines += [mos("xterm", "LDT", "VGL", f"N{count - 1}", *leg),
              mos("xst", "DUMP", "VBL", "LDT", element_w, element_l, 1)]

    lines += [".nodeset v(VGM)=1.0", ".control", "set num_threads=1", "op"]
    lines += [f"echo node {name.replace(' ', '_')} $&v({net})" for name, net in NODES.items()]
    for name, instance in PROBED.items():
        lines.append(f"echo device {name.replace(' ', '_')} $&@n.{instance}.nsg13_hv_nmos[vds]"
                     f" $&@n.{instance}.nsg13_hv_nmos[vdss]")
    lines += ["echo supply $&i(vgnd) $&i(vlo) $&i(vrep)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, geometry):
    stdout = spice.run(corner.name, deck(corner, geometry, spice.kit_models()), FOLDER)
    nodes, devices, currents = {}, {}, None
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] == ["node"]:
            nodes[words[1].replace("_", " ")] = float(words[2])
        elif words[:1] == ["device"]:
            devices[words[1].replace("_", " ")] = (float(words[2]), float(words[3]))
        elif words[:1] == ["supply"]:
            currents = [float(x) for x in words[1:4]]
    if set(nodes) != set(NODES) or set(devices) != set(PROBED) or currents is None:
        sys.exit(f"{corner.name}: ngspice did not print every node, device and current; see its .log")
    return nodes, devices, currents


def agrees(hand, probe):
    difference = abs(hand - probe)
    return difference <= MARGIN_TOLERANCE[0] or difference <= MARGIN_TOLERANCE[1] * abs(probe)


def main():
    spice.prepare(FOLDER)
    corners, limit = supply.load_limits()
    kit = drift.load_kit()
    geometry = drift.chosen_geometry(kit)
    table = devicefit.load_table()
    failed, summary, supplies = [], [], []
    for corner in corners:
        i_ref = drift.i_ref(geometry, corner.temp, corner.res, kit)
        hand = headroom.stack(corner, i_ref, table)
        nodes, devices, currents = simulate(corner, geometry)
        print(f"\n{corner.name}: I_REF {i_ref * 1e6:.4f} uA (model), {currents[1] * 1e6:.4f} uA (ngspice)")
        print("| node | hand V | probe V |\n|---|---|---|")
        for name in NODES:
            print(f"| {name} | {hand.nodes[name]:.3f} | {nodes[name]:.3f} |")
        print("| device | hand vds - vdss mV | probe mV | probe vds V | probe vdss V | hand vdss V |")
        print("|---|---|---|---|---|---|")
        probe_margins = []
        for margin in hand.margins:
            vds, vdss = devices[margin.device]
            probe = headroom.Margin(margin.device, vds, vdss)
            probe_margins.append(probe)
            mark = "" if agrees(margin.margin, probe.margin) else " (disagrees)"
            if mark:
                failed.append(f"{corner.name} {margin.device}")
            print(f"| {margin.device} | {1e3 * margin.margin:.0f} | {1e3 * probe.margin:.0f}{mark} | {vds:.3f}"
                  f" | {vdss:.3f} | {margin.vdss:.3f} |")
        low_hand, low_probe = headroom.least(hand.margins), headroom.least(probe_margins)
        summary.append(f"| {corner.name} | {1e3 * low_hand.margin:.0f} ({low_hand.device}) | "
                       f"{1e3 * low_probe.margin:.0f} ({low_probe.device}) |")
        model = supply.budget(corner, limit, geometry, kit)
        error = 100 * (currents[0] * 1e6 / model.fixed - 1)
        if abs(error) > SUPPLY_TOLERANCE_PCT:
            failed.append(f"{corner.name} supply")
        supplies.append(f"| {corner.name} | {model.fixed:.1f} | {currents[0] * 1e6:.1f} | {error:+.3f} |")
    print("\n| corner | least margin, hand mV | least margin, probe mV |\n|---|---|---|")
    print("\n".join(summary))
    print("\n| corner | master, replica and R_R, model uA | out of VSS, probe uA | difference % |\n|---|---|---|---|")
    print("\n".join(supplies))
    if failed:
        sys.exit("hand and probe disagree: " + ", ".join(failed))


if __name__ == "__main__":
    main()
