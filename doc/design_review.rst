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
       too large fails row 1). Open: the bench arrives with the reference loop and the decoder top.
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
     - The planted rung is leg 8; the others are listed misses of row 2.
     - Open: arrives with the ladder (``unbuilt:fault:ladder_rung_open``).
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
   * - 7
     - The output stack does not close hot (sf, 3.0 V, 125 C, W = 64).
     - high
     - Switch pairs double as cascodes; the hot slow corners take bcs rppd.
     - ``python3 -m loris.model headroom`` and ``tools/sizing/stack_probe.py``: least margin 91 mV
       (leg 1/2, ss_resbcs_3v0_125) both by hand and in the probe; the unit's margin on the extracted
       array (row ``array_sat_margin``). Open: the static bench's labelled margins arrive with the
       ladder and the decoder top.
   * - 8
     - Cold operating points of 256 codes blow the CI budget.
     - medium
     - One warm-started sweep a bench; the first extracted decoder is timed.
     - The array and mirror benches are DC sweeps (``doc/design.md``, times). Open: the decoder's
       timing arrives with the decoder top.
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
       (``tools/sizing/drift_check.py``). Open: the drift bench arrives with the reference loop.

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
     - A schematic ladder at tt, W = 1 (``tools/sizing/ladder_mc.py``): the termination opened moves
       code 31 by +0.484 step and leg 1/2 opened moves code 0 by -0.484 step against the unfaulted run.
       ``loris.model.measure.errors`` gives each code's error for the two rows. Open: the rows and the
       two faults arrive with the ladder (``signoff/pending``).
   * - 2
     - The drift row was left to a V_REF source that cannot move it.
     - medium
     - R_R in rppd with an rhigh part.
     - As first review, finding 11.
   * - 3
     - A sign pair on top of the leg switches leaves 38 to 56 mV at ss, 125 C.
     - high
     - The sign is merged into three-way leg switches.
     - The headroom model and the stack probe use three-way switches: 91 mV least margin.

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
       corner (0.894 V at ss_resbcs_3v0_m40 in the schematic). Open: the replica's device arrives with
       the reference loop.
   * - 2
     - The rhigh share moves with the resistor corner.
     - medium
     - The share is set for the least worst-corner spread.
     - ``python3 -m loris.model drift`` at typ, bcs and wcs (first review, finding 11).
   * - 3
     - The area budget left out the ladder.
     - low
     - The ladder's own issue studies size against headroom and area.
     - Open: arrives with the ladder.
   * - 4
     - The probe ran at other corners than the lock's.
     - medium
     - Every stack figure is taken at the seven locked corners with that corner's I_REF.
     - ``python3 -m loris.model headroom`` and ``tools/sizing/stack_probe.py``, with I_REF per corner
       from the drift model.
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
     - None yet: the bias generator sets VBM per corner.
     - ``tools/sizing/stack_probe.py``. Open: arrives with the bias generator.
   * - P4
     - Dump-side master switches drained at VDD draw up to 1.8 uA of substrate current in PSP
       (ff, -40 C, 3.6 V), which the supply model leaves out.
     - low
     - None needed: 0.4 % of the fixed draw, with 125.9 uA left under row 6.
     - ``tools/sizing/stack_probe.py``.
