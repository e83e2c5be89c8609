"""The reference loop's benches once at the corner crossings outside the lock, on signoff's extracted netlists."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import crossings  # noqa: E402

RUN = os.path.join(crossings.ROOT, "build", "sizing", "reference_crossings")
BENCHES = {
    "reference": (("reference_loop", "master_array", "master_switches"),
                  ("iref_error_pct", "loop_phase_margin_deg", "iref_supply_change_pct")),
    "startup": (("reference_loop", "master_array", "master_switches"), ("startup_us",)),
    "bias": (("bias", "rail_caps"), ("rail_dip_mv", "rail_recover_us", "level_supply_mv")),
}

# (name, process, resistor corner, vdd, temperature): slow and cold and fast and hot at low
# supply, each with the three resistor corners
CROSSINGS = tuple((f"{process}_res{res}_3v0_{'m40' if temp < 0 else temp}", process, res, 3.0, temp)
                  for process, temp in (("ss", -40), ("ff", 125)) for res in ("typ", "bcs", "wcs"))


def main():
    # benches/reference.inc includes benches/rref.inc through $ROOT, which ngspice reads from
    # the environment
    os.environ["ROOT"] = crossings.ROOT
    failed = []
    for bench, (cells, figures) in BENCHES.items():
        deck = os.path.join(crossings.ROOT, "benches", bench + ".sp")
        print(f"\n{bench}\n")
        try:
            crossings.run(deck, cells, figures, (bench,), CROSSINGS, os.path.join(RUN, bench))
        except SystemExit as stop:
            failed.append(f"{bench}: {stop}")
    if failed:
        sys.exit("; ".join(failed))


if __name__ == "__main__":
    main()
