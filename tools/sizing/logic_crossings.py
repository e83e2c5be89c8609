"""The logic bench once at the corner crossings outside the lock, on signoff's extracted netlists,
each crossing in a folder of its own, its wrdata files read by the bench's post-processing."""

import concurrent.futures
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import crossings  # noqa: E402
import spice  # noqa: E402

RUN = os.path.join(crossings.ROOT, "build", "sizing", "logic_crossings")
DECK = os.path.join(crossings.ROOT, "benches", "logic.sp")
POST = os.path.join(crossings.ROOT, "benches", "logic_table.py")
CELLS = ("logic",)
FIGURES = ("truth_errors", "level_error_mv", "delay_ns", "overlap_ns")
PRINTED = ("vbm_charge_pc", "vbl_charge_pc")
BENCHES = ("logic",)

# slow and cold, fast and hot, both at the low supply
CROSSINGS = (("ss_restyp_3v0_m40", "ss", "typ", 3.0, -40), ("ff_restyp_3v0_125", "ff", "typ", 3.0, 125))


def one(crossing):
    folder = spice.prepare(os.path.join(RUN, crossing[0]))
    spice.run(crossing[0], crossings.deck(DECK, CELLS, crossing, spice.kit_models()), folder)
    post = subprocess.run([sys.executable, POST], capture_output=True, text=True, cwd=crossings.ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=folder))
    if post.returncode:
        raise RuntimeError(f"{crossing[0]}: {POST} failed: {post.stderr.strip()}")
    return post.stdout


def main():
    path = os.path.join(crossings.NETLISTS, "logic.spice")
    if not os.path.exists(path):
        sys.exit(f"no extracted netlist {path}: run signoff first")
    limits = crossings.load_limits(FIGURES, BENCHES)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CROSSINGS)) as pool:
        outputs = list(pool.map(one, CROSSINGS))
    crossings.table(CROSSINGS, outputs, FIGURES + PRINTED, limits)


if __name__ == "__main__":
    main()
