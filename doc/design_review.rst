Design review table
===================

Each finding of the plan's design review and each case of its later reviews has a row: the
case that fails, how much it matters, the fix (or why there is none), and the test or run
that covers it in this project. "Open: arrives with <part>" means the part is not built
yet and its row stands in ``signoff/pending``. Severity is high where a binding row of the
specification would fail, medium where a figure, a gate or a budget would be wrong, and low
where only a document or a stretch row is affected. Figures name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - R_R's low end on the shared VSS: I_REF cannot be read on the extracted netlist, so row 1
       has no reference.
     - high
     - R_R's low end is pin RREF_LO, tied to VSS by the bench through a 0 V source; margins
       come from labelled node voltages.
     - The static bench's output format carries I_REF as its own column (``loris/model/measure.py``;
       ``tests/test_model_measure.py``: a missing, zero or wandering I_REF fails, and one reported twice
       too large fails row 1). Row ``iref_error`` reads I(RREF_LO) on the extracted reference_loop
       at the seven corners against V_REF over R_R as drawn. Open: row 1's static bench arrives
       with the decoder top.
   * - 2
     - A one-pitch centroid tolerance lets most swaps of two units through.
     - high
     - 15 x 9 slots, group 1 on the centre slot, all else in point-symmetric pairs, tolerance
       one 5 nm grid step.
     - ``loris.array.check_centrable`` (``tests/test_array.py``), the centroid check on the built GDS
       (``tests/test_checks.py``), every swap of two units of different groups in a small array
       (``tests/test_swaps.py``), and the fault ``centroid_swap`` in ``signoff/decoder.toml``.
   * - 3
     - Legs 1, 1/2, the termination or a series device opened give no negative increment, so
       they cannot fail row 2.
     - medium
     - The planted rung is leg 8; the others are listed misses of row 2 (``tests/misses.md``).
     - Fault ``ladder_rung_open`` (leg 8's drain on a net of its own) fails row ``ladder_min_increment``
       of the extracted slave path at all seven corners: the step from code 7 to 8 falls by 11.27 to
       11.31 steps. Open: with the static bench the fault moves to row 2
       (``unbuilt:fault:ladder_rung_open``).
   * - 4
     - The row-5 budget left out the replica, the mirror and the ladder at W = 1.
     - high
     - Four-unit replica, mirror devices of 200 um2, ladder devices of 640 um2 in the first cut;
       the budget written per term.
     - ``python3 -m loris.model budget``: at code 31 the group-1 unit gives 0.526 %, the replica
       0.263 %, the mirror 0.202 % and the ladder 0.017 %, in all 0.196 step (sigma); 3.3e-7 of samples
       outside one step. The ladder legs by hand against 100 samples of a schematic ladder agree within
       12 % (``tools/sizing/ladder_mc.py``); the mirror by hand against 40 copies within 30 %
       (``tests/test_model_mirror.py``); group 1 against R on the extracted array, 0.574 % against
       0.588 % by hand (row ``array_mc_g1_r``); the mirror cell's own Monte Carlo row ``mirror_mc``.
   * - 5
     - Row 6 read I(VDD), which misses the 201.6 uA that enters through IOUTP.
     - medium
     - Row 6 is the current out of VSS, I(VDD) + I(IOUTP) + I(IOUTN).
     - ``python3 -m loris.model supply``: fixed draw 474.1 uA at ss_resbcs_3v0_m40, leaving
       125.9 uA for the op-amp, bias, drivers and logic; a schematic probe of the whole stack agrees
       within 0.4 % at the seven corners (``tools/sizing/stack_probe.py``). Open: the static bench
       arrives with the decoder top.
   * - 6
     - The mirror's ratio was left free; 1:4 instead of 4:1 makes every code 75 % off.
     - high
     - The ratio is fixed at 4:1 by the four-unit replica.
     - Cells ``mirror_cascode`` and ``mirror_wilson`` (four input units, one output unit;
       ``tests/test_mirrors.py``); rows ``mirror_error`` and ``mirror_window`` at the seven corners.
       In the loop, ``benches/reference.sp`` prints the replica's current over four I_REF, and row
       ``mirror_ratio_mc`` holds its sigma over 40 samples.
   * - 7
     - The output stack does not close hot (sf, 3.0 V, 125 C, W = 64).
     - high
     - Switch pairs double as cascodes; the hot slow corners take bcs rppd.
     - Row ``stack_margin`` on the extracted master array, master switches and ladder at the seven
       corners, every on device at every code from labelled node voltages: least 62 mV (leg 16's switch,
       ss_resbcs_3v0_125 and sf_resbcs_3v0_125), with the bias levels held as the bias generator will
       hold them (``doc/design.md``, stack table). At five crossings outside the lock the least is
       64 mV (``tools/sizing/slave_crossings.py``). The hand model and ``tools/sizing/stack_probe.py``
       remain the first cut.
   * - 8
     - Cold operating points of 256 codes blow the CI budget.
     - medium
     - One warm-started sweep a bench; the first extracted decoder is timed.
     - The array and mirror benches are DC sweeps; the slave path's bench is one warm sweep of 128
       codes on about 900 extracted devices, 10,100 iterations and 70 s a corner in CI, and the whole
       ``.ci/run`` took 44 min 24 s on two cores (``doc/design.md``, times). Open: the decoder's timing
       arrives with the decoder top.
   * - 9
     - The kit's KLayout LVS deck was said not to exist.
     - low
     - ``make lvs-klayout`` runs it on each cell against the loris netlist.
     - ``make lvs-klayout`` in ``make test`` (``tests/test_lvs_klayout.py``).
   * - 10
     - Magic's resistance extraction fails on cells without transistors.
     - low
     - ``parasitics = "c"`` on such cells, ``"rc"`` on the rest.
     - ``signoff/decoder.toml`` (``"rc"`` on the array and the mirrors). Open: R_R arrives with the
       reference loop.
   * - 11
     - The drift stretch row cannot be met by an all-rppd R_R with V_REF ideal (3.0 % spread).
     - medium
     - R_R takes an rhigh part, whose share is set for the least worst-corner spread (second
       review, case 2).
     - ``python3 -m loris.model drift``: 7.56 % rhigh gives 0.38 % (typ), 0.54 % (bcs, wcs), against
       2.89 % for all rppd; ngspice on the kit's resistors agrees within 0.0002 %
       (``tools/sizing/drift_check.py``). Through the extracted loop, ``benches/loop_drift.sp``
       prints the master unit's spread over the three temperatures at the seven corners (stretch
       row ``loop_fs_drift``); the decoder's own drift bench stays open with the decoder top.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Opened leg 1/2 and opened termination move their code by exactly 0.5 step, on row 1's
       limit, so an accurate decoder passes them.
     - medium
     - Both are listed misses of row 1; two own rows hold code 0 and code 31 within 0.25 step of
       their ideal values at every corner.
     - Rows ``code0_error`` and ``code31_error`` (``benches/slave_ends.sp``, extracted cells, seven
       corners): at most 0.0092 and 0.0113 step healthy, so the code-31 row gates. Faults
       ``leg_half_open`` and ``termination_open`` fail them with 0.499 and 0.51 step. The misses of rows 1
       and 2 are listed in ``tests/misses.md``.
   * - 2
     - The drift row was left to a V_REF source that cannot move it.
     - medium
     - R_R in rppd with an rhigh part.
     - As first review, finding 11; ``tools/sizing/rhigh_share.py`` compares six rhigh lengths at
       typ, bcs and wcs, and the drawn 19.06 um has the least worst-corner spread (0.541 %).
   * - 3
     - A sign pair on top of the leg switches leaves 38 to 56 mV at ss, 125 C.
     - high
     - The sign is merged into three-way leg switches.
     - Cell ``ladder`` draws three-way switches of 8/1 um elements; row ``stack_margin`` holds at least
       62 mV at the seven corners (first review, finding 7).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The replica's drain followed VDD through the mirror's input, moving full scale 0.30 to
       0.36 % between 3.0 and 3.6 V.
     - high
     - R sits under its own always-on device at VBM; the code-31 row gates only once the healthy
       error is under 0.1 step at every corner.
     - Row ``mirror_headroom``: the cascode's input stays at or above 0.8 V with 14.4 uA in, at every
       corner (0.894 V at ss_resbcs_3v0_m40 in the schematic). R's four always-on elements at VBM are
       drawn in cell ``master_switches``; the slave path holds their drain at 1.5 V, and the healthy
       code-31 error is at most 0.0113 step at the seven corners. In the extracted loop VBM comes
       from the bias cell, and row ``iref_supply_change`` holds I_REF from 3.0 to 3.6 V. Open:
       row 4 itself arrives with the decoder top.
   * - 2
     - The rhigh share moves with the resistor corner.
     - medium
     - The share is set for the least worst-corner spread.
     - ``python3 -m loris.model drift`` and ``tools/sizing/rhigh_share.py`` at typ, bcs and wcs
       (first review, finding 11; second review, case 2).
   * - 3
     - The area budget left out the ladder.
     - low
     - The ladder's size was studied against headroom, code error and area; the miss of the area
       stretch row is recorded with its figures.
     - ``tools/sizing/ladder_study.py`` (five sizes of M at the seven corners); ``doc/design.md``,
       area: the ladder is drawn at 52,593 um2 and master_switches at 13,842 um2, 93,613 um2 with the
       array, against 50,000 um2 for the whole decoder.
   * - 4
     - The probe ran at other corners than the lock's.
     - medium
     - Every stack figure is taken at the seven locked corners with that corner's I_REF.
     - ``python3 -m loris.model headroom`` and ``tools/sizing/stack_probe.py``, with I_REF per corner
       from the drift model; the slave path's benches run at the seven locked corners with I_REF
       through a drawn R_R at each corner's resistance (rows ``ladder_code_error`` to
       ``stack_margin``).
   * - 5
     - The drift figures had the wrong sign.
     - low
     - Corrected in the plan.
     - ``tests/test_model_drift.py``: with all rppd, I_REF falls as the temperature rises.

Found in this project's runs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - A stacked PMOS mirror with every bulk on VDD: the top devices' VT rises by about 0.4 V and
       the input node falls to 0 V at ss, -40 C, 3.0 V.
     - high
     - The top devices sit in NWells of their own, tied to their sources.
     - Row ``mirror_headroom``; ``tools/sizing/mirror_study.py``.
   * - P2
     - The four-transistor Wilson mirror's current transfer peaks 65 to 110 times near 10 MHz.
     - medium
     - The reference loop uses the cascode mirror, which has the same static error and spread.
     - ``tools/sizing/mirror_study.py`` (AC transfer at the seven corners).
   * - P3
     - With VBM fixed, the unit drains sit at 0.469 V at ss_resbcs_3v0_m40, below the 0.5 V the
       array bench holds them at (the unit keeps 167 mV there).
     - low
     - VBM, VGL and VBL track the corner: the slave path's bench holds them with replica diodes on
       I_REF, as the bias generator must.
     - ``tools/sizing/stack_probe.py``; row ``stack_margin`` (the unit drains sit at 0.595 to 0.600 V
       at full scale, 71 mV above the knee at fs_3v6_m40). Open: the generator itself arrives with the
       reference loop (``unbuilt:cell:reference_loop``).
   * - P4
     - Dump-side master switches drained at VDD draw up to 1.8 uA of substrate current in PSP
       (ff, -40 C, 3.6 V), which the supply model leaves out.
     - low
     - None needed: 0.4 % of the fixed draw, with 125.9 uA left under row 6.
     - ``tools/sizing/stack_probe.py``.
   * - P5
     - A leg switched to DUMP sits 27 to 40 mV above one switched to an output, through the switch's
       DIBL, and the leg's own DIBL in weak inversion turns that into up to 1.3 % of leg 16 at
       W = 1, -40 C: 0.24 step of code error with M = 160/2 um and 8/0.5 um switch elements.
     - high
     - Ladder L of 3 um (M = 240/3 um) and switch elements of 8/1 um, which cut the offset to 11 to
       17 mV.
     - Row ``ladder_code_error``: at most 0.099 step at the seven corners (ff_resbcs_3v6_m40);
       ``tools/sizing/ladder_study.py`` for the ladder sizes.
   * - P6
     - A gate stepped from VBL to VSS in one DC point does not converge from the last point, and on
       the extracted netlists the first point at -40 C could settle where the servo's replica carries
       nothing.
     - medium
     - Switches turn on at once and are ramped off over seven points; 1 pS from every node to
       ground; a run prints no figures when the servo misses 4 I_REF at any code by 0.01 %.
     - ``benches/slave_path.sp`` and ``benches/slave_ends.sp`` (the servo check); ``doc/design.md``,
       benches.
   * - P7
     - A fault aimed at a row reruns that row's bench at every corner, one run at a time; with three
       faults on the full sweep a two-core CI run would take about an hour (estimated from the times
       of the two-core run, not run).
     - medium
     - code0_error and code31_error come from a four-code bench of the same circuit
       (``benches/slave_ends.sp``); only ``ladder_rung_open`` reruns the full sweep.
     - ``.ci/run`` on a clean clone on two cores (``doc/design.md``, times).
   * - P8
     - The op-amp first sized for gain alone (10/2 um pair, 8 fingers a half, a tail of 2 I_REF)
       crosses the loop's unity gain at 1.2 to 1.9 MHz, past X's pole (R_R with the op-amp's
       input capacitance, about 1 MHz), and leaves 21 to 38 degrees of phase margin with an ideal
       mirror.
     - high
     - The op-amp's gm cut to a tail of I_REF / 4 and a 5/5 um pair of 4 fingers a half, so that
       VGM's 20 pF stays the dominant pole and the loop crosses at 198 to 396 kHz (68.7 degrees
       or more with the ideal mirror); the hand model carries X's pole and the op-amp's mirror pole.
     - ``tools/sizing/opamp_study.py`` (the loop stand-in ``tools/sizing/opamp_loop.sp``);
       ``python3 -m loris.model loop``; rows ``opamp_gain`` and ``opamp_phase_margin``. Open: the
       loop with its real mirror arrives with the reference loop (``unbuilt:cell:reference_loop``).
   * - P9
     - ngspice takes ``m={param}`` on an instance of the kit's MOS subcircuit without a warning and
       gives a wrong small-signal result: a probe's AC loop gain read 110 dB where the DC transfer
       gave 60 dB; with ``m=4`` written out the two agreed.
     - medium
     - Netlists and decks write ``m=1`` and repeat instances, as the project's rule already asks
       of its own subcircuits.
     - ``tests/test_opamp.py`` (every instance has ``m=1``); ``tools/sizing/opamp_study.py``
       writes each finger as its own instance.
   * - P10
     - With its bias taken from I_REF, the op-amp and the loop have a second operating point with
       no current; the loop stand-in settled there at ss_resbcs_3v0_m40 (X at 0 V).
     - high
     - None in the op-amp: IBIAS stays a pin and the benches feed it. The start-up circuit that
       leaves no zero-current state belongs to the loop cell.
     - Row ``startup`` (``benches/startup.sp``, VDD ramped in 10 us from all off): every rail,
       VGM and I_REF within 0.1 % of its operating point at the seven corners. The op-amp is
       biased by the bias cell's beta multiplier, which has its own start-up (P12).
   * - P11
     - Magic names the extracted net pieces differently from one run to the next, and on one
       extraction (the CI run of 0091d1d) slave_path's point after the W = 64 to W = 1 change did
       not converge from the last; gmin and source stepping then settled at VGM = 44 kV with the
       replica off, and the tt and fs_3v6_m40 runs printed no figures.
     - high
     - A bench clamp on VGM that draws 0.1 mA/V above 2.5 V and nothing below it
       (``benches/slave_stack.inc``); VGM peaks at 0.957 V in the healthy sweep.
     - The two failed decks of that run, rerun with the clamp: every figure equal to the earlier
       run's to nine digits; ``.ci/run`` on a clean clone after the change.
   * - P12
     - With IBIAS drawn by a master-unit copy on VGM, the op-amp's tail follows its own output; the
       OTA's imbalance (DA 0.3 V below OUT) makes that positive feedback larger than the output's
       conductance. On the extracted loop at tt the loop gain was 47 dB instead of 76 dB and
       iref_error 1.02 %.
     - high
     - The op-amp's bias comes from a beta multiplier in the bias cell with its own start-up; every
       other copy still comes from VGM.
     - Rows ``iref_error`` and ``loop_phase_margin`` at the seven corners; ``tests/test_bias.py``
       (IBIAS is not drawn by a device on VGM).
   * - P13
     - A parameter written with a unit after braces (``w={pw}u``) is read by ngspice as metres: a
       10 m wide PMOS whose junction leakage at 125 C carried microamperes, so a study deck of the
       bias put its levels at 1.8 to 2.5 V at the hot corners while tt looked right.
     - medium
     - Parameters are written in metres (``{pw*1e-6}``) or carry their unit inside (``lw = 20u``).
     - The study runs that followed at the seven corners. A search of benches/ finds no ``}u``;
       in tools/sizing the only hits are Python format strings, which print numbers.
   * - P14
     - The composer's 0.29 um supply tracks, some 500 um long, dropped the bias cell's VSS and VDD
       by a few millivolts under its 55 uA; its copies of I_REF ran about 3 % low and VBL sat
       41 mV below the schematic's at tt (extracted reference_loop).
     - high
     - Supplies run on 2 um tracks with 1 um risers and two vias at each step.
     - Extracted reference_loop at tt (``signoff sim``): VBM, VGL and VBL within 5, 9 and 14 mV of
       the schematic (1.3772, 1.7846 and 2.2335 V against 1.3818, 1.7936 and 2.2470 V).
   * - P15
     - The first make-before-break sizes (driver PMOS 4 um, delay inverters 0.5/4 um) left 0.4 ns
       between the delay pair (13.4 ns) and the GM64 gate's rise to 90 % of VBM (13.0 ns) at ss and
       -40 C, schematic, before any wiring was added.
     - high
     - Driver PMOS 6 um, delay inverters 0.3/6 um: the delay is 3.4 to 5.4 times the rise over
       process and temperature.
     - ``python3 tools/sizing/driver_race.py``; row ``make_before_break`` at the seven corners on the
       extracted cell; the switch-level test of all 65,536 code pairs in ``tests/test_gates.py``.
   * - P16
     - The drivers draw more charge from the rails than the gate charge alone: 1.37 pC from VBM and
       2.90 pC from VBL at ff_reswcs_3v6_125 (logic bench, extracted), against the 1.0 and 1.8 pC
       that the bias bench injected. With the measured charge the rails dip 59 to 74 mV (limit 50)
       and VBL recovers in 2.83 us at ff_reswcs_3v6_125 (limit 2.5).
     - high
     - None yet. The bias bench injects the measured charge, so rows ``rail_dip`` and
       ``rail_recovery`` stand in signoff/pending until the decoupling and the rail followers are
       resized (decoupling and the rails' drive together).
     - Row ``logic``'s printed vbm_charge_pc and vbl_charge_pc at the seven corners; rows
       ``rail_dip`` and ``rail_recovery`` (pending).
   * - P17
     - pSD covered the p diffusion by 0.18 um across the gates, so the kit's deck reported pSD.i and
       pSD.i1 at all 374 PMOS gate edges of the first logic GDS.
     - low
     - pSD extends 0.4 um past the p diffusion across the gates, and the tie sits 0.6 um from the
       transistors' diffusion so that pSD stays clear of the ntap.
     - drc of cell ``logic`` in ``signoff run``.
   * - P18
     - On the rc extraction of the logic cell the transient stops with "timestep too small" at
       edges (supply mesh pieces of 0.05 Ohm on femtofarads), at tt and ss_resbcs_3v0_m40 even with
       2 ns steps.
     - medium
     - The logic cell is extracted with capacitance only. The rc extraction sums to 16.5 Ohm on a
       switch gate line and 1.1 kOhm on the longest bit line, against drivers of several kOhm.
     - The logic bench at the seven corners on the "c" extraction; the resistance sums were read
       from the rc netlist of the same layout.
   * - P19
     - ``gates.transistors`` raised a bare KeyError for an unknown gate kind when called on its
       own (GateRow refused it properly).
     - low
     - ``transistors`` checks the kind first.
     - ``tests/test_gates.py::test_gate_refuses_unknown_kind``.
   * - P20
     - Some offsets of the logic cell's upper row give cyclic vertical constraints in the channel,
       which no dogleg at a pin can break.
     - low
     - The router refuses a cycle and names its nets and columns; the cell uses an offset that
       routes (50 columns).
     - ``tests/test_router.py::test_cyclic_vertical_constraint_refused``,
       ``tests/test_logic.py::test_cyclic_channel_names_the_nets``.
