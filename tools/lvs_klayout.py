#!/usr/bin/env python3
"""Run the kit's KLayout LVS deck on one built loris cell.

    python3 tools/lvs_klayout.py CELL [--build DIR] [--timeout SECONDS]

Runs $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py with --run_mode=deep and
--no_simplify (parallel units stay apart, so their count is compared) on
build/gds/CELL.gds (top cell CELL) against the loris netlist build/spice/CELL.spice (written
by `make` from the cell's description). The kit's netlist reader takes kit MOS devices as
M elements (terminals D G S B); loris writes them as X instances, so the netlist text is
converted into build/lvs_klayout/CELL/CELL.cdl (X<name> ... sg13_hv_nmos -> M<name> ...,
nets and parameters unchanged). Everything of a run goes into build/lvs_klayout/CELL/,
which is emptied first (the deck's Ruby logger appends to an existing log).

Prints one line and exits:
    lvs-klayout CELL: MATCH              exit 0
    lvs-klayout CELL: MISMATCH (reason)  exit 1
    lvs-klayout CELL: ERROR (reason)     exit 2  (missing tool or file, crash, time-out,
                                                  a report that cannot be read)
MATCH needs all of: the kit script exits 0, the deck log (CELL.log) holds the deck's
match line once, no mismatch line and the deck's closing run-time line, and the report
CELL.lvsdb reads back with a circuit pair for CELL and every circuit pair at status Match.
"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_LVS = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs")

# Kit MOS models the deck's reader takes as 4-terminal M elements (rule_decks/globals.lvs).
KIT_MOS = {"sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"}

MATCH_LINE = re.compile(r"INFO : Congratulations! Netlists match\.")
MISMATCH_LINE = re.compile(r"ERROR : Netlists don't match")
END_LINE = re.compile(r"LVS Total Run time [0-9.eE+-]+ seconds")

CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def _show(path):
    """A path as printed: relative to the project when inside it."""
    rel = os.path.relpath(path, ROOT)
    return path if rel.startswith("..") else rel


class LvsError(Exception):
    """Anything that stops a verdict: missing tool or file, crash, time-out, unparsed report."""


# --------------------------------------------------------------------------- netlist form

def _logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.lstrip().startswith("+") and out:
            out[-1] = out[-1] + " " + line.lstrip()[1:].strip()
        else:
            out.append(line)
    return out


def convert_netlist(text, cell):
    """Return the loris netlist text in the form the kit's reader takes, and the number of
    kit MOS instances rewritten from X to M. Raises LvsError on anything it cannot place."""
    lines = _logical_lines(text)
    subckts = set()
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            subckts.add(tok[1].lower())
    if cell.lower() not in subckts:
        raise LvsError(f"netlist has no .subckt {cell}")
    out = [f"* form for the kit's KLayout LVS reader, converted by tools/lvs_klayout.py "
           f"(X<kit MOS> -> M<name>)"]
    n_mos = 0
    for no, line in enumerate(lines, 1):
        tok = line.split()
        if not tok or tok[0][0] not in "Xx":
            out.append(line)
            continue
        head = [t for t in tok[1:] if "=" not in t]
        params = [t for t in tok[1:] if "=" in t]
        if len(head) < 2:
            raise LvsError(f"netlist line {no}: instance without nets or model: {line!r}")
        model = head[-1]
        nets = head[:-1]
        if model.lower() in KIT_MOS:
            if len(nets) != 4:
                raise LvsError(f"netlist line {no}: {model} needs 4 nets (D G S B), "
                               f"has {len(nets)}")
            if len(tok[0]) < 2:
                raise LvsError(f"netlist line {no}: instance has no name")
            out.append(" ".join(["M" + tok[0][1:], *nets, model, *params]))
            n_mos += 1
        elif model.lower() in subckts:
            out.append(line)
        else:
            raise LvsError(f"netlist line {no}: {model} is neither a kit MOS model nor a "
                           f".subckt of the file")
    return "\n".join(out) + "\n", n_mos


# --------------------------------------------------------------------------- reports

def parse_log(text):
    """True when the deck log says the netlists match, False when it says they do not.
    Raises LvsError when it says neither, both, more than once, or did not finish."""
    if not text or not text.strip():
        raise LvsError("deck log is empty")
    n_ok = len(MATCH_LINE.findall(text))
    n_bad = len(MISMATCH_LINE.findall(text))
    if n_ok + n_bad == 0:
        raise LvsError("deck log holds no match or mismatch line")
    if n_ok + n_bad > 1:
        raise LvsError(f"deck log holds {n_ok} match and {n_bad} mismatch lines")
    if not END_LINE.search(text):
        raise LvsError("deck log has no closing run-time line (deck did not finish)")
    return n_ok == 1


def read_log(path):
    if not os.path.isfile(path):
        raise LvsError(f"deck log {_show(path)} not written")
    with open(path, errors="replace") as f:
        return parse_log(f.read())


def summarize_xref(pairs, cell):
    """pairs: [(layout_name, schematic_name, status, bad_nets, bad_devices, bad_pins)], names
    may be None, bad_* are lists of 'layout/schematic' strings. Returns (ok, reason).
    Raises LvsError when there is no pair or none for CELL."""
    if not pairs:
        raise LvsError("report holds no circuit pair")
    if not any(p[0] is not None and p[0].lower() == cell.lower() for p in pairs):
        raise LvsError(f"report holds no circuit pair for layout cell {cell}")
    bad = [p for p in pairs if p[2] != "Match"]
    if not bad:
        return True, ""
    parts = []
    for lay, sch, status, nets, devs, pins in bad:
        text = f"{lay or '-'}/{sch or '-'} {status}"
        counts = []
        for what, items in (("nets", nets), ("devices", devs), ("pins", pins)):
            if items:
                counts.append(f"{len(items)} {what} unmatched e.g. {', '.join(items[:4])}")
        if counts:
            text += ": " + "; ".join(counts)
        parts.append(text)
    return False, " | ".join(parts)


def read_xref(path):
    """The report's cross reference as summarize_xref's tuples."""
    if not os.path.isfile(path):
        raise LvsError(f"report {_show(path)} not written")
    try:
        import klayout.db as kdb
    except ImportError as e:
        raise LvsError(f"klayout.db not importable: {e}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as e:  # klayout raises RuntimeError on a garbled file
        raise LvsError(f"report {os.path.basename(path)} unreadable: {str(e).splitlines()[0]}")
    xref = lvs.xref()
    if xref is None:
        raise LvsError("report holds no cross reference")
    match = kdb.NetlistCrossReference.Match

    def name(o):
        if o is None:
            return "-"
        return getattr(o, "expanded_name", lambda: o.name)() or "-"

    def unmatched(it):
        return [f"{name(p.first())}/{name(p.second())}" for p in it if p.status() != match]

    pairs = []
    for c in xref.each_circuit_pair():
        a, b = c.first(), c.second()
        st = c.status()
        st_name = "Match" if st == match else str(st).split(" ")[0]
        pairs.append((a.name if a else None, b.name if b else None, st_name,
                      unmatched(xref.each_net_pair(c)), unmatched(xref.each_device_pair(c)),
                      unmatched(xref.each_pin_pair(c))))
    return pairs


def decide(rc, log_says_match, xref_ok, xref_reason):
    """(verdict, reason) from the kit script's exit code, the deck log and the report."""
    if rc != 0:
        raise LvsError(f"kit run_lvs.py exited {rc}")
    if log_says_match and xref_ok:
        return "MATCH", ""
    if log_says_match:
        return "MISMATCH", f"deck log says match but report does not: {xref_reason}"
    return "MISMATCH", xref_reason or "deck log says the netlists do not match"


# --------------------------------------------------------------------------- run

def run(cell, build, timeout):
    if not CELL_NAME.match(cell):
        raise LvsError(f"bad cell name {cell!r}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LvsError("PDK_ROOT is not set")
    kit_script = os.path.join(pdk, KIT_LVS, "run_lvs.py")
    if not os.path.isfile(kit_script):
        raise LvsError(f"kit deck script {kit_script} not found")
    if shutil.which("klayout") is None:
        raise LvsError("klayout not found on PATH (the kit's run_lvs.py calls it)")
    gds = os.path.join(build, "gds", f"{cell}.gds")
    spice = os.path.join(build, "spice", f"{cell}.spice")
    for p in (gds, spice):
        if not os.path.isfile(p):
            raise LvsError(f"{_show(p)} not found (run make first)")

    run_dir = os.path.join(build, "lvs_klayout", cell)
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)

    with open(spice) as f:
        text, n_mos = convert_netlist(f.read(), cell)
    cdl = os.path.join(run_dir, f"{cell}.cdl")
    with open(cdl, "w") as f:
        f.write(text)

    cmd = [sys.executable, kit_script, f"--layout={os.path.abspath(gds)}",
           f"--netlist={os.path.abspath(cdl)}", f"--run_dir={os.path.abspath(run_dir)}",
           f"--topcell={cell}", "--run_mode=deep",
           # keep parallel units apart, so that the count of units is compared too
           "--no_simplify"]
    out_path = os.path.join(run_dir, "run_lvs.out")
    t0 = time.monotonic()
    with open(out_path, "w") as out:
        out.write("$ " + " ".join(cmd) + "\n")
        out.flush()
        try:
            proc = subprocess.Popen(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT,
                                    start_new_session=True)
        except OSError as e:
            raise LvsError(f"cannot start the kit's run_lvs.py: {e}")
        try:
            rc = proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGTERM)   # the group this call started, by its id
            try:
                proc.wait(timeout=10)
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
            raise LvsError(f"time-out after {timeout:g} s")
    seconds = time.monotonic() - t0

    if rc != 0:
        raise LvsError(f"kit run_lvs.py exited {rc} (see {_show(out_path)})")
    log_match = read_log(os.path.join(run_dir, f"{cell}.log"))
    xref_ok, xref_reason = summarize_xref(read_xref(os.path.join(run_dir, f"{cell}.lvsdb")),
                                          cell)
    verdict, reason = decide(rc, log_match, xref_ok, xref_reason)
    with open(os.path.join(run_dir, "result.txt"), "w") as f:
        f.write(f"verdict {verdict}\nreason {reason}\ncommand {' '.join(cmd)}\n"
                f"kit_mos_instances {n_mos}\nseconds {seconds:.1f}\n")
    return verdict, reason


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--build", default=os.path.join(ROOT, "build"))
    ap.add_argument("--timeout", type=float, default=900.0)
    a = ap.parse_args(argv)
    try:
        verdict, reason = run(a.cell, os.path.abspath(a.build), a.timeout)
    except LvsError as e:
        print(f"lvs-klayout {a.cell}: ERROR ({e})")
        return 2
    except Exception as e:  # a crash of this tool is never a pass
        print(f"lvs-klayout {a.cell}: ERROR (crash: {type(e).__name__}: {e})")
        return 2
    if verdict == "MATCH":
        print(f"lvs-klayout {a.cell}: MATCH")
        return 0
    print(f"lvs-klayout {a.cell}: MISMATCH ({reason})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
