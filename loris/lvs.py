"""The kit's KLayout LVS deck, run on one built loris cell."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time

import klayout.db as db

from . import pdk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_MOS = {"sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"}
KIT_RESISTORS = {"rppd", "rhigh"}

MATCH_LINE = re.compile(r"INFO : Congratulations! Netlists match\.")
MISMATCH_LINE = re.compile(r"ERROR : Netlists don't match")
END_LINE = re.compile(r"LVS Total Run time [0-9.eE+-]+ seconds")
CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class LvsError(Exception):
    """No verdict: a missing tool or file, a crash, a time-out or an unreadable report."""


def _show(path):
    relative = os.path.relpath(path, ROOT)
    return path if relative.startswith("..") else relative


class KitDeviceReader(db.NetlistSpiceReaderDelegate):
    """Reads X calls of kit MOS models as MOS4 devices, the way the kit deck's reader
    takes M elements (W times m, in micrometres), and X calls of kit poly resistors as
    the deck's three-terminal resistors (w, l and ps in micrometres, b and m)."""

    def wants_subcircuit(self, name):
        return name.lower() in KIT_MOS | KIT_RESISTORS

    def element(self, circuit, element, name, model, value, nets, params):
        if element != "X":
            return super().element(circuit, element, name, model, value, nets, params)
        model = model.lower()
        if model in KIT_RESISTORS:
            return self.resistor(circuit, name, model, nets, params)
        if len(nets) != 4:
            self.error(f"{model} {name} needs 4 nets (D G S B), has {len(nets)}")
        if "W" not in params or "L" not in params:
            self.error(f"{model} {name} has no w or l")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", params["W"] * params.get("M", 1.0) * 1e6)
        device.set_parameter("L", params["L"] * 1e6)
        return True

    def resistor(self, circuit, name, model, nets, params):
        if len(nets) != 3:
            self.error(f"{model} {name} needs 3 nets (two ends and the bulk), has {len(nets)}")
        if "W" not in params or "L" not in params:
            self.error(f"{model} {name} has no w or l")

        # the layout holds one device per unit and the deck runs without simplify,
        # so m parallel units are written as m devices of m=1
        units = params.get("M", 1.0)
        if units < 1 or units != int(units):
            self.error(f"{model} {name} has m={units:g}, not a whole number of units")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model)
        if device_class is None:
            device_class = kit_resistor_class(model)
            netlist.add(device_class)
        for unit in range(int(units)):
            device = circuit.create_device(device_class, name if units == 1 else f"{name}_{unit}")
            for terminal, net in enumerate(nets):
                device.connect_terminal(terminal, net)
            device.set_parameter("w", params["W"] * 1e6)
            device.set_parameter("l", params["L"] * 1e6)
            device.set_parameter("ps", params.get("PS", 0.0) * 1e6)
            device.set_parameter("b", params.get("B", 0.0))
            device.set_parameter("m", 1.0)
        return True


def kit_resistor_class(model):
    """A device class shaped like the deck's DeviceCustomRes: ends MODEL_1 and MODEL_2,
    bulk MODEL_sub, parameters w, l, ps, b and m."""
    device_class = db.DeviceClass()
    device_class.name = model
    for terminal in ("1", "2", "sub"):
        device_class.add_terminal(db.DeviceTerminalDefinition(f"{model}_{terminal}"))
    for parameter in ("w", "l", "ps", "b"):
        device_class.add_parameter(db.DeviceParameterDefinition(parameter))
    device_class.add_parameter(db.DeviceParameterDefinition("m", "multiplier", 1.0, True))
    return device_class


class KitResistorWriter(db.NetlistSpiceWriterDelegate):
    """Writes kit resistors in the deck's poly resistor form
    (R name end end bulk model w= l= ps= b= m=) and leaves other devices to the writer."""

    def write_device(self, device):
        device_class = device.device_class()
        if device_class.name not in KIT_RESISTORS:
            return super().write_device(device)
        nets = [self.net_to_string(device.net_for_terminal(i)) for i in range(3)]
        values = [f"{key}={device.parameter(key):.10g}u" for key in ("w", "l", "ps")]
        values += [f"{key}={device.parameter(key):.10g}" for key in ("b", "m")]
        self.emit_line(" ".join([f"R{device.expanded_name()}"] + nets
                                + [device_class.name] + values))


def convert_netlist(spice, cdl, cell):
    """Writes the loris netlist as the CDL the kit deck reads; returns the kit device
    count (MOS and resistors)."""
    netlist = db.Netlist()
    try:
        netlist.read(spice, db.NetlistSpiceReader(KitDeviceReader()))
    except RuntimeError as e:
        message = str(e).splitlines()[0].removesuffix(" in Netlist.read")
        raise LvsError(f"netlist unreadable: {message}")
    if netlist.circuit_by_name(cell) is None:
        raise LvsError(f"netlist has no .subckt {cell}")

    # the reader makes an empty circuit for a call of an undefined subcircuit
    for circuit in netlist.each_circuit():
        if not any(circuit.each_device()) and not any(circuit.each_subcircuit()):
            model = circuit.name.split("(")[0]
            raise LvsError(f"netlist: {model} is neither a kit MOS or resistor model nor "
                           f"a .subckt of the file with devices")

    writer = db.NetlistSpiceWriter(KitResistorWriter())
    writer.use_net_names = True
    writer.with_comments = False
    netlist.write(cdl, writer, f"{cell}: written by loris.lvs from {os.path.basename(spice)} "
                               f"for the kit's KLayout LVS deck")
    return sum(1 for circuit in netlist.each_circuit() for device in circuit.each_device()
               if device.device_class().name in KIT_MOS | KIT_RESISTORS)


def parse_log(text):
    """True when the deck log says the netlists match, False when it says they do not."""
    if not text or not text.strip():
        raise LvsError("deck log is empty")
    matches = len(MATCH_LINE.findall(text))
    mismatches = len(MISMATCH_LINE.findall(text))
    if matches + mismatches == 0:
        raise LvsError("deck log holds no match or mismatch line")
    if matches + mismatches > 1:
        raise LvsError(f"deck log holds {matches} match and {mismatches} mismatch lines")
    if not END_LINE.search(text):
        raise LvsError("deck log has no closing run-time line (deck did not finish)")
    return matches == 1


def read_log(path):
    if not os.path.isfile(path):
        raise LvsError(f"deck log {_show(path)} not written")
    with open(path, errors="replace") as f:
        return parse_log(f.read())


def summarize_xref(pairs, cell):
    """(ok, reason) from (layout, schematic, status, nets, devices, pins) tuples; the
    last three list the unmatched pairs as 'layout/schematic'."""
    if not pairs:
        raise LvsError("report holds no circuit pair")
    if not any(pair[0] is not None and pair[0].lower() == cell.lower() for pair in pairs):
        raise LvsError(f"report holds no circuit pair for layout cell {cell}")
    bad = [pair for pair in pairs if pair[2] != "Match"]
    if not bad:
        return True, ""
    parts = []
    for layout, schematic, status, nets, devices, pins in bad:
        text = f"{layout or '-'}/{schematic or '-'} {status}"
        counts = [f"{len(items)} {what} unmatched e.g. {', '.join(items[:4])}"
                  for what, items in (("nets", nets), ("devices", devices), ("pins", pins))
                  if items]
        if counts:
            text += ": " + "; ".join(counts)
        parts.append(text)
    return False, " | ".join(parts)


def read_xref(path):
    if not os.path.isfile(path):
        raise LvsError(f"report {_show(path)} not written")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except RuntimeError as e:
        raise LvsError(f"report {os.path.basename(path)} unreadable: {str(e).splitlines()[0]}")
    xref = lvs.xref()
    if xref is None:
        raise LvsError("report holds no cross reference")
    match = db.NetlistCrossReference.Match

    def name(item):
        if item is None:
            return "-"
        return getattr(item, "expanded_name", lambda: item.name)() or "-"

    def unmatched(pairs):
        return [f"{name(p.first())}/{name(p.second())}" for p in pairs if p.status() != match]

    pairs = []
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        status = "Match" if pair.status() == match else str(pair.status()).split(" ")[0]
        pairs.append((layout.name if layout else None, schematic.name if schematic else None,
                      status, unmatched(xref.each_net_pair(pair)),
                      unmatched(xref.each_device_pair(pair)), unmatched(xref.each_pin_pair(pair))))
    return pairs


def decide(log_says_match, xref_ok, xref_reason):
    if log_says_match and xref_ok:
        return "MATCH", ""
    if log_says_match:
        return "MISMATCH", f"deck log says match but report does not: {xref_reason}"
    return "MISMATCH", xref_reason or "deck log says the netlists do not match"


def run(cell, build, timeout):
    if not CELL_NAME.match(cell):
        raise LvsError(f"bad cell name {cell!r}")
    try:
        kit_script = os.path.join(pdk.kit_path(), "tech", "lvs", "run_lvs.py")
    except pdk.KitError as error:
        raise LvsError(str(error))
    if not os.path.isfile(kit_script):
        raise LvsError(f"kit deck script {kit_script} not found")
    if shutil.which("klayout") is None:
        raise LvsError("klayout not found on PATH (the kit's run_lvs.py calls it)")
    gds = os.path.join(build, "gds", f"{cell}.gds")
    spice = os.path.join(build, "spice", f"{cell}.spice")
    for path in (gds, spice):
        if not os.path.isfile(path):
            raise LvsError(f"{_show(path)} not found (run make first)")

    # the deck's logger appends to an old log, so the run folder starts empty
    run_dir = os.path.join(build, "lvs_klayout", cell)
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)
    cdl = os.path.join(run_dir, f"{cell}.cdl")
    kit_devices = convert_netlist(spice, cdl, cell)

    # --no_simplify keeps parallel units apart, so their count is compared
    command = [sys.executable, kit_script, f"--layout={os.path.abspath(gds)}",
               f"--netlist={os.path.abspath(cdl)}", f"--run_dir={os.path.abspath(run_dir)}",
               f"--topcell={cell}", "--run_mode=deep", "--no_simplify"]
    out_path = os.path.join(run_dir, "run_lvs.out")
    start = time.monotonic()
    with open(out_path, "w") as out:
        out.write("$ " + " ".join(command) + "\n")
        out.flush()
        try:
            process = subprocess.Popen(command, cwd=run_dir, stdout=out,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as e:
            raise LvsError(f"cannot start the kit's run_lvs.py: {e}")
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise LvsError(f"time-out after {timeout:g} s")
    seconds = time.monotonic() - start

    if returncode != 0:
        raise LvsError(f"kit run_lvs.py exited {returncode} (see {_show(out_path)})")
    log_says_match = read_log(os.path.join(run_dir, f"{cell}.log"))
    xref_ok, xref_reason = summarize_xref(read_xref(os.path.join(run_dir, f"{cell}.lvsdb")),
                                          cell)
    verdict, reason = decide(log_says_match, xref_ok, xref_reason)
    with open(os.path.join(run_dir, "result.txt"), "w") as f:
        f.write(f"verdict {verdict}\nreason {reason}\ncommand {' '.join(command)}\n"
                f"kit_instances {kit_devices}\nseconds {seconds:.1f}\n")
    return verdict, reason


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m loris.lvs", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--timeout", type=float, default=900.0)
    args = parser.parse_args(argv)
    try:
        verdict, reason = run(args.cell, os.path.abspath(args.build), args.timeout)
    except LvsError as e:
        print(f"lvs-klayout {args.cell}: ERROR ({e})")
        return 2
    except Exception as e:  # a crash is never a pass
        print(f"lvs-klayout {args.cell}: ERROR (crash: {type(e).__name__}: {e})")
        return 2
    if verdict == "MATCH":
        print(f"lvs-klayout {args.cell}: MATCH")
        return 0
    print(f"lvs-klayout {args.cell}: MISMATCH ({reason})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
