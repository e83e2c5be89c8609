# Review table

One row for each finding of the design review of the plan (one round, 2026-12-22: eleven
findings), with the test or run that covers it in this project and its status. "open:
arrives with <part>" means the part is not built yet; its row stands in signoff/pending.

| # | finding | covered by | status |
|---|---|---|---|
| 1 | I_REF cannot be measured on the extracted netlist | the decoder's static bench (R_R's low end on pin RREF_LO) | open: arrives with the reference loop and the decoder top |
| 2 | a one-pitch centroid tolerance lets most swaps through | cells/master_array.py (15 x 9, group 1 on the centre slot, point-symmetric pairs); `loris.array.check_centrable` (one 5 nm grid step; tests/test_array.py, the limit case and one step plus 1 nm); the centroid check on the built GDS (tests/test_checks.py); the fault `centroid_swap` in signoff/decoder.toml; the test that swaps every pair of units of different groups in a small array (tests/test_swaps.py) | built for master_array |
| 3 | most opened rungs cannot fail row 2 | fault entries against rows 1 and 2 | open: arrives with the ladder (signoff/pending: unbuilt:fault:ladder_rung_open) |
| 4 | the row-5 budget left out the reference path and the ladder at W = 1 | unit and replica terms: docs/design.md (master unit sizing) and loris/model/mismatch.py; mirror and ladder terms | unit 0.526 %, replica 0.263 %, group 1 : R 0.588 % by hand; 0.574 % over 40 samples of the extracted array (signoff row array_mc_g1_r); mirror and ladder terms open: arrive with the mirrors and the ladder |
| 5 | the supply figure measured the block's lowest draw | row 6 measured as current out of VSS in the static bench | open: arrives with the decoder top |
| 6 | the mirror ratio was left free | the four-unit replica R in master_array (group DR, 4 units); the mirror's 4:1 ratio | replica built; mirror open: arrives with the mirrors (issue 3) |
| 7 | the headroom stack does not close hot | the unit's saturation margin at the locked corners (benches/array.sp, figure array.sat_margin_v); the whole stack | unit margin at least 0.061 V at the seven locked corners on the extracted array (row array_sat_margin, ss_resbcs_3v0_125 worst); the whole stack open: arrives with the ladder and switches |
| 8 | cold operating points blow the CI budget | the array bench is one DC sweep; the times table in docs/design.md | the array bench is one 181-point DC sweep (about 1.1 s a run); times table in docs/design.md; the decoder's static bench open |
| 9 | the kit ships a KLayout LVS deck | `make lvs-klayout` (tools/lvs_klayout.py) on master_array | built for master_array: MATCH with 187 devices on each side (run: `make lvs-klayout`, --no_simplify); run by `make test` in CI beside signoff's Magic and Netgen LVS, which is the sign-off |
| 10 | resistance extraction fails on cells without transistors | parasitics = "rc" on master_array (it has transistors) in signoff/decoder.toml | rc for master_array; "c" for R_R and ring-only cells arrives with them |
| 11 | the drift stretch row cannot be met with an ideal V_REF | the analysis, printed unmet | open: arrives with the reference loop and the drift bench |
