"""The op-amp bench once at the corner crossings outside the lock, on signoff's extracted netlists."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import crossings  # noqa: E402

RUN = os.path.join(crossings.ROOT, "build", "sizing", "opamp_crossings")
DECK = os.path.join(crossings.ROOT, "benches", "opamp.sp")
CELLS = ("master_array", "opamp")
FIGURES = ("gain_db", "phase_margin_deg", "supply_shift_mv")
BENCHES = ("opamp",)

# (name, process, resistor corner, vdd, temperature): slow and cold, fast and hot at low
# supply, each with the three resistor corners that set the bias current
CROSSINGS = tuple((f"{process}_res{res}_3v0_{'m40' if temp < 0 else temp}", process, res, 3.0, temp)
                  for process, temp in (("ss", -40), ("ff", 125)) for res in ("typ", "bcs", "wcs"))


def main():
    crossings.run(DECK, CELLS, FIGURES, BENCHES, CROSSINGS, RUN)


if __name__ == "__main__":
    main()
