"""The slave path bench once at the corner crossings outside the lock, on signoff's extracted netlists."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import crossings  # noqa: E402

RUN = os.path.join(crossings.ROOT, "build", "sizing", "slave_crossings")
DECK = os.path.join(crossings.ROOT, "benches", "slave_path.sp")
CELLS = ("master_array", "master_switches", "ladder")
FIGURES = ("ladder_code_error", "ladder_min_increment", "code0_error", "code31_error", "stack_margin_v")
BENCHES = ("slave_path", "slave_ends")

# (name, process, resistor corner, vdd, temperature): slow and cold, fast and hot at low
# supply, and the resistors against the transistors
CROSSINGS = (
    ("ss_reswcs_3v0_m40", "ss", "wcs", 3.0, -40),
    ("ss_reswcs_3v0_125", "ss", "wcs", 3.0, 125),
    ("ff_restyp_3v0_125", "ff", "typ", 3.0, 125),
    ("ff_resbcs_3v0_125", "ff", "bcs", 3.0, 125),
    ("ff_resbcs_3v0_m40", "ff", "bcs", 3.0, -40),
)


def least(stdout):
    found = re.search(r"^least margin: (\S+)", stdout, re.MULTILINE)
    return found.group(1) if found else "?"


def main():
    # slave_path prints every row's figure, code0_error and code31_error as slave_ends does
    crossings.run(DECK, CELLS, FIGURES, BENCHES, CROSSINGS, RUN, note=least)


if __name__ == "__main__":
    main()
