# loris

loris is a Python library on klayout.db that draws matched SG13G2 3.3 V analog structures
(unit current-source arrays, cascode and Wilson mirrors, M-2M ladders with three-way leg
switches, switch arrays, interdigitated differential pairs, a five-transistor op-amp, rppd and
rhigh resistor arrays, a bias generator, guard rings, rows of hv logic gates with a two-metal
channel router, and blocks composed of these cells) from a small description, and writes for each cell its GDS, a SPICE
netlist written from the description (never read back from the layout) and, for blocks, a
LEF. Its proof is a transistor-level CMOS port of a 1985 A-law (A-128) PCM decoder on the
IHP SG13G2 kit. What is built and what is still open is listed in `signoff/pending`.

## Two commands

    make          # builds every cell's views into build/ (GDS, SPICE, intent for the checks)
    make test     # the tests, then the sign-off

`make test` runs, in this order: pytest on tests/, `make check` (loris's own layout invariants
on the built unit arrays and the differential pair, and on the logic cell its routed nets and
the gates they must not cross), `make lvs-klayout` (the kit's KLayout LVS deck on each cell against
its loris netlist) and `signoff run signoff/decoder.toml`. Where the running `python3` lacks
the `klayout` module or pytest, `make` first makes a venv of its own in .venv (with the
system's site packages, so an installed klayout is used) and runs every target with it. The
hand model prints its figures with `python3 -m loris.model COMMAND` (table, static, mirror,
ladder, budget, drift, supply, headroom, loop).

## Tools the project needs

- Python 3.11 or newer with `venv`, or with `klayout` (0.30) and `pytest` (`make` installs them
  into .venv where they are missing; `.ci/run` installs python3-venv where it is missing).
- The ihp-sg13g2 kit under `$PDK_ROOT`, ngspice, Magic, Netgen and KLayout.
- `signoff`, the sign-off command installed on the machine: `signoff run signoff/decoder.toml`
  judges what `make` built (the kit's KLayout DRC deck, LVS by Magic and Netgen, extraction,
  the specification's benches over its corners, the planted faults). Its last line decides:
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is listed in
  `signoff/pending`, each with its reason; the decoder is not signed off while it holds a row.

## Layout

    loris/            the library (pdk, devices, geom, patterns, array, mirrors, rows, ladder, switches, diffpair, opamp, resistors, bias, compose, rings, router, gates, logic, lvs, build, checks/, model/)
    cells/            one description per cell
    benches/          ngspice decks, the generator of the slave benches' control tables, the logic bench's post-processing
    signoff/          decoder.toml, the locked decoder.limits.toml, pending
    tests/            pytest; cases/ (own inputs), faults/ (patches)
    tools/sizing/     sizing and study scripts
    doc/              design.md, design_review.rst (the review table)
