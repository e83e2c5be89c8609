# Design

The decoder turns an 8-bit A-law code into a differential output current. A master array
of unit current sources, switched in seven binary groups, sets the segment. A slave M-2M
ladder divides the segment's current into 16 steps, and sign switches steer the result to
IOUTP or IOUTN. Beside the decoder, a reference loop sets the unit current from V_REF over
R_R through a replica of four units and a 4:1 mirror. The reference loop's op-amp drives VGM.
Each built cell is described below with its sizing, its drawing and the runs behind its
figures, followed by the hand model.
The limits of the project's own rows are given in signoff/decoder.toml.

## master_array: the master segment DAC's unit array

### Unit sizing

Choice: **unit W/L = 5/10 um** (one finger sg13_hv_nmos, WL = 50 um2), **V_hold = 0.5 V** at
sizing. The slave path later set the unit drains at 0.6 V, and the array bench follows it.

#### Kit mismatch, as the files apply it

`cornerMOShv.lib` has sections `mos_tt`, `mos_ss`, `mos_ff`, `mos_sf`, `mos_fs` (no mismatch) and
`mos_<corner>_mismatch`, which include `sg13g2_moshv_mismatch.lib` (coefficients) and
`sg13g2_moshv_mod_mismatch.lib` (the `sg13_hv_nmos` subcircuit). Every instance draws
`delvto = agauss(0, delvto_mm/sqrt(m*l*w*1e12))`, `factuo = agauss(1, factuo_mm/sqrt(m*l*w*1e12))`,
`w = agauss(w, dw_mm)`, `l = agauss(l, dl_mm)` (one-sigma values; `mm_ok=1` by default). Mismatch is
on when a run loads a `_mismatch` section; the draw follows `.option seed=N` (signoff writes this
line itself; our own runs did the same). For sg13_hv_nmos: delvto_mm = 0.007, factuo_mm = 0.005,
dw_mm = dl_mm = 3e-9. So the plan's sigma(VT) = 7 mV um/sqrt(WL) and sigma(beta) = 0.5 % um/sqrt(WL)
hold, and the files add a width and a length sigma of 3 nm per device that are not scaled by
area (0.06 % and 0.03 % at 5/10). loris/model/mismatch.py reads these numbers from the two files
and fails if either file is missing or does not match this form.

#### Candidates

The columns VGS, Vov, gm/Id and both knees come from `python3 tools/sizing/unit_char.py`
(2026-12-22). The columns sigma(I)/I and g1:R come from the Pelgrom model in
loris/model/mismatch.py, fed with the tt gm/Id of that run. For each corner it runs one ngspice 45 deck with
`.lib cornerMOShv.lib mos_<p>`, one thread. For each candidate the deck holds a servo copy, with its
drain held at 1.0 V and a current source plus a CCCS on the gate so that I = I_m (read at `.op`: VGS and
PSP's vth, vgt, gm), and a copy on the same gate whose drain is swept from 0 to 1.0 V in 1 mV
steps. The knee is the drain voltage at which the current is 1 % below its value at 1.0 V.
sigma is `unit_sigma_pct` and g1:R is `ratio_sigma_pct(1, ...)`, which is group 1 against the
four-unit replica. The worst knee is the highest at 3.584 uA (1.12 x I_m) over
tt 27 C, ss/sf/ff 125 C and ss/ff/fs -40 C. It is at ss 125 C for L = 8 um and longer, and at
ff -40 C for the three shorter devices.

| W/L um | VGS V (tt) | Vov V (tt) | gm/Id 1/V (tt) | knee V (tt) | worst knee V (corner) | sigma(I)/I % | g1:R % |
|---|---|---|---|---|---|---|---|
| 10/4.5 | 0.744 | 0.177 | 9.49 | 0.620 | 0.659 (ff -40 C) | 0.996 | 1.113 |
| 8/5.5 | 0.790 | 0.226 | 8.07 | 0.536 | 0.574 (ff -40 C) | 0.858 | 0.959 |
| 7/6.5 | 0.829 | 0.266 | 7.17 | 0.469 | 0.503 (ff -40 C) | 0.750 | 0.839 |
| 6/8 | 0.884 | 0.322 | 6.19 | 0.404 | 0.423 (ss 125 C) | 0.633 | 0.707 |
| 5/8 | 0.915 | 0.354 | 5.74 | 0.409 | 0.443 (ss 125 C) | 0.644 | 0.720 |
| 5/9 | 0.936 | 0.375 | 5.47 | 0.391 | 0.444 (ss 125 C) | 0.580 | 0.648 |
| 4.5/10 | 0.977 | 0.417 | 5.00 | 0.391 | 0.465 (ss 125 C) | 0.532 | 0.595 |
| **5/10** | 0.956 | 0.396 | 5.23 | 0.382 | 0.449 (ss 125 C) | 0.527 | 0.589 |
| 4/10 | 1.002 | 0.442 | 4.76 | 0.402 | 0.484 (ss 125 C) | 0.539 | 0.602 |
| 4/12 | 1.042 | 0.483 | 4.40 | 0.404 | 0.504 (ss 125 C) | 0.457 | 0.511 |
| 3.5/13 | 1.095 | 0.535 | 4.01 | 0.427 | 0.543 (ss 125 C) | 0.432 | 0.483 |
| 3/15 | 1.176 | 0.617 | 3.51 | 0.466 | 0.607 (ss 125 C) | 0.387 | 0.433 |
| 2.5/18 | 1.293 | 0.734 | 2.97 | 0.530 | 0.702 (ss 125 C) | 0.341 | 0.381 |

Vov is PSP's vgt, the tt VT is 0.56 V, and the table is at 3.2 uA unless it says otherwise. Short
devices have a high 1 % knee even though their vdss is low (10/4.5: vdss 0.19 V), because their
current keeps rising with drain voltage up to 1.0 V. Long devices have a high knee because their
Vov is large.
The knee is lowest near L = 8 to 10 um.

#### V_hold

Going down from IOUT (1.65 V) come the sign switch, the leg switch and the ladder leg, all
saturated. Then comes the ladder input node, near 0.7 V at tt with W = 64 (the plan's probe). The
master switch pair sits below it and works as the unit's cascode; the unit has no cascode of its
own. A group-64 switch of 128/0.5 um (ng = 16) has PSP vdss = 0.150 V at tt (204.8 uA) and 0.191 V at
ss or sf 125 C (229.4 uA). The run was `python3 tools/sizing/switch_estimate.py`: a servo-fed switch with its source at 0.5 V (an estimate for the headroom, not the switch's design).
With V_hold = 0.5 V the switch keeps 0.2 V at tt, and the unit's margin is 0.118 V at tt. At ss 125 C
the margin is 0.066 V at 3.2 uA (bench) and 0.051 V at 3.58 uA (table). 0.5 V splits the room
between the two devices. The unit's worst knee (0.449 V) is below it at every corner, and the
switch still has its vdss plus about 50 mV at tt. At 0.5 V the unit's gds/Id is 2.2 %/V (tt), so
10 mV between two groups' drains gives a 0.02 % ratio error.

#### Choice, and the row-5 terms of the unit

5/10 has the lowest sigma of the candidates whose worst knee is at or below 0.45 V. Compared with
the first cut 5/9 it gives -9 % sigma, a knee +5 mV higher and 11 % more gate area. Row 5 at code 31
(group 1, step 1/31.5 = 3.17 %) fails in 0.3 % of samples if the total sigma is 1.07 %. Unit terms
at tt, 3.2 uA, VDS = 0.5 V (gm/Id 5.22): group-1 unit 0.526 %, four-unit replica 0.263 %, ratio
g1:R 0.588 % (plan: 0.7 % and 0.35 %). With the mirror at 0.3 %, that leaves sqrt(1.07^2 - 0.588^2 -
0.3^2) = 0.84 % for the ladder at W = 1 and the rest. With 5/9 it would leave 0.80 %.

#### Bench and Monte Carlo check

benches/array.sp drives the cell through its ports and runs one DC sweep (181 points):
every group drain held at 0.6 V, the replica R fed by a bench servo (I(DR) = 4 I_m, DR at
0.6 V), so VGM is set as the reference loop would set it. It prints each group's error
against k/4 I(R), the worst of them, group 1's error (for Monte Carlo), the saturation margin
and V(VGM). Its rows are array_ratio and array_sat_margin at the seven locked corners, and
array_mc_g1_r, the sigma over 40 fixed-seed samples at tt.

On the extracted cell, with the drains at 0.5 V as the bench held them then (run:
`signoff sim signoff/decoder.toml array --corner tt`, 2026-12-22):

| figure | tt, no mismatch | 40 samples at tt |
|---|---|---|
| worst ratio error | 0.0075 % (group 64) | 0.21 % to 1.59 % |
| group 1 against R | 0.0007 % | sigma 0.574 % |
| group 64 against R | -0.0075 % | sigma 0.316 % |
| saturation margin | 0.114 V | 0.113 to 0.114 V |
| V(VGM) | 0.957 V | |

Monte Carlo against the Pelgrom hand figure (loris/model/mismatch.py, gm/Id 5.22 at 0.5 V):

| figure | MC sigma, 40 seeds (extracted) | hand | MC / hand |
|---|---|---|---|
| group 1 : R | 0.574 % | 0.588 % | 0.98 |
| group 64 : R | 0.316 % | 0.271 % | 1.17 |

Both agree within 30 %; a 40-sample sigma is itself uncertain by about 11 %. The corners'
figures on the extracted cell are in the corners table below.

One bench run (187 devices, 181 points, one thread) takes about 1.1 s of ngspice; the
whole `signoff sim ... array --corner tt` with the extraction and 40 samples took 2 min 15 s
on 8 cores.


### Corners (run: `.ci/run` on a clean clone of aeb4e40 on two cores, 2026-12-23; extracted cell)
| corner | worst ratio error % | saturation margin V |
|---|---|---|
| tt | 0.0051 | 0.214 |
| ss_resbcs_3v0_m40 | 0.0052 | 0.234 |
| ss_resbcs_3v0_125 | 0.0060 | 0.161 |
| ff_resbcs_3v6_m40 | 0.0054 | 0.236 |
| ff_reswcs_3v6_125 | 0.0056 | 0.172 |
| sf_resbcs_3v0_125 | 0.0059 | 0.164 |
| fs_3v6_m40 | 0.0053 | 0.235 |

The bench holds I_m at 3.2 uA at every corner, and the group drains at 0.6 V, where the slave
path's bias levels put the selected group's drain at full scale (0.595 to 0.600 V over the
seven corners, see the slave path below). At 0.5 V, the hold voltage before the slave path
existed, the same cell gave 0.0130 % and 0.061 V at ss_resbcs_3v0_125. Group 1 against R
over 40 samples at tt is 0.575 % sigma at 0.6 V (row array_mc_g1_r).

### Pattern
15 x 9 slots generated by `loris.patterns.centrosymmetric_pattern` in cells/master_array.py:
group 1 on the centre slot; the four-unit replica R, group 2 and group 4 on the innermost
point-symmetric pairs (sorted by distance from the centre, so the reference and the groups
of the lowest segments sit where gradients move them least); the two dummy pairs on the
four corners; groups 8, 16, 32 and 64 share the other 60 pairs, each pair going to the
group furthest behind its share, so every spread group has about the same mean distance
from the centre (a radial, quadratic gradient then moves their ratios little). Every group
is point-symmetric, so every centroid lies exactly on the centre, and any swap of two
units of different groups moves a centroid by at least pitch/64 (0.17 um in x). One ring
of dummy units surrounds the 15 x 9 slots (17 x 11 = 187 devices).

        d 32 64 64 64 64 64 64 32 16 64 32 16 64  d
       32 64 64 32 64 32 32  8 64 64 32 64 16 32 64
       16 64 64 64 64 32 32  4 64 64 32 32  8 32 64
        8 32 64 64 16 16  2  R  4 64 64  8 32 64 64
       64 64 16 16 64 64  R  1  R 64 64 16 16 64 64
       64 64 32  8 64 64  4  R  2 16 16 64 64 32  8
       64 32  8 32 32 64 64  4 32 32 64 64 64 64 16
       64 32 16 64 32 64 64  8 32 32 64 32 64 64 32
        d 64 16 32 64 16 32 64 64 64 64 64 64 32  d

### Drawing
- Unit: the kit's nmosHV PCell, one finger, W/L from cells/master_array.py (see the
  sizing section). Gate contacted on a poly tab below the channel (Cnt.e keeps the
  contact 0.33 um from Activ).
- Below every row: a channel of Metal2 tracks (one per net the row's units need, left-edge
  assignment in loris/router.py) and a p+ substrate-tie strip. Units send Metal1 stubs
  down: gate to the VGM track, drain to its group's track, source to the tie strip.
  Dummies send all three to the tie strip (VSS). No routed shape crosses a gate.
- The tie strips keep every N+ Activ within LU.b (20 um) of a substrate tie ("SG13G2
  Layout Rules", section 7.2.2) and end on the guard ring's sides.
- Tracks leave on the left, across the ring, to one vertical Metal3 trunk per net; each
  trunk carries its net's label and pin (Metal3). VSS is labelled on the ring's Metal1.
- One ThickGateOx region covers the array and its ring.
- The unit has no cascode of its own. The master switch pair above it runs saturated and
  is the cascode.

### Figures (run: `signoff run signoff/decoder.toml -v`, 2026-12-22, this machine)
| figure | value |
|---|---|
| devices (LVS) | 187 (131 active, 56 dummies), 10 ports |
| area (master_array.area_um2) | 27,178 um2 |
| slot pitch | 11.68 um x 11.655 um (136.1 um2 a slot) |
| wiring (master_array.wiring_fF) | 2,119 fF, 2,034 extracted resistors |

### Times (the same run; 8-core machine, signoff's runs sharing the cores)
| step | seconds |
|---|---|
| build (`make`: GDS, SPICE, intent) | 1 |
| own checks (`make check`) | under 1 |
| the kit's KLayout LVS (`make lvs-klayout`) | 4 |
| DRC (the kit's KLayout deck, no density) | 6 |
| LVS (Magic and Netgen) | 1 (after extraction) |
| extraction with "rc" (pex) | 123 |
| spec: the array bench at 7 corners and 40 samples | 133 (runs alongside pex) |
| whole `signoff run` | 135 |

The decoder's CI budget starts from these: extraction of 187 devices with "rc" costs about
two minutes, one array-bench point about 6 ms of ngspice. The decoder (about 700 devices) is
to be timed when its first extracted netlist exists.

## mirror_cascode: the reference loop's 4:1 mirror

The replica R (four master units, 12.8 uA at tt) draws the mirror's input current; the
mirror's output carries a quarter of it into R_R, whose top (X) the loop holds at V_REF.
V_REF is 1.2 V, the first-cut value of the bench's ideal source, so R_R is 375 kOhm at
typ. The mirror's ratio error is a gain error of every code, and its change with VDD adds
to row 4.

### Circuit

| device | units | W/L um | source | gate | drain | bulk |
|---|---|---|---|---|---|---|
| M1, input bottom | 4 | 20/10 | VDD | NA | NA | VDD |
| M2, output bottom | 1 | 20/10 | VDD | NA | NB | VDD |
| M3, input top | 4 | 20/5 | NA | IN | IN | NA |
| M4, output top | 1 | 20/5 | NB | IN | OUT | NB |

mirror_wilson has the same devices, with the output bottom device as the diode: M1 (VDD,
NY, NX), M2 (VDD, NY, NY), M4 input top (NX, IN, IN), M3 output top (NY, IN, OUT).

The top devices sit in NWells of their own, tied to their sources. With their bulk on VDD
their VT rises by about 0.4 V (1.13 V against 0.69 V at tt, 10/10 um units) and the input
node falls to 0 V at ss, -40 C, 3.0 V, where the replica's always-on device needs about
0.75 V. The bottom units have 200 um2 each for the ratio's spread (0.20 %). The top units
are 20/5 um for a low VSG; their mismatch only moves the bottom drains apart, which
gives 0.0001 % of spread.

### Study

Figures at the operating point (output at 1.2 V, 12.8 uA in), at tt unless the column
says otherwise. Hand figures are from `python3 -m loris.model mirror`, schematic figures
from `python3 tools/sizing/mirror_study.py` (both 2026-12-22, kit PSP models).

| mirror | systematic error % | change, 3.0 to 3.6 V % | sigma % (hand; 40 copies) | R_out GOhm | V(IN) at ss, -40 C, 3.0 V | 1 % knee V | AC transfer |
|---|---|---|---|---|---|---|---|
| simple | +0.170 (+0.114 to +0.237 over the corners) | 0.063 | 0.202; 0.196 | 0.30 | 1.914 | above 2.8 | flat, -3 dB at 5.6 MHz |
| cascode | +0.00002 | 0.00008 | 0.202; 0.202 | 328 | 0.927 | 3.02 | flat, -3 dB at 4.5 MHz |
| Wilson | +0.00002 | 0.00008 | 0.202; 0.174 | 328 | 0.927 | 2.30 | peaks 65 to 112 times near 10 MHz |

The cascode is chosen for the reference loop. It has the Wilson's static error and spread,
keeps its output current 0.7 V further up, and has no resonance inside the loop. The
Wilson's internal feedback loop is poorly damped with these device sizes. The simple
mirror is 0.11 to 0.24 % off (0.035 to 0.075 step at code 31), and its supply term takes a
fifth of row 4.

The hand model works from the units' operating points at each corner
(loris/model/data/mirror_units.csv, written by `python3 tools/sizing/mirror_units.py`).
The systematic error is the integral of gds/Id over the drain-voltage difference of the
bottom pair, which the cascode reduces by its output device's gm/gds. At tt the hand and
the schematic agree as follows: simple error 0.1709 % against 0.1697 %, supply change
0.0636 % against 0.0634 %, cascode R_out 328 GOhm against 328 GOhm, cascode error
+0.00002 % against +0.0000225 %, and sigma 0.202 % against 0.202 % over 40 copies.
`tests/test_model_mirror.py` repeats this comparison at tt in every test run. The
hand compliance is the saturation edge (2.85 V cascode, 2.11 V Wilson), which lies below
the simulated 1 % knee, as it should.

### Bench and rows

benches/mirror.sp drives mirror_cascode with an ideal input current and holds its output,
in four DC sweeps and one operating point: the error at the operating point, the output
swept from 0.5 V to VDD - 0.1 V (the 1 % knee) and from 0.5 V to 1.5 V (the window), the
input current swept from 1 uA to 20 uA (worst error, and V(IN) at 14.4 uA, which is
4 I_REF at bcs, -40 C), and VDD at 3.0 V and 3.6 V.

| row | figure | reason for the limit |
|---|---|---|
| mirror_error | err_abs_pct | 1/64 step at the top of a segment |
| mirror_window | err_window_pct | the same, with the output from 0.5 V to 1.5 V |
| mirror_input_range | err_iin_pct | the same, from 1 uA to 20 uA in |
| mirror_supply | supply_change_pct | a tenth of row 4 |
| mirror_headroom | vin_v | the replica's always-on device above the 0.56 V unit drains |
| mirror_knee | out_knee_v | R_R's top at 1.2 V, with 0.3 V to spare |
| mirror_mc | err_pct, sigma of 40 samples at tt | the mirror's share of row 5 |

On the extracted cell (run: `signoff run signoff/decoder.toml -v`, 2026-12-22):

| corner | error % | worst in window % | 1 to 20 uA, worst % | change, 3.0 to 3.6 V % | V(IN) at 14.4 uA V | 1 % knee V |
|---|---|---|---|---|---|---|
| tt | -0.0016 | 0.0017 | 0.0021 | 0.00008 | 1.375 | 3.02 |
| ss_resbcs_3v0_m40 | -0.0019 | 0.0020 | 0.0024 | 0.00007 | 0.892 | 2.76 |
| ss_resbcs_3v0_125 | -0.0013 | 0.0014 | 0.0018 | 0.00011 | 1.104 | 2.66 |
| ff_resbcs_3v6_m40 | -0.0019 | 0.0020 | 0.0025 | 0.00006 | 1.719 | 3.36 |
| ff_reswcs_3v6_125 | -0.0013 | 0.0013 | 0.0017 | 0.00010 | 1.927 | 3.26 |
| sf_resbcs_3v0_125 | -0.0014 | 0.0014 | 0.0018 | 0.00010 | 1.272 | 2.66 |
| fs_3v6_m40 | -0.0019 | 0.0019 | 0.0024 | 0.00007 | 1.550 | 3.36 |

The sigma over 40 samples at tt is 0.204 % (hand 0.202 %). The extracted error,
-0.0016 % at tt against +0.00002 % in the schematic, comes from the wiring; it is 1/30 of
the row's limit. The same bench was also run outside CI at the crossings the
specification's ranges allow (`signoff sim signoff/decoder.toml mirror --corner C --at
vdd=3.0,3.6` for ff_reswcs_3v6_125, ss_resbcs_3v0_m40, sf_resbcs_3v0_125 and fs_3v6_m40):
every row holds, and fast and hot at 3.0 V keeps V(IN) at 1.33 V and the knee at 2.66 V.
The mirror has no passive part. mirror_wilson is signed off in drc, lvs and pex, but no
bench measures its extracted netlist.

### Drawing

- Bottom row `d A A B A A d` (A input, B output, d dummy), 20/10 um units, so both
  centroids sit on the row's centre. Every gap holds an n+ tie joined to the ring, and
  each source is bridged to the tie beside it.
- Top row: the four input units in one NWell and the output unit in another, each well
  with a dummy at either end and ties on its own source net. Every NWell keeps 1.85 um
  from a well of another net (NW.b1 asks 1.8 um, "SG13G2 Layout Rules", section 5.1).
- One channel of Metal2 tracks between the rows takes Metal1 stubs from both
  (`loris.mirrors.channel_tracks`). IN and OUT rise on Metal3 to labels and pins on the
  top edge; VDD is labelled on the ring.
- An n+ VDD guard ring, its NWell a band under the ring only. The cell has no substrate
  tie inside, since it has no VSS port. The block around it must tie the substrate.

| figure | mirror_cascode | mirror_wilson |
|---|---|---|
| size | 85.28 x 50.00 um (4,264 um2) | the same |
| devices (LVS) | 16 (10 active, 6 dummies) | 16 |
| wiring (CELL.wiring_fF) | 194.6 fF | 203.1 fF |

## Drawing and checks

### Kit PCells and rules

Every transistor is the kit's own PCell (SG13_dev: nmosHV, pmosHV), loaded into a plain
klayout.db Python. The library is written against KLayout's application module, so
klayout.db is registered as `pya` before it is imported, and its parameters are given as
strings ('5u'). The generators read each placed variant's Activ, gate poly and source and
drain pins from the variant itself (`loris.devices.outline`), and place stubs and tabs on
them. Drawing rules are read by their names in "SG13G2 Layout Rules" (M1.b is read as
M1_b) from the kit's PCell technology file, as are the drawing grid and the PCells' least
W and L. Track and trunk pitches, the tie teeth and the gate tab are loris's own spacings,
above the rules. The kit's KLayout DRC deck is the judge of every rule.

### Unit arrays

A unit array is described in its cell file by these keys:

| key | meaning |
|---|---|
| name, kit | cell name and kit (ihp-sg13g2) |
| device, w, l, fingers | the unit: sg13_hv_nmos, W and L in um, one finger |
| groups | pattern token to drain net and unit count |
| dummy | token of a dummy unit, all of whose terminals are on the source net |
| source, gate | source and substrate net (VSS), gate net of the active units (VGM) |
| pattern | rows of tokens, top row first (`loris.patterns`) |
| dummy_rows, gap | rings of dummy units around the pattern (1), Activ space in a row (1.0 um) |

A pattern whose group centroids can't be centred within one grid step is refused. Below
every row run a channel of Metal2 tracks and a p+ tie strip. The channel router
(`loris/router.py`) assigns the tracks by the left-edge algorithm, without doglegs, and
stretches every net's span to the channel's exit. Each pin is a Metal1 stub coming down
from the row, so it crosses other nets' tracks without touching them. A p+ guard ring
ties the substrate to VSS around NMOS arrays, and an n+ ring in NWell ties the well to
VDD around PMOS. Contacts along a tie are 0.5 um apart or closer.

### The array's own checks

`make check` runs `python3 -m loris.checks` on each built unit array with the intent the
generator wrote beside it (`loris/intent.py`: cell, grid, groups, gate and dummy nets,
listed nets, rings with their drawn outer box). A differential pair's intent also names each
half's gate net (gate_nets) and the tail (source_net), which a unit's other diffusion must
reach in place of the dummy net. The layout is read flat from the top cell. Inside NWell,
p+ Activ is a PMOS unit's diffusion and n+ Activ a well tie; outside, the reverse. Net labels are the top cell's texts on the Metal1 to Metal3 text layers. Nets are
formed by klayout.db's LayoutToNetlist through Cont and the vias, with no device
extraction, and the substrate does not conduct, so two ties join only through drawn
metal. A unit's diffusions are the pieces of Activ that share an edge with its gate.
All geometry is compared exactly in database units. An unreadable input exits with
status 2.

| check | passes when |
|---|---|
| centroid | every group's centroid (the mean of its gate centres) lies within one grid step of the centre of all unit gates, in x and in y |
| neighbours | every active unit has a unit of the same gate size at the array pitch on all four sides |
| ring | each ring's tie (p+ for ptap, n+ in NWell for ntap) and its Metal1 are each one piece around every unit gate, on the one net labelled with the ring's supply, with the drawn outer box |
| connected | every listed net is one labelled piece, no piece carries two names, and every unit's gate and diffusions reach their nets |
| gates | no Cont, metal or via shape overlaps a unit gate |

### The kit's LVS deck

`make lvs-klayout` runs the kit's KLayout LVS deck on each cell in deep mode with
`--no_simplify`, so parallel units stay separate devices and their count is compared.
`loris.lvs` reads the loris netlist through klayout.db with a reader delegate that takes
the kit MOS calls as four-terminal devices, and writes the CDL the deck reads. A cell
matches when the kit script exits 0, its log holds one match line, no mismatch line and
its closing run-time line, and its report reads back with every circuit pair at Match.

## Hand model

loris/model holds the decoder's hand figures. Each command prints its table, and each
figure is compared once with a second calculation or a simulation.

| command | figures | compared with | agreement |
|---|---|---|---|
| `python3 -m loris.model table` | y for the 128 magnitudes (Kaneko, N = 16, b = 1/2) | the A-law outputs rebuilt from the segment intervals of ITU-T Recommendation G.711 | equal for all 128 codes |
| `python3 -m loris.model static FILE` | rows 1, 2 and 5 from the static bench's output | cases worked by hand | exact |
| `python3 -m loris.model mirror` | the three mirrors at the locked corners | the schematic study and the extracted bench | see the mirror section |
| `python3 -m loris.model ladder` | leg and code sigma of the M-2M ladder | 100 samples of a schematic ladder (`tools/sizing/ladder_mc.py`) | within 12 % on every leg |
| `python3 -m loris.model budget` | row 5 per term, and the share of samples within one step | built from the figures above | |
| `python3 -m loris.model drift` | R_R's spread over -40, 27 and 125 C | the kit's resistors in ngspice (`tools/sizing/drift_check.py`) | within 0.0002 % |
| `python3 -m loris.model supply` | current out of VSS at full scale | a schematic probe of the whole stack (`tools/sizing/stack_probe.py`) | within 0.4 % |
| `python3 -m loris.model headroom` | vds - vdss of every stack device | the same probe | within 40 mV or 30 % |

The static bench writes its result with ngspice's `wrdata` (`wr_singlescale`,
`wr_vecnames`): 256 rows with the columns `code` (128 B1 + magnitude; B1 = 1 steers to
IOUTP), `ioutp`, `ioutn` (current into each output pin) and `iref` (I_REF at RREF_LO).
Numbers are read exactly, as fractions.

### Row 5

| term | code 15 % | code 15 steps | code 31 % | code 31 steps |
|---|---|---|---|---|
| group-1 unit | 0.526 | 0.082 | 0.526 | 0.166 |
| four-unit replica | 0.263 | 0.041 | 0.263 | 0.083 |
| mirror ratio 4:1 | 0.202 | 0.031 | 0.202 | 0.064 |
| ladder at W = 1 | 0.465 | 0.072 | 0.017 | 0.005 |
| root-sum-square | 0.776 | 0.120 | 0.622 | 0.196 |

Code 31 is the worst code, because group 1 is the noisiest group and a step is 1/31.5 of
its output. The ladder term is small there: code 31 takes every leg but the termination.
By a normal distribution, 3.3e-7 of samples fall outside one step at code 31. None of
20,000 draws of the linear model over all 128 codes did (seed 1). The ladder devices run
at gm/Id 29 to 31 /V at W = 1 (schematic, tt), not the 24 /V first assumed. The budget
leaves out systematic errors, which the static bench adds.

### Drift, supply and headroom

R_R is 27 rppd segments of 1/49.700 um and one rhigh segment of 1/19.060 um (7.56 % rhigh),
374.98 kOhm at typ, 27 C. Its spread over -40, 27 and 125 C is 0.38 % at typ and 0.54 % at
bcs and wcs, against 2.89 % for all rppd. rppd's contact heads (-950 ppm/K) bring all-rppd
R_R to -0.92 % at -40 C and +1.99 % at 125 C, against -0.96 % and +2.05 % for its body alone.

| corner | I_REF uA | fixed draw uA | left of 600 uA | least stack margin mV (hand; probe) |
|---|---|---|---|---|
| tt | 3.200 | 422.4 | 177.6 | 156; 139 (master switch) |
| ss_resbcs_3v0_m40 | 3.592 | 474.1 | 125.9 | 184; 166 (master switch) |
| ss_resbcs_3v0_125 | 3.579 | 472.4 | 127.6 | 91; 91 (leg 1/2) |
| ff_resbcs_3v6_m40 | 3.592 | 474.1 | 125.9 | 164; 146 (master switch) |
| ff_reswcs_3v6_125 | 2.879 | 380.0 | 220.0 | 116; 99 (master switch) |
| sf_resbcs_3v0_125 | 3.579 | 472.4 | 127.6 | 99; 99 (leg 1/2) |
| fs_3v6_m40 | 3.188 | 420.8 | 179.2 | 172; 155 (master switch) |

The fixed draw is 127 group units, 4 replica units and the R_R branch at that corner's
I_REF. The stack is the plan's probe (biases VGL 1.72 V, VBM 1.33 V, VBL 2.13 V, 64 I_REF
into the ladder, outputs at 1.65 V). The hand device model is fitted to the kit's PSP
by `python3 tools/sizing/op_table.py`. Its saturation voltage runs 15 to 35 mV below
PSP's, so hand margins are optimistic by up to 31 mV. With VBM fixed, the unit drains fall
to 0.469 V at ss_resbcs_3v0_m40 (the unit keeps 167 mV there), so the bias generator must
set VBM per corner. In PSP, the dump-side master switches, drained at VDD, draw up to 1.8 uA
of substrate current (ff, -40 C, 3.6 V), which the supply model leaves out.

## ladder and master_switches: the slave path

### Circuit

The master group that a code selects feeds node MS through its on switch. From MS an M-2M
ladder of NMOS units with a common gate (VGL) and bulk at VSS divides the current into legs of
16, 8, 4, 2, 1 and 1/2 of 32, with a termination of 1/2 to DUMP. M is 12 one-finger units of
20/3 um (240/3 um). Each series device (2M) is 24 units. Every leg ends in a three-way switch
to IOUTP, IOUTN or DUMP, so the sign needs no switch of its own. A switch is an array of 8/1 um
elements, one for each 1/64 of the ladder input (32, 16, 8, 4, 2 and 1 per switch, and one
always-on element at VBL for the termination). The gates swing from VSS to VBL, and the on
switch runs saturated as the leg's cascode. The master group switches are elements of
9.375/0.5 um, one per master unit, so every group runs at one current density. Group k has k
elements to MS and k to DUMP, with gates swinging from VSS to VBM. The replica R has its own
four always-on elements at VBM, with drain RD, so that its drain sits where the units' drains
sit at any VDD.

| cell | ports | labelled inside |
|---|---|---|
| ladder | MS IOUTP IOUTN DUMP VGL VBL VSS, and G16P G16N G16D to GHP GHN GHD (P to IOUTP, N to IOUTN, D to DUMP; H is leg 1/2) | N1 to N5 (ladder nodes), L16 L8 L4 L2 L1 LH (leg drains), LT (termination drain) |
| master_switches | D1 to D64 and DR (group and replica drains), MS, DUMP, RD, VBM, VSS, GM1 GD1 to GM64 GD64 (M to MS, D to DUMP) | |

Both cells are rows of one-finger units over their own Metal2 channels inside one p+ ring
(loris/rows.py). The ladder's units sit on a 34 x 6 point-symmetric grid with a dummy at each
row end, so that every ladder device's centroid is the grid's centre. Each leg's P, N and D
elements are interleaved in P N D D N P blocks, which puts their centroids on one point,
except for leg 1/2, which has one element of each. The master pairs are drawn in M D D M
blocks. tests/test_ladder.py reads the unit counts and the point symmetry of every ladder
device from the built GDS.

### Ladder unit

The study (`python3 tools/sizing/ladder_study.py`, schematic, one fixed VBM of 1.33 V and
VBL of 2.13 V, VGL scanned from 1.5 V to 2.0 V for each size, 8/0.5 um leg switch elements)
compared five sizes of M at the seven locked corners.

| M um | gate area um2 | least margin above the units mV (corner, device) | worst code error, steps (corner, W, code) | leg-16 sigma at W = 1, % of the input | VGL V |
|---|---|---|---|---|---|
| 320/2 | 10,880 | 91 (ss_resbcs_3v0_125, leg 1/2) | -0.188 (ff_resbcs_3v6_m40, 1, 15) | 0.231 | 1.72 |
| 160/2 | 5,440 | 79 (ff_reswcs_3v6_125, master switch) | -0.221 (ff_resbcs_3v6_m40, 1, 15) | 0.311 | 1.76 |
| 240/3 | 12,240 | 76 (ss_resbcs_3v0_125, leg 1/2) | -0.118 (ff_resbcs_3v6_m40, 1, 15) | 0.206 | 1.76 |
| 160/1 | 2,720 | 95 (ss_resbcs_3v0_125, leg 1/2) | -0.528 (ff_resbcs_3v6_m40, 1, 15) | 0.469 | 1.74 |
| 480/3 | 24,480 | 90 (ff_reswcs_3v6_125, master switch) | -0.094 (ff_resbcs_3v6_m40, 1, 15) | 0.153 | 1.70 |

The code error separates the sizes. It is worst at W = 1 and at the cold corners, where leg
16 takes 0.5 to 3 % too much. At W = 1 the legs run in weak inversion, where the ladder is
linear in theory, but a leg switched to DUMP has its drain 27 to 40 mV higher than one
switched to an output. The dump-side switch sees VDD on its drain, and its DIBL moves its
source. The leg's own DIBL then turns that offset into current, since in weak inversion the
current follows the drain through the barrier exponentially: leg 16 ran 1.26 % high at
ff_resbcs_3v6_m40 with M = 160/2 um and 8/0.5 um switches. A longer
ladder L weakens the second step, and a longer switch L the first. Runs of the slave path
bench on schematic variants at ff_resbcs_3v6_m40 and fs_3v6_m40, with the same fixed biases,
gave these worst code errors. The variants were made with a scratch script that is not in
the repository.

| M um | switch element um | dump-side offset of leg 16 mV | worst code error, steps |
|---|---|---|---|
| 160/2 | 8/0.5 | 39 | 0.243 |
| 160/2 | 8/1 | 16 | 0.177 |
| 160/3 | 8/0.5 | 39 | 0.159 |
| 160/3 | 8/1 | 16 | 0.115 |
| 240/3 | 8/1 | 16 | 0.091 |
| 320/2 | 8/0.5 | 39 | 0.190 |

M = 240/3 um with 8/1 um switch elements leaves 0.15 step of the 0.25 step limit at the
schematic's worst corner, and the leg-16 sigma is the lowest but one. 480/3 um would halve
the error again, but its gate alone (24,480 um2) is larger than the room the area budget left
beside the array. The longer switch needs VBL about 70 mV higher for the same leg drain.

### Bias levels

With one fixed VBM, the unit drains fall to 0.469 V at ss_resbcs_3v0_m40, below the unit's
knee (0.501 V there). Every size in the study misses 50 mV there, so the biases must track the
corner. The bench holds them as the bias generator will: each is a diode-connected replica of
its device carrying its full-scale current, derived from I_REF, with its source on a level.

| bias | replica | current | level (node at full scale) |
|---|---|---|---|
| VBM | one master switch element, 9.375/0.5 um | I_REF | 0.61 V (unit drains) |
| VGL | one ladder unit, 20/3 um | 64 I_REF / 24 | 0.85 V (MS) |
| VBL | one leg switch element, 8/1 um | I_REF | 1.28 V (leg drains) |

The diode has vds = vgs, where the switch in the stack has about 0.25 V, so the nodes settle a
little below their levels (DG 0.595 to 0.600 V at full scale). The levels at each corner are
in the stack table below. The generator itself is part of the reference loop, which is not
built yet, and its pending row says that it must give these levels.

### Benches

`benches/slave_path.sp` instantiates the extracted master_array, master_switches and ladder.
The outputs are held at 1.65 V, DUMP at VDD, and the ladder's DUMP pin has its own source,
so that the ladder's input is the sum of its three pin currents. R_R is drawn as the
reference loop draws it (27 rppd and one rhigh segment) with V_REF = 1.2 V across it. A servo
(two current-controlled current sources at VGM) holds the replica R at four times I(R_R), as
the loop will. One DC sweep of an index runs 32 codes at W = 64 and at W = 1 on each output,
with eight points a code. Between codes, the switch that turns on is fully on at the first
point, and the one that turns off is ramped down over the other seven. A single step of a gate
from VBL to VSS fails to converge from the last point, and ngspice then starts that point
again from scratch (about 250 iterations, against 4 to 5 a point). The sweep takes 4,400
iterations on the schematic netlists (25 s at tt, one core) and 10,100 on the extracted ones
(230 s at tt, on a machine busy with other runs). The bench reads every margin from labelled
node voltages, and reads vdss from a copy of each on device driven from the same nodes. The unit's knee comes from a
unit copy at VGM whose drain is swept along the index. A run prints no figures when the servo
misses 4 I_REF at any code by more than 0.01 %. A clamp on VGM that draws nothing below 2.5 V keeps a
restarted point out of a spurious state in which PSP, with VGM at kilovolts, holds the replica
off; one extraction fell into it at tt and fs_3v6_m40 before the clamp.

`benches/slave_ends.sp` runs the same circuit (benches/slave_stack.inc) over codes 0 and 31 at
W = 1 on each output, in 25 points. It carries code0_error and code31_error, so that the two
faults aimed at them run a short bench. Its figures equal slave_path's at tt (0.00133 and
0.00605 step on the schematic netlists). `benches/slave_mc.sp` drives the extracted ladder
alone with 3.2 uA and reads leg 16's share at W = 1. It takes two operating points, code 0 and code 16. A
warm sweep between them was tried; at sample 30 its first point failed gmin and source
stepping, fell to ngspice's transient operating point and ran for over 28 minutes, while the
two operating points converge there in 14 s.

### Stack (run: `.ci/run` on a clean clone of aeb4e40 on two cores, 2026-12-23; extracted cells)

DG is group 64's drain, MS the ladder input and L16 leg 16's drain, all at W = 64, code 31,
IOUTP. The least margin is over every on device at every code, both weights and both outputs.
The dump-side offset is leg 16's drain on DUMP less on IOUTP, at W = 64.

| corner | VBM V | VGL V | VBL V | DG V | MS V | L16 V | least vds - vdss mV (device) | code error steps | least increment steps | dump-side offset mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.382 | 1.814 | 2.252 | 0.597 | 0.839 | 1.273 | 111 (unit, group 64) | 0.073 | 0.867 | 13.9 |
| ss_resbcs_3v0_m40 | 1.484 | 1.912 | 2.345 | 0.595 | 0.837 | 1.272 | 94 (unit, group 64) | 0.095 | 0.823 | 12.2 |
| ss_resbcs_3v0_125 | 1.389 | 1.826 | 2.257 | 0.597 | 0.838 | 1.273 | 62 (leg 16's switch) | 0.085 | 0.839 | 11.6 |
| ff_resbcs_3v6_m40 | 1.356 | 1.799 | 2.232 | 0.597 | 0.837 | 1.273 | 81 (unit, group 64) | 0.099 | 0.828 | 16.8 |
| ff_reswcs_3v6_125 | 1.250 | 1.690 | 2.131 | 0.600 | 0.840 | 1.274 | 69 (leg 16's switch) | 0.071 | 0.874 | 15.6 |
| sf_resbcs_3v0_125 | 1.357 | 1.799 | 2.230 | 0.597 | 0.838 | 1.273 | 62 (leg 16's switch) | 0.085 | 0.840 | 11.6 |
| fs_3v6_m40 | 1.384 | 1.817 | 2.254 | 0.597 | 0.839 | 1.273 | 71 (unit, group 64) | 0.094 | 0.858 | 16.6 |

Leg errors, in % of each leg's ideal share, with IOUTP on:

| corner | W | leg 16 | leg 8 | leg 4 | leg 2 | leg 1 | leg 1/2 | termination |
|---|---|---|---|---|---|---|---|---|
| tt | 64 | -0.45 | +0.34 | +0.49 | +0.32 | +0.05 | -0.24 | +0.12 |
| tt | 1 | +0.07 | -0.21 | -0.29 | -0.21 | +0.01 | +0.64 | +1.34 |
| ss_resbcs_3v0_m40 | 64 | -0.56 | +0.52 | +0.75 | +0.50 | -0.10 | -1.08 | -0.70 |
| ss_resbcs_3v0_m40 | 1 | +0.55 | -0.32 | -0.86 | -1.12 | -1.16 | -0.84 | -0.24 |
| ss_resbcs_3v0_125 | 64 | -0.57 | +0.22 | +0.55 | +0.74 | +0.95 | +1.32 | +1.61 |
| ss_resbcs_3v0_125 | 1 | -0.21 | -0.14 | +0.06 | +0.38 | +0.82 | +1.73 | +2.35 |
| ff_resbcs_3v6_m40 | 64 | -0.58 | +0.48 | +0.67 | +0.34 | -0.33 | -1.39 | -0.80 |
| ff_resbcs_3v6_m40 | 1 | +0.51 | -0.36 | -0.91 | -1.17 | -1.23 | -0.94 | -0.12 |
| ff_reswcs_3v6_125 | 64 | -0.49 | +0.16 | +0.36 | +0.43 | +0.57 | +0.87 | +1.28 |
| ff_reswcs_3v6_125 | 1 | -0.25 | -0.16 | +0.05 | +0.36 | +0.79 | +1.75 | +2.67 |
| sf_resbcs_3v0_125 | 64 | -0.57 | +0.22 | +0.55 | +0.73 | +0.93 | +1.30 | +1.59 |
| sf_resbcs_3v0_125 | 1 | -0.21 | -0.14 | +0.06 | +0.37 | +0.81 | +1.72 | +2.34 |
| fs_3v6_m40 | 64 | -0.48 | +0.45 | +0.55 | +0.14 | -0.59 | -1.68 | -1.10 |
| fs_3v6_m40 | 1 | +0.48 | -0.36 | -0.87 | -1.11 | -1.15 | -0.82 | +0.06 |

The worst devices are leg 16's switch at the hot corners (62 mV) and the group-64 unit's drain
against its knee at the cold ones (71 mV at fs_3v6_m40). Legs 16 to 1 stay within 1.3 % of
their shares. Leg 1/2 and the termination drift by up to 2.7 % at W = 1 and 125 C, which is
0.013 step, since each is 1/64 of the input. code0_error is at most 0.0092 step and code31_error at most 0.0113 step, so the
healthy code-31 error is under 0.1 step at all seven corners and the code-31 row gates.

### Monte Carlo

Row ladder_mc_leg16 takes leg 16's share of the ladder input less 1/2 at W = 1 over 40
fixed-seed samples at tt on the extracted ladder (benches/slave_mc.sp). In the run named in
the stack table its sigma is 0.208 % of the input (mean +0.031 %). The hand figure from
loris/model's mismatch (loris.model.ladder.leg_sigma_pct, with the gm/Id of every device
from the study's operating points at tt, W = 1) is 0.206 %, printed by
tools/sizing/ladder_study.py. They differ by 1 %, within the 30 % asked of them. 0.208 % of
the input is 0.067 step at codes 16 to 31 of segment 1; the row's limit is 0.5 %.

### Faults

Each fault is a patch to loris/ladder.py, applied by signoff to a copy of the project, which
puts one device's drain on a net of its own. The netlist and the layout both carry the open,
so LVS matches and the extracted ladder has the open. In the run named in the stack table,
each failed its row at all seven corners.

| fault | opened | row | figure in the fault run (limit) |
|---|---|---|---|
| ladder_rung_open | leg 8 | ladder_min_increment | -11.27 to -11.31 steps (at least 0) |
| leg_half_open | leg 1/2 | code0_error | 0.498 to 0.499 step (at most 0.25) |
| termination_open | the termination | code31_error | 0.506 to 0.514 step (at most 0.25) |

The other openings (leg 1, the series devices, and leg 1/2 and the termination against rows
1 and 2) are listed in tests/misses.md. With the static bench, ladder_rung_open moves to row 2
(signoff/pending).

### Crossings

`python3 tools/sizing/slave_crossings.py` ran slave_path once on the extracted netlists at
five corners outside the lock (80 s on six cores). Every row holds.

| crossing | ladder_code_error steps | ladder_min_increment steps | code0_error steps | code31_error steps | stack_margin_v V | least margin at |
|---|---|---|---|---|---|---|
| ss_reswcs_3v0_m40 | 0.0856 | 0.880 | 0.0029 | 0.0122 | 0.0697 | unit drain (group 64) |
| ss_reswcs_3v0_125 | 0.0699 | 0.869 | 0.0095 | 0.0059 | 0.0677 | leg 16's switch |
| ff_restyp_3v0_125 | 0.0750 | 0.859 | 0.0091 | 0.0044 | 0.0665 | leg 16's switch |
| ff_resbcs_3v0_125 | 0.0833 | 0.843 | 0.0088 | 0.0027 | 0.0636 | leg 16's switch |
| ff_resbcs_3v0_m40 | 0.0944 | 0.827 | 0.0041 | 0.0107 | 0.0806 | unit drain (group 64) |

### Area

The ladder is drawn 213.35 x 246.51 um (52,593 um2, lvs's ladder.area_um2). Of that, 12,240 um2
is ladder gate and 1,520 um2 switch gate. master_switches is 115.35 x 120.00 um (13,842 um2),
with 1,209 um2 of gate. With the master array (27,178 um2), the three cells take 93,613 um2
before the mirror, R_R, op-amp, bias generator, logic and routing. The area stretch row
(50,000 um2 for the whole decoder) will be missed by about a factor of two. Most of the
ladder's drawn area is wiring. Every row has a channel of its own, with one track per net
(14 in the ladder's unit rows), and every gap between units is an untied gap of 1.35 um.
Rows that share a channel, and tied gaps where the sources allow them, are where area can
be won back. The array and master_switches alone take 41,020 um2, so no ladder size brings
the row within reach.

### Times

Times on this machine (8 cores) for the single steps, and in `.ci/run` on a clean clone of
aeb4e40 pinned to two cores (`taskset -c 0,1`, empty HOME, the plain system PATH), which
took 44 min 24 s in all and ended with rc 0.

| step | ladder | master_switches |
|---|---|---|
| build (`python3 -m loris.build`) | 0.7 s | 0.5 s |
| the kit's KLayout LVS (`python3 -m loris.lvs`) | 4.8 s | 3.8 s |
| DRC, the cell alone (the 160/2 um ladder) | 12 s | 13 s |
| LVS, the cell alone (the 160/2 um ladder) | 5 s | 4 s |
| extraction with "rc", in CI on two cores | 360 s | 78 s |

| part of the CI run on two cores | wall time |
|---|---|
| DRC and LVS of the five cells | 30 s and 23 s |
| extraction of the five cells | 372 s |
| the specification's benches (array, mirror, slave_path, slave_ends, slave_mc; 7 corners and 3 x 40 samples) | 1293 s |
| the five faults | 1330 s |

The parts overlap, so they add up to more than the whole. One slave_path run on the
extracted cells took 70 s on average and 79 s at most in that run. ladder_rung_open is the
longest fault: it extracts the ladder again and runs slave_path at the
seven corners one after another. The ladder's extraction is the largest single step, and a
denser ladder layout would shorten it as well.

## opamp and diffpair: the reference loop's op-amp

### Circuit

The reference loop compares V_REF with X, the top of R_R, and drives VGM, the gate line of
the master array and its replica R. The op-amp is a five-transistor OTA: a PMOS input pair on
a PMOS tail, over an NMOS mirror load, with the output on VGM. The pair is PMOS because the
input sits at V_REF = 1.2 V (the level of the thesis's bandgap, chapter VI). An NMOS pair there
would leave its tail about 0.2 V at ss, -40 C. The tail is one 10/5 um unit mirrored from four
bias units, so it carries a quarter of the current drawn from IBIAS. With IBIAS at I_REF, the
op-amp draws 1.25 I_REF (4.0 uA at tt). The load is two master-unit-sized devices (5/10 um) a
side, on a cross-quad. The op-amp's own benches feed IBIAS with I_REF; in the reference loop the
bias cell's beta multiplier feeds it (2.45 uA at tt), since a bias taken from VGM defeats the loop
(see the reference loop below).

| pin | net | |
|---|---|---|
| INP | non-inverting input | V_REF |
| INN | inverting input | X, the top of R_R |
| OUT | output | VGM |
| IBIAS | bias current, drawn out of the pin | I_REF in the op-amp's benches, the bias cell's core in the loop |
| VDD, VSS | supplies | |

TAIL and DA (the mirror's diode node) are labelled inside the cell for the bench.

| devices | W/L um | units | current at tt |
|---|---|---|---|
| input pair, sg13_hv_pmos | 5/5 | 4 a half, ABBA over BAAB, a ring of dummies | 0.40 uA a half |
| tail, sg13_hv_pmos | 10/5 | 1 | 0.80 uA |
| bias diode, sg13_hv_pmos | 10/5 | 4, B B T B B with the tail | 3.2 uA |
| mirror load, sg13_hv_nmos | 5/10 | 2 a side, AB over BA | 0.20 uA each |

The op-amp's gm is kept low on purpose. The loop around it has gain beta = gm(R) R_R / 4 =
gm/Id(unit) V_REF, 4.8 to 7.2 over the corners, so the loop crosses unity at beta times the
op-amp's unity-gain frequency. The second pole is X: R_R (335 to 417 kOhm) with the op-amp's
input capacitance and R_R's own, near 1.6 to 2.0 MHz. The first sizing tried (10/2 um pair,
8 fingers a half, a tail of 2 I_REF) crossed at 1.2 to 1.9 MHz and left 21 to 38 degrees in
the loop with an ideal mirror. The op-amp's gain comes from gm/Id over the output's
conductance, so a smaller tail costs little gain.

### Study

`python3 tools/sizing/opamp_study.py` (schematic netlists, the seven locked corners) runs
benches/opamp.sp and a loop stand-in, tools/sizing/opamp_loop.sp, for each candidate. The stand-in
is the reference loop with an ideal 4:1 mirror (a current-controlled source behind a 1 GOhm,
1 F low-pass, so that it carries the replica's current at DC and nothing at AC), broken for
AC at the mirror by a test current into X. Its bias is a fixed 3.2 uA, since a bias taken from
I_REF gives the loop a second operating point with no current, which the stand-in found at
ss_resbcs_3v0_m40. Least figures over the seven corners:

| candidate (pair W/L, fingers a half; tail : bias units) | least gain dB | op-amp UGF kHz | loop UGF kHz | least loop phase margin deg |
|---|---|---|---|---|
| 10/2, 8; 2 : 1 | 58.05 | 320 to 571 | 1,223 to 1,874 | 21.3 |
| 10/2, 8; 1 : 2 | 58.93 | 103 to 202 | 515 to 972 | 41.8 |
| 5/5, 4; 1 : 2 | 56.63 | 61 to 103 | 316 to 596 | 61.0 |
| 5/5, 4; 1 : 3 | 57.48 | 46 to 80 | 242 to 473 | 65.7 |
| 5/5, 4; 1 : 4 (chosen) | 57.99 | 38 to 66 | 198 to 396 | 68.7 |
| 2.5/10, 4; 1 : 2 | 52.15 | 36 to 58 | 188 to 354 | 70.7 |
| 5/10, 2; 1 : 3 | 53.03 | 28 to 46 | 148 to 282 | 73.6 |

The chosen size keeps 5.6 dB over the gain the loop needs and the offset's hand figure near
1.1 mV. The 4:1 cascode mirror's own poles, left out of the stand-in, will take some of the
loop's margin; the loop cell's bench measures it. The load runs at a sixteenth of the master
unit's current, which puts DA 0.2 to 0.5 V below VGM; the output's conductance turns that into
0.3 to 0.5 mV of systematic offset. That offset is fixed and moves I_REF by under 0.05 %.

### Hand model of the loop

`python3 -m loris.model loop` (loris/model/loop.py) takes the devices' operating points at
each corner from loris/model/data/opamp_op.csv, written by tools/sizing/opamp_op_table.py from
ngspice runs of the op-amp's netlist (and a master unit at I_REF), and VGM's wiring capacitance
from signoff's extraction of master_array (vgm_wire.csv, 1,422 fF). It gives the op-amp's gain
as gm of one half over gds of the output's half and its loads, its unity-gain frequency with
131 master-unit gates and the wiring on VGM (20.2 to 21.9 pF), the loop gain, I_REF's
finite-gain error, the gain that keeps that error at 0.05 % (1999 / beta), X's pole with half
the inverting half's gate-source capacitance and 4/pi^2 of R_R's capacitance (the kit's rppd
area and perimeter terms, 192 fF), and the op-amp's mirror pole with its zero.

| corner | gain dB (model) | gain dB (bench) | needed dB | UGF kHz (model) | UGF kHz (bench) | beta | I_REF error % | loop UGF kHz | X pole kHz | loop margin deg (model) | loop margin deg (stand-in) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60.05 | 60.06 | 50.07 | 49.6 | 48.1 | 6.27 | 0.016 | 311 | 1,785 | 75.5 | 72.9 |
| ss_resbcs_3v0_m40 | 59.76 | 59.76 | 49.70 | 63.2 | 62.2 | 6.55 | 0.016 | 414 | 1,977 | 72.9 | 71.0 |
| ss_resbcs_3v0_125 | 59.72 | 59.72 | 52.40 | 43.9 | 42.9 | 4.80 | 0.022 | 211 | 2,015 | 80.6 | 79.3 |
| ff_resbcs_3v6_m40 | 59.77 | 59.77 | 49.21 | 61.3 | 59.4 | 6.93 | 0.015 | 424 | 1,944 | 72.2 | 70.3 |
| ff_reswcs_3v6_125 | 60.47 | 60.47 | 51.11 | 37.3 | 35.4 | 5.56 | 0.017 | 208 | 1,629 | 78.9 | 76.0 |
| sf_resbcs_3v0_125 | 59.83 | 59.83 | 52.28 | 44.5 | 43.3 | 4.86 | 0.021 | 216 | 1,978 | 80.3 | 78.9 |
| fs_3v6_m40 | 59.86 | 59.86 | 48.93 | 56.2 | 54.5 | 7.15 | 0.014 | 402 | 1,776 | 71.7 | 68.7 |

The bench columns are benches/opamp.sp on the extracted cells in the sign-off run below, at
the nominal output (0.957 V). The gains agree because the operating points are those of the
same circuit; the comparison holds the model's form and counts (a half's fingers, the two loads
on the output), which a factor of 2 would break. The model's unity-gain frequency is 2 to 5 %
above the bench's, which also sees the op-amp's own output capacitance and VGM's wiring
resistance. The stand-in column is the schematic loop of the study; the model's phase margin
is 1.3 to 3 degrees above it. The gain needed is largest at ss_resbcs_3v0_125 (52.40 dB), and
row opamp_gain takes 52.5 dB. tests/test_model_loop.py holds the model to the bench at tt
(gain within 1 dB, UGF within 25 %).

### Benches and rows

`benches/opamp.sp` puts the extracted op-amp in unity feedback through a 0.243 V level shift
(V_REF less VGM at tt), so that its output sits on VGM's tt value while both inputs sit at
V_REF, and loads it with the extracted master_array, every drain held at 0.6 V. IBIAS is fed
with the corner's I_REF, V_REF over R_R as the loop draws it (benches/rref.inc). A voltage
source between the level shift and INN breaks the loop for AC; the inverting input is a gate,
so T = -v(FB)/v(INN) is the loop gain. The gain is read at 0.1 Hz with the output at 0.70,
0.80 to 1.20 V, a window that holds VGM at every corner (0.84 to 1.05 V by the unit's fit)
with margin, and the row takes the least. The offset is read at VDD = 3.0 and 3.6 V. A loop
that never crosses unity (the inputs swapped, the output at a rail) prints a phase margin of
0. `benches/opamp_mc.sp` reads the offset of the op-amp alone in unity feedback, for the
Monte Carlo row; the array's gates draw no DC current.

| row | figure | limit | reason |
|---|---|---|---|
| opamp_gain | least gain over the output window | at least 52.5 dB | I_REF's finite-gain error under 0.05 % at every corner (hand model) |
| opamp_phase_margin | unity-feedback phase margin | at least 60 deg | |
| opamp_psrr | offset change from 3.0 V to 3.6 V | at most 0.72 mV | 0.06 % of I_REF, a fifth of row 4's 0.3 % |
| opamp_offset_sigma | sigma of the offset, 40 samples at tt | at most 2 mV | three sigma of I_REF within 0.5 % |

### Figures per corner (run: `signoff run signoff/decoder.toml`, 2026-12-23, this machine, extracted cells)

| corner | I_REF uA | least gain dB | gain at 0.957 V dB | UGF kHz | phase margin deg | offset mV | supply shift uV | TAIL V | DA V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.200 | 58.43 | 60.06 | 48.1 | 89.6 | -0.409 | 1.7 | 2.307 | 0.630 |
| ss_resbcs_3v0_m40 | 3.592 | 57.99 | 59.76 | 62.2 | 89.5 | -0.276 | 0.9 | 2.320 | 0.740 |
| ss_resbcs_3v0_125 | 3.579 | 58.27 | 59.72 | 42.9 | 89.6 | -0.430 | 45.1 | 2.198 | 0.588 |
| ff_resbcs_3v6_m40 | 3.592 | 58.00 | 59.77 | 59.4 | 89.5 | -0.397 | 2.0 | 2.381 | 0.643 |
| ff_reswcs_3v6_125 | 2.879 | 59.06 | 60.47 | 35.4 | 89.6 | -0.542 | 7.5 | 2.254 | 0.476 |
| sf_resbcs_3v0_125 | 3.579 | 58.42 | 59.83 | 43.3 | 89.6 | -0.454 | 43.8 | 2.133 | 0.565 |
| fs_3v6_m40 | 3.188 | 58.09 | 59.86 | 54.5 | 89.5 | -0.375 | 1.3 | 2.452 | 0.661 |

The tail keeps at least 0.87 V across it (sf_resbcs_3v0_125, VDD = 3.0 V). The supply shift is
largest at 125 C, 45 uV against the 720 uV limit.

### Monte Carlo

opamp_offset_sigma over 40 fixed-seed samples at tt on the extracted op-amp, in the same run:
sigma 1.268 mV, mean -0.345 mV, from -2.87 to +2.40 mV. The Pelgrom hand figure
(loris.model.loop.offset_sigma: each half's and each load side's current error from
loris/model/mismatch.py's kit coefficients and the tt gm/Id of the op table, referred to the
input through the pair's gm/Id of 16.2 /V) is 1.091 mV; the samples' sigma is 16 % above it,
within the 30 % asked. The same 40 samples on the schematic netlist (`signoff sim
signoff/decoder.toml opamp_mc --schematic --samples 40`) gave 1.079 mV. With 40 samples the
sigma itself has a spread of about 11 %. Since R_R's copy in benches/rref.inc is drawn without mismatch
(mm_ok=0, so that the loop's Monte Carlo compares against the nominal R_R), its 28 resistors no
longer take draws from the same seeds, and every later sample differs: the sign-off run of the
reference loop's commit gives 0.981 mV for the same row.

### Drawing

diffpair (loris/diffpair.py) draws a pair from a description: device, W, L, fingers a half, a
pattern of A and B rows, dummies at each row end and dummy rows above and below, and the six
nets. A pattern whose A or B centroid, in slots, is not exactly the pattern's centre is refused.
The pair is a block of rows (loris/rows.py) with every row in one band, so that rows share one
pitch and the dummy rows line up with the pair's columns; a PMOS block sits in an n+ ring with
n+ ties in every gap and one NWell on VDD. The cell `diffpair` is the op-amp's pair on its own,
49.55 x 41.18 um (2,075 um2), and `make check` runs loris's five checks on it: the checks now
read PMOS units inside NWell, n+ rings, a gate net for each half (intent key gate_nets) and the
tail as the halves' other diffusion (source_net). tests/test_diffpair.py moves one A unit by
one slot and the centroid check fails.

opamp (loris/opamp.py) takes the pair's rows from diffpair, adds the tail row below them in the
same PMOS block, and draws the load in an NMOS block of its own. The two blocks sit side by
side, 3 um apart, with their ring tops level. DA and OUT, the nets in both blocks, rise on their
Metal3 trunks to Metal2 tracks above the blocks. The cell carries one label a net, the supplies
on their rings. It is 111.3 x 57.9 um (6,445 um2), of which the PMOS block takes 55.7 x 54.9 um
and the NMOS block 52.5 x 36.4 um; the rest is the gap under the shorter NMOS block. Only the
pair is checked by loris.checks; the op-amp as a whole has no intent that the checks read.

### Faults

opamp_inputs_swapped (tests/faults/opamp_inputs_swapped.patch) puts INP on the half that
drives OUT. The netlist and the layout both follow, so LVS matches, and the unity-feedback
bench holds positive feedback: the output sits at a rail and the gain row fails.

### Crossings

`python3 tools/sizing/opamp_crossings.py` ran benches/opamp.sp once on the extracted netlists of
the sign-off run at six corners outside the lock, all at VDD = 3.0 V: ss at -40 C and ff at
125 C, each with the three resistor corners that set the bias current (3 s on six cores).
Every row holds.

| crossing | gain_db dB | phase_margin_deg deg | supply_shift_mv mV |
|---|---|---|---|
| ss_restyp_3v0_m40 | 58.20 | 89.48 | 0.0008 |
| ss_resbcs_3v0_m40 | 57.99 | 89.47 | 0.0009 |
| ss_reswcs_3v0_m40 | 58.39 | 89.49 | 0.0007 |
| ff_restyp_3v0_125 | 58.69 | 89.62 | 0.0073 |
| ff_resbcs_3v0_125 | 58.41 | 89.61 | 0.0071 |
| ff_reswcs_3v0_125 | 58.95 | 89.63 | 0.0075 |

tools/sizing/slave_crossings.py and opamp_crossings.py share tools/sizing/crossings.py; the slave
path's table above came out the same after the move.

### Times

From the sign-off run named above (8 cores, signoff's runs sharing them) and one fault run.

| step | diffpair | opamp |
|---|---|---|
| build (`python3 -m loris.build`) | under 1 s | under 1 s |
| extraction with "rc" (pex) | 97.7 fF, 326 resistors | 212.9 fF, 627 resistors |
| benches/opamp.sp, one corner | | 2 to 3 s |
| benches/opamp_mc.sp, one sample | | 0.3 s |
| the fault opamp_inputs_swapped (`signoff run` of the fault alone, master_array and opamp extracted again, seven corners) | | 130 s |

The whole run took pex 270 s, spec 367 s and faults 1,002 s for the five older faults; the
op-amp's rows add about 30 s of ngspice to spec, and its fault about two minutes, most of it
master_array's extraction.

## reference_loop, bias and rref_array: the reference loop

### Circuit

The op-amp compares VREF with X, the top of R_R, and drives VGM. VGM is the gate line of the
master array, whose four-unit replica R draws 4 I_REF through its always-on elements at VBM
(cell master_switches, drain RD). The cascode mirror (mirror_cascode) takes that current in at
RD and gives a quarter of it to X, so the loop holds I(R_R) = V_REF / R_R, one master unit.
R_R's low end is the pin RREF_LO. The bias cell makes VBM, VGL and VBL from copies of I_REF,
and it biases the op-amp from a circuit of its own.

| pin of reference_loop | net |
|---|---|
| VREF | the op-amp's non-inverting input, fed by the bench's ideal source |
| VGM | the op-amp's output, to the master array's gate line |
| RD | the mirror's input, to the replica's always-on elements in master_switches |
| RREF_LO | R_R's low end, tied to VSS by the bench through a 0 V source |
| VBM, VGL, VBL | the bias rails, to master_switches and the ladder |
| VDD, VSS | supplies |

X is labelled inside the cell. The cell is composed (loris/compose.py) of mirror_cascode,
rref_array, opamp and bias side by side, their pins joined on Metal2 tracks above them. R_R
sits between the mirror and the op-amp on X's track, so that the op-amp senses X where the
current enters R_R. VDD and VSS run on 2 um tracks with two vias at every step.

### R_R

R_R is 27 rppd units of 1/49.7 um in series with one rhigh unit of 1/19.06 um (7.56 % rhigh),
374.98 kOhm at typ and 27 C. `python3 tools/sizing/rhigh_share.py` (schematic, the kit's
resistor models) gives R_R's spread over -40, 27 and 125 C for six rhigh lengths; the chosen
length has the least worst-corner spread, and the table agrees with `python3 -m loris.model
drift` to the printed digit.

| rhigh l um | share at typ % | R_R at typ kOhm | spread at typ % | at bcs % | at wcs % | worst % |
|---|---|---|---|---|---|---|
| 15 | 6.05 | 368.98 | 0.622 | 0.860 | 0.457 | 0.860 |
| 17 | 6.80 | 371.94 | 0.455 | 0.685 | 0.397 | 0.685 |
| 19.06 | 7.56 | 374.98 | 0.384 | 0.541 | 0.541 | 0.541 |
| 21 | 8.26 | 377.85 | 0.504 | 0.408 | 0.769 | 0.769 |
| 23 | 8.97 | 380.81 | 0.657 | 0.395 | 1.083 | 1.083 |
| 25 | 9.67 | 383.76 | 0.935 | 0.498 | 1.391 | 1.391 |

loris/resistors.py draws a series string of rppd and rhigh units from a description (segments,
taps, dummies at both row ends, a row pattern, the substrate net). Every unit is a straight
stripe drawn by the kit's PCell; neighbours that share a node are joined on Metal1 at their
heads, other joins and every tap run on Metal2 tracks, and the taps leave on 1 um Metal3 trunks
beside a p+ ring. rref_array folds its row so that the rhigh unit sits in the middle. It is
61.2 x 55.5 um (3,396 um2), extracted with parasitics "c". With "rc" the heads' and trunks'
metal adds 132 Ohm (0.035 % of R_R) in series, which the loop's iref_error carries.

### Bias generator

Each rail is a diode-connected replica of the device that it biases, at that device's
full-scale current density, with its source on a level held by a follower:

| rail | replica | current | level (node that the rail sets at full scale) |
|---|---|---|---|
| VBM | two master switch elements, 9.375/0.5 um | 2 I_REF | TM, 0.605 V (unit drains) |
| VGL | one ladder unit scaled from 20/3 um at 64 I_REF / 24, 7.5/3 um | I_REF | TG, 0.829 V (MS) |
| VBL | two leg switch elements, 8/1 um | 2 I_REF | TL, 1.273 V (leg drains) |

The levels come from one rppd string from VSS: the three followers' diodes inject I_REF each
at TM, TG and TL, so 3, 2 and 1 I_REF flow in its three parts and each level is V_REF times a
ratio of resistors. The part below TL holds one rhigh unit, about R_R's share, so that VBL's
level holds over temperature as R_R does; TM and TG move with rppd's +170 ppm/K. Each level is
copied onto a low-impedance node (SM, SG, SL) by an NMOS follower of twice its diode's width
carrying twice its current, so that the rail's replica sees a source that takes the drivers'
charge back in well under a microsecond. A level taken straight from the resistor string would
leave the rail behind R_R-sized resistance: a residual dip of Q/C on the level node that
returns only with R C of several microseconds.

The levels are trimmed by one shorter rppd unit in each part (42.3, 34.4 and 24.4 um) so that
the rails match the ideal levels of the slave path's bench at the hot corners, where its
least margin lies. By hand, TM = 3 I_REF (4 x 12.84 + 10.94) kOhm = 0.598 V at tt; the
schematic gives 0.605 V at TM (the difference is the rppd head terms the hand sum leaves out).

All currents are copies of I_REF taken from VGM by master-unit-sized devices (5/10 um) and a
PMOS mirror of 10/5 um units. The op-amp's bias is not one of them: with IBIAS drawn by a unit
on VGM, the tail current follows the loop's own output, and the five-transistor OTA's
imbalance (DA 0.3 V below OUT) turns it into positive feedback stronger than the output's
conductance. The loop gain fell from 76 to 47 dB and X sat 7 mV below V_REF (1.02 % of
I_REF, run on the extracted cells at tt). The op-amp is therefore biased by a beta multiplier
(one 10/2 um unit against eight over three rppd units) with its own start-up: a sense copy
pulls node K low once the core carries current, and two 0.5/30 um PMOS in series pull K up
otherwise, which turns on a 1/10 um device that draws the core's PMOS diode down. IBIAS is
2.45 uA at tt. The loop has no zero-current state left: with the op-amp biased, X below V_REF
drives VGM up, the copies come up with it, and VBM turns the replica on.

| devices in bias | W/L um | units |
|---|---|---|
| copies of I_REF on VGM (mirror input, follower sinks) | 5/10 | 12 |
| PMOS mirror and the core's PMOS pair | 10/5 | 11 |
| followers and their diodes | 10/5 | 9 |
| rail replicas | 9.375/0.5, 7.5/3, 8/1 | 2, 1, 2 |
| beta multiplier (one, eight, IBIAS copy, sense copy) | 10/2 | 11 |
| start-up | 1/10; 0.5/30 PMOS | 1; 2 |

The bias draws 55 uA at tt (the bias bench's I(VDD), with the op-amp's bias diode), and the
whole loop cell 72 uA (the reference bench, the mirror's 12.8 uA and R_R's 3.2 uA included).

### Decoupling

rail_caps is the decoupling of VBM and VBL: 56 and 100 NMOS units of 10/10 um, gate on the
rail and drain, source and bulk on VSS, in rows of 13 in one p+ ring (180.9 x 172.8 um,
31,251 um2). It is its own cell, placed by the decoder top beside the switches whose drivers
draw the charge, so that the loop cell and its extraction do not carry it. The capacitors were
sized for the plan's simulated gate charge: 1.0 pC from VBM when 65 master switch elements turn
on and 1.8 pC from VBL when 62 leg switch elements do. The logic bench measures more, 1.37 and
2.90 pC at worst (ff_reswcs_3v6_125, switch gates and drivers together), and the bias bench now
injects 1.4 and 2.9 pC. A dip must stay under the 50 mV that stack_margin keeps on every
saturated device, and with the measured charge it does not (the table below the figures). VGL needs no decoupling of its own: the ladder's 12,240 um2 of gate is
on it and no driver swings it.

### Benches and rows

`benches/reference.sp` holds the extracted reference_loop, master_array and master_switches at
full scale (group 64 to MS, held at 0.85 V; every other group to DUMP at VDD; VBM from the loop
on the switch gates through the bench's sources). A second copy of R_R as drawn, without
mismatch (benches/rref.inc), carries V_REF and gives the target current at each corner. A test
current into RD, between the mirror's input and the replica's drain, breaks the loop for AC:
both are high-impedance against the mirror's diode, so T = -i(replica) / i(mirror).
`benches/startup.sp` ramps VDD from 0 to the corner's supply in 10 us from all off and reads
the last time that VBM, VGL, VBL, VGM or I_REF is 0.1 % or more from its operating point.
`benches/reference_mc.sp` reads I_REF and the mirror's ratio at one operating point for Monte
Carlo. `benches/loop_drift.sp` runs the loop at -40, 27 and 125 C at each corner's process,
resistors and supply and prints the master unit's spread (the replica's current over four).
`benches/bias.sp` holds the extracted bias and rail_caps with VGM from a master unit at the
corner's I_REF and the op-amp's bias diode on IBIAS, and draws the drivers' gate charge from
VBM and VBL in 10 ns.

| row | figure | limit | reason |
|---|---|---|---|
| iref_error | \|I(RREF_LO) / (V_REF / R_R) - 1\| | at most 0.1 % | |
| loop_phase_margin | loop phase margin | at least 60 deg | |
| iref_supply_change | I_REF from 3.0 to 3.6 V | at most 0.1 % | a third of row 4 |
| startup | start-up time | at most 100 us | within one 8 kHz frame of 125 us, with margin |
| iref_mc | sigma of I_REF, 40 samples at tt | at most 0.17 % | three sigma within 0.5 %, as opamp_offset_sigma |
| mirror_ratio_mc | sigma of the replica's current over 4 I_REF | at most 0.3 % | the mirror's share of row 5, as mirror_mc |
| loop_fs_drift (stretch) | full-scale spread over -40, 27 and 125 C | at most 1 % | the stretch row fs_temp_drift, on the replica path |
| rail_dip | deeper dip of VBM and VBL | at most 50 mV | stack_margin's floor on every saturated device |
| rail_recovery | time until both rails are back within 10 mV | at most 2.5 us | half of row 3's 5 us |
| bias_supply | largest change of a rail from 3.0 to 3.6 V | at most 30 mV | about 0.03 % of full scale through the unit's 1.07 %/V, a tenth of row 4 |

### Figures per corner (run: `signoff run signoff/decoder.toml --only drc,lvs,pex,spec`, 2026-12-23, this machine, extracted cells)

The loop (benches/reference.sp and benches/startup.sp):

| corner | I_REF uA | iref_error % | loop gain dB | loop UGF kHz | phase margin deg | supply change % | start-up us | VGM V | VBM V | VGL V | VBL V | loop I(VDD) uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.1977 | 0.0762 | 76.6 | 246 | 65.4 | 0.00024 | 30.3 | 0.9566 | 1.3772 | 1.7846 | 2.2335 | 72.0 |
| ss_resbcs_3v0_m40 | 3.5892 | 0.0740 | 77.3 | 296 | 63.7 | 0.00012 | 33.6 | 1.0536 | 1.4770 | 1.8785 | 2.3182 | 79.3 |
| ss_resbcs_3v0_125 | 3.5756 | 0.0984 | 73.7 | 194 | 71.0 | 0.00083 | 25.8 | 1.0080 | 1.4012 | 1.8210 | 2.2352 | 82.3 |
| ff_resbcs_3v6_m40 | 3.5892 | 0.0740 | 77.2 | 316 | 61.9 | 0.00007 | 29.7 | 0.9412 | 1.3545 | 1.7743 | 2.2171 | 80.1 |
| ff_reswcs_3v6_125 | 2.8764 | 0.0837 | 75.0 | 191 | 68.1 | 0.00054 | 26.5 | 0.8447 | 1.2557 | 1.6759 | 2.1214 | 66.6 |
| sf_resbcs_3v0_125 | 3.5756 | 0.0978 | 73.8 | 199 | 70.4 | 0.00082 | 25.4 | 0.9800 | 1.3702 | 1.7945 | 2.2092 | 82.4 |
| fs_3v6_m40 | 3.1857 | 0.0684 | 77.7 | 294 | 61.7 | 0.00020 | 33.1 | 0.9493 | 1.3720 | 1.7780 | 2.2390 | 71.1 |

The bias cell with its decoupling (benches/bias.sp) and the loop's drift (benches/loop_drift.sp):

| corner | VBM V | VGL V | VBL V | VBM dip mV | VBL dip mV | VBM back us | VBL back us | levels 3.0 to 3.6 V mV | IBIAS uA | bias I(VDD) uA | full-scale drift % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.3782 | 1.7866 | 2.2371 | 44.3 | 43.8 | 0.85 | 1.70 | 9.6 | 2.46 | 55.5 | 0.376 |
| ss_resbcs_3v0_m40 | 1.4776 | 1.8800 | 2.3212 | 45.3 | 45.1 | 0.71 | 1.44 | 9.7 | 2.36 | 61.0 | 0.557 |
| ss_resbcs_3v0_125 | 1.4015 | 1.8224 | 2.2378 | 46.5 | 45.8 | 0.95 | 1.91 | 9.0 | 3.42 | 63.8 | 0.557 |
| ff_resbcs_3v6_m40 | 1.3562 | 1.7777 | 2.2226 | 42.2 | 41.9 | 0.70 | 1.41 | 9.8 | 2.51 | 61.8 | 0.557 |
| ff_reswcs_3v6_125 | 1.2572 | 1.6787 | 2.1259 | 43.5 | 42.6 | 1.09 | 2.15 | 9.7 | 2.76 | 51.7 | 0.534 |
| sf_resbcs_3v0_125 | 1.3709 | 1.7963 | 2.2123 | 45.7 | 45.0 | 0.95 | 1.90 | 9.2 | 3.42 | 63.8 | 0.557 |
| fs_3v6_m40 | 1.3731 | 1.7804 | 2.2432 | 43.0 | 42.7 | 0.76 | 1.52 | 9.7 | 2.17 | 54.8 | 0.376 |

The dips and recoveries in this table are from the first estimate's charge. With the logic
bench's charge (run: `signoff sim signoff/decoder.toml bias --corner CORNER --out ...`, each
corner once, 2026-12-23, this machine, extracted cells) both rows miss, and they stand in
signoff/pending until the decoupling and the rail followers are resized:

| corner | VBM dip mV | VBL dip mV | VBM back us | VBL back us |
|---|---|---|---|---|
| tt | 62.0 | 70.6 | 1.03 | 2.23 |
| ss_resbcs_3v0_m40 | 63.4 | 72.7 | 0.86 | 1.87 |
| ss_resbcs_3v0_125 | 65.1 | 73.8 | 1.15 | 2.49 |
| ff_resbcs_3v6_m40 | 59.1 | 67.6 | 0.85 | 1.85 |
| ff_reswcs_3v6_125 | 60.9 | 68.7 | 1.33 | 2.83 |
| sf_resbcs_3v0_125 | 64.0 | 72.5 | 1.15 | 2.48 |
| fs_3v6_m40 | 60.3 | 68.9 | 0.92 | 2.00 |

The dip scales with the charge, as Q over the rail's capacitance (44 mV at 1.8 pC, 71 mV at
2.9 pC on VBL at tt). More capacitance alone lowers the dip but lengthens the recovery, whose
time constant is the capacitance over the transconductance that drives the rail (the replica
diode on its follower), so both must grow.

iref_error is worst at the hot bcs corners (0.098 %), which leaves little of the 0.1 %. It adds
the op-amp's systematic offset (X 0.4 to 0.6 mV below V_REF), its finite gain (0.02 % at the
hot corners by the loop's hand model) and the 132 Ohm of R_R's heads and trunks that Magic's
resistance extraction puts in series (0.035 %). The loop's rail levels sit 5 to 14 mV below the
schematic's at tt; the bias cell alone extracts 2 to 7 mV below. The slave path's bench run on
the bias cell's schematic netlist at tt and the three hot corners (a scratch deck in which the
ideal levels and replica diodes of benches/slave_stack.inc gave way to the bias cell; not in the
repository) kept stack margins of 106, 68, 65 and 68 mV (tt, ss_resbcs_3v0_125,
ff_reswcs_3v6_125, sf_resbcs_3v0_125) and code errors of at most 0.088 step, against 62 mV
least with the ideal levels. The cold corners of that run had not finished after 20 minutes
each and were stopped; the decoder's static bench will carry the generator at every corner.

### Monte Carlo

40 fixed-seed samples at tt on the extracted cells, in the same run. The hand figures are
`python3 -m loris.model loop`: the op-amp's Pelgrom offset over V_REF (1.091 mV, 0.091 %) and
R_R's own spread from the kit's resistor mismatch terms (sheet, width and length of each
segment, weighted by its share: 0.099 %, most of it from the rhigh unit), added in quadrature.

| figure | samples' sigma | hand | difference |
|---|---|---|---|
| I_REF against V_REF over R_R as drawn (row iref_mc) | 0.141 % | 0.135 % | +5 % |
| mirror's ratio in the loop (row mirror_ratio_mc) | 0.209 % | 0.202 % (loris/model/mirror.py) | +3 % |
| op-amp's offset in the loop | 1.23 mV | 1.09 mV | +13 % |

The offset's sigma is from an earlier run of the same 40 samples (2026-12-23, before the supply
tracks were widened), read from the bench's offset_mv lines. A 60-sample ngspice run of single
units (res_typ_mismatch) gave 0.258 % for an rppd unit of 1/49.7 um and 1.162 % for the rhigh
unit, against 0.256 % and 1.168 % by the same hand formula.

### Drawing

| cell | size um | area um2 | devices | wiring (pex) |
|---|---|---|---|---|
| rref_array | 61.2 x 55.5 | 3,396 | 28 resistors, 2 dummies | 263 fF ("c") |
| bias | 261.6 x 107.5 | 28,113 | 51 MOS, 20 dummies, 21 resistors, 2 dummies | "rc" |
| rail_caps | 180.9 x 172.8 | 31,251 | 156 MOS capacitors, 39 dummies | "c" |
| reference_loop | 528.4 x 113.8 | 60,139 | the four cells | "rc" |

The bias cell is three blocks side by side: the PMOS rows (mirror, core and pull-ups), the NMOS
rows (copies, followers, replicas, core, start-up) and the level string. The loop cell's width
comes from placing four cells of unequal height in one row; its bounding box holds about
22,000 um2 of empty space. The cells that the decoder will place (master_array, master_switches,
ladder, reference_loop and rail_caps) draw 185,003 um2 against the area stretch row's
50,000 um2.


### Crossings

`python3 tools/sizing/reference_crossings.py` ran benches/reference.sp, startup.sp and bias.sp
once on the extracted netlists of the run above, at the six crossings outside the lock at
VDD = 3.0 V: ss at -40 C and ff at 125 C, each with the three resistor corners (79 s on eight
cores). Every row holds.

| crossing | iref_error % | phase margin deg | supply change % | start-up us | rail dip mV | rail back us | levels 3.0 to 3.6 V mV |
|---|---|---|---|---|---|---|---|
| ss_restyp_3v0_m40 | 0.0682 | 62.65 | 0.00024 | 36.78 | 45.33 | 1.542 | 9.857 |
| ss_resbcs_3v0_m40 | 0.0740 | 63.74 | 0.00012 | 33.58 | 45.27 | 1.436 | 9.725 |
| ss_reswcs_3v0_m40 | 0.0635 | 61.61 | 0.00023 | 39.86 | 45.39 | 1.646 | 10.01 |
| ff_restyp_3v0_125 | 0.0907 | 69.43 | 0.00073 | 26.16 | 43.45 | 2.008 | 9.419 |
| ff_resbcs_3v0_125 | 0.0986 | 70.29 | 0.00052 | 24.06 | 43.38 | 1.868 | 9.133 |
| ff_reswcs_3v0_125 | 0.0843 | 68.66 | 0.00054 | 28.01 | 43.52 | 2.147 | 9.72 |

### Times

From the run above (eight cores, signoff's runs sharing them).

| step | time |
|---|---|
| pex of the eleven cells | 246 s |
| benches/reference.sp, one corner | 18 to 23 s |
| benches/startup.sp, one corner (120 us of transient) | 42 to 48 s |
| benches/bias.sp, one corner | 11 to 12 s |
| benches/loop_drift.sp, one corner | 14 to 15 s |
| benches/reference_mc.sp, one sample | 4 s |
| spec, every row | 436 s |

The loop's rows add about 800 core-seconds to spec, most of it the start-up transient. A first
form of the start-up bench ran 200 us and took 165 s a corner.

## logic: the command logic and the switch drivers

### Circuit

The cell takes the natural bits B1..B8 at VDD levels and drives the 32 switch gate lines of
master_switches and ladder. Each switch gate swings between VSS (off) and its bias rail (on),
VBM for the master pairs and VBL for the leg triples. Table 1 is decoded in static CMOS hv
gates: A to F by NOR3 of B2..B4 and their complements, G by NOR2 of B2 and B3, eta by NAND3
of the complements, and the leg selects by NAND2 of a leg's bit with B1 or its complement.

| output | on when |
|---|---|
| GMk (k = 1, 2, 4, ..., 64) | the segment's weight W(L) is k (select G, F, E, D, C, B, A) |
| GDk | GMk is off |
| G16P, G16N, G16D | eta and B1, eta and not B1, not eta |
| G8x, G4x, G2x, G1x | as leg 16, with B5, B6, B7, B8 in place of eta |
| GHP, GHN | B1, not B1 (leg 1/2 is always on) |
| GHD | never |

The termination leg goes to DUMP through one switch element whose gate sits on VBL inside the
ladder, so it needs no driver. GHD is held at VSS by an inverter whose input is tied to VDD, so that the ladder keeps its
dump switch for leg 1/2 as drawn.

The drivers make before they break. Every bit is also delayed through two long inverters
(D1..D8), and a second copy of the decoder works on the delayed bits. Each switch gate is
driven by a NAND2 whose PMOS source and NWell sit on the bias rail. Its inputs are the
active-low select decoded now and the one decoded from the delayed bits, so a gate is on
while its path is selected now or was selected one delay ago. In a transition the on-going
gate starts to rise at once, and the off-going gate falls only after the delayed copy has
changed. The delay must exceed the time that the slowest loaded gate (GM64, 64 master switch
elements from VBM) takes to reach 90 % of its rail. `python3 tools/sizing/driver_race.py`
runs one master driver with the GM64 load against the two delay inverters with 40 and 80 fF
of wiring (schematic, ideal VBM of 1.33 V):

| process | temp C | VDD V | GM64 rise to 90 % ns | delay pair ns | ratio |
|---|---|---|---|---|---|
| tt | 27 | 3.3 | 7.6 | 31.6 | 4.17 |
| ss | -40 | 3 | 9.0 | 30.4 | 3.38 |
| ss | 125 | 3 | 9.4 | 50.5 | 5.38 |
| ff | -40 | 3.6 | 6.0 | 21.3 | 3.55 |
| ff | 125 | 3.6 | 7.2 | 35.9 | 4.96 |
| sf | 27 | 3.3 | 6.8 | 31.5 | 4.62 |
| fs | 27 | 3.3 | 8.5 | 31.8 | 3.76 |

With 4 um of driver PMOS and 0.5/4 um delay inverters (the first sizes tried) the margin was
0.4 ns at ss and -40 C, so the PMOS went to 6 um and the delay inverters to 0.3/6 um.

The drivers draw their charge from the bias rails. Over the transitions of the logic bench
the worst is 1.37 pC from VBM (code 111 to 112) and 2.90 pC from VBL (16 to 15), both at
ff_reswcs_3v6_125, switch gates and drivers together. The gate charge alone is 62 leg switch
elements of 29.3 fC at tt (the architecture, section 1.6), 1.82 pC, against the bench's
2.28 pC at tt. The rest is likely the drivers' own capacitance and the current through a
NAND2 while its input crosses the middle, though no run has separated the two. The static
draw of the cell is a few nanoamperes from each rail. Most of the charge comes in the first
10 ns of a transition (1.68 of 2.28 pC from VBL at tt, 1.84 of 2.90 pC at ff_reswcs_3v6_125,
in runs of the bench's first form on the rc extraction), and the rest when the delayed copy
switches some 20 to 60 ns later. That is well inside the rails' recovery of about a
microsecond, so the bias bench draws all of it in 10 ns: 1.4 pC on VBM and 2.9 pC on VBL.
With that charge the rails miss rail_dip and, at one corner, rail_recovery (see the bias
section and signoff/pending).

### Gate library

loris/gates.py draws INV, NAND2, NAND3, NOR2 and NOR3 of sg13_hv_nmos and sg13_hv_pmos in
rows and writes each gate's netlist from the same description. No kit standard cell is used.
The cell uses three sizes. Drive is one device of a network at full gate swing with the
output at half its swing, at tt and 27 C (`python3 tools/sizing/gate_drive.py`).

| gates | NMOS W/L um | PMOS W/L um | supply | pull-down uA | pull-up uA |
|---|---|---|---|---|---|
| logic gates | 1/0.45 | 2/0.45 | VDD (3.3 V) | 490 | 367 |
| delay inverters | 0.3/6 | 0.6/6 | VDD (3.3 V) | 16 | 9 |
| master drivers | 4/0.45 | 6/0.45 | VBM (1.33 V) | 1428 | 107 |
| leg drivers | 4/0.45 | 6/0.45 | VBL (2.13 V) | 1798 | 416 |

| gate | NMOS network | PMOS network | used for |
|---|---|---|---|
| INV | one device | one device | bit complements, A..G complements, delays |
| NAND2 | two in series | two in parallel | leg selects, every switch driver |
| NAND3 | three in series | three in parallel | eta |
| NOR2 | two in parallel | two in series | G |
| NOR3 | three in parallel | three in series | A..F |

`tests/test_gates.py` evaluates each gate's netlist and the whole cell's at switch level: every
gate's truth table, Table 1's eight functions on both decoder copies, the 32 switch gate lines for
all 256 codes against a table written from the specification, and make-before-break for all
65,536 pairs of codes with the bits at the new code and the delayed bits still at the old one.

### Drawing

A row is drawn like a standard-cell row with vertical poly. Diffusion columns sit on a
1.1 um pitch with a gate between each pair, and a long channel spreads them (a 6 um delay
inverter takes six pitches). Gates are one empty column apart and share the row's rails: VSS
with a ptap strip along the n side, and a p rail with an ntap strip for each supply segment.
Each segment has its own NWell, and wells of different supplies are four columns apart
(NW.b1). The gate contacts sit in the 1.8 um gap between the n and p diffusions, pSD covers
the p diffusion by 0.4 um across the gates (pSD.i1), and every input and output leaves on a
Metal2 stub at a diffusion column, never over a gate. ThickGateOx covers the whole cell.

The upper row faces down and holds both decoder copies, each function above the drivers that it
feeds. The lower row faces up and holds the delay inverters on VDD, the master drivers on VBM
and the leg drivers on VBL. The switch gates leave at the lower edge on Metal2, the bits enter
the channel at its left end on Metal3, and VDD and VSS are joined by Metal1 straps at the left.
The cell is 244 x 46 um (11,268 um2), and its channel holds 39 tracks. A first placement, with
the drivers at the right end and the decoders at the left, needed 74 tracks and 14,334 um2
(with the first, smaller driver and delay sizes). The tie strips run the full length of every
row, so every device lies well inside the 20 um of the kit's latch-up rules (the kit's layout
rules, section 7.2 "Latch-up"), which `tests/test_gates.py` measures on the built GDS.

`make check` runs `connected` and `gates` on the cell with an intent of kind logic: every
routed net, port and supply is one labelled piece, no piece carries two names, every gate's
poly reaches a listed net, and no contact, via or metal lies over a gate (374 gates, 118
nets). `tests/test_logic.py` plants a deleted via, a Metal3 bridge between two tracks and a
Metal1 box over a gate, and each fails.

### Channel router

loris/router.py routes the channel between two facing rows on two metals: horizontal runs on
Metal3 at a 0.6 um track pitch, vertical branches on Metal2 at the pin columns, and a Via2
where a branch meets a run of its own net. Each net is cut at every one of its pin columns
into subnets (Deutsch's restricted doglegs), so a net can change track at a pin. A vertical
constraint graph orders the subnets at every column where the top and bottom pins belong to
different nets. The tracks are filled from the top by the left-edge rule: on each track the
subnets are taken in order of their left ends, and one is placed when every subnet that must
lie above it is placed and it clears the last run on the track by the Metal3 spacing and the
via pads. A cycle in the constraint graph is refused with the nets and columns that close it,
because a dogleg at a pin cannot break every cycle. Some offsets of the upper row against
the lower one give such cycles; the cell uses an offset of 50 columns, which routes. The
first form of the router, left-edge tracks below a row of units, still serves the unit
arrays, the ladder, the mirrors and the resistor strings, and its code is as it was.

### Bench and rows

benches/logic.sp loads every switch gate line with kit NMOS of the switches' sizes and count
(9.375/0.5 um per master unit, 8/1 um per leg element, channels held at 0.56 and 1.24 V), and
feeds VBM and VBL from ideal sources at 1.33 and 2.13 V. A DC sweep walks the 256 codes in
Gray order, ramping the one bit that changes between neighbours, and gives the truth table and
levels. A transient then steps every 400 ns (2 ns edges) through 0, 128, 0, every segment
boundary up and down for both signs, and the sign flips at full scale: 48 steps, among them the
32 transitions that the post-processing requires.
benches/logic_table.py reads both wrdata files and prints the figures. The transient runs with
steps of at most 2 ns, because with longer steps ngspice stopped at some edges with "timestep
too small". The cell is extracted with capacitance only. Its rc extraction sums to 16.5 Ohm of
wiring on a switch gate line and 1.1 kOhm on the longest bit line (B1), against drivers of
several kOhm, and its supply mesh, pieces of 0.05 Ohm on femtofarads, stopped the transient at
tt and ss_resbcs_3v0_m40 even with 2 ns steps.

| row | figure | limit |
|---|---|---|
| logic_truth_table | switch gates on the wrong side of half their rail, all codes | 0 |
| driver_levels | largest distance of a gate from VSS or its rail | at most 10 mV |
| logic_delay | input edge to the last gate settled within 10 mV | at most 200 ns |
| make_before_break | least time from the on-going gate passing 90 % of its rail to the off-going gate falling below 90 % | at least 0 |

`tests/test_logic_bench.py` runs the post-processing on synthetic files: one gate wrong, a
level 0.5 mV either side of 10 mV, overlaps and delays either side of their limits, picks in
both orders, a triangle of current whose charge is checked by hand, and missing, truncated or
garbled files, which must fail.

### Figures per corner (run: `signoff run signoff/decoder.toml`, 2026-12-23, this machine, extracted cell)

| corner | truth errors | level error mV | delay ns | overlap ns | VBM charge pC | VBL charge pC | VBM peak mA | VBL peak mA |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.1e-05 | 36.3 | 11.0 | 1.22 | 2.28 | 0.21 | 1.89 |
| ss_resbcs_3v0_m40 | 0 | 3.2e-06 | 35.1 | 9.2 | 1.15 | 1.95 | 0.17 | 1.83 |
| ss_resbcs_3v0_125 | 0 | 5.9e-05 | 57.6 | 18.5 | 1.22 | 2.56 | 0.18 | 1.38 |
| ff_resbcs_3v6_m40 | 0 | 2.3e-06 | 25.1 | 7.0 | 1.26 | 2.24 | 0.27 | 2.48 |
| ff_reswcs_3v6_125 | 0 | 1.2e-04 | 41.3 | 12.2 | 1.37 | 2.90 | 0.26 | 1.83 |
| sf_resbcs_3v0_125 | 0 | 2.0e-04 | 53.7 | 17.7 | 1.25 | 2.90 | 0.24 | 1.68 |
| fs_3v6_m40 | 0 | 3.0e-06 | 26.6 | 5.6 | 1.22 | 2.02 | 0.19 | 2.00 |

Every gate reaches its level within a fraction of a microvolt at DC, because static CMOS
draws no current at rest. The delay is worst at the sign flip from 127 to 255, where G16N
settles last (57.6 ns at ss_resbcs_3v0_125), and the least overlap is 5.6 ns (fs_3v6_m40, from
48 to 47, G2N on before G2D off). At 5 of the 7 corners the least overlap is at that
transition; at the other two it is GM64 turning on before GD64 turns off, from 111 to 127.

### Crossings

`python3 tools/sizing/logic_crossings.py` runs the bench once on the extracted cell of the sign-off
run above, outside CI, at the crossings that the specification's ranges allow (slow and cold,
fast and hot, both at 3.0 V; run 2026-12-23, this machine). Both hold every row:

| crossing | truth_errors | level_error_mv | delay_ns | overlap_ns | vbm_charge_pc | vbl_charge_pc |
|---|---|---|---|---|---|---|
| ss_restyp_3v0_m40 | 0 | 2.241e-06 | 35.05 | 9.245 | 1.154 | 1.947 |
| ff_restyp_3v0_125 | 0 | 0.0006244 | 50.36 | 16.1 | 1.377 | 3.505 |

The fast and hot crossing draws 3.5 pC from VBL, more than the 2.9 pC of the locked corners that
the bias bench injects. Slower input edges at 3.0 V lengthen the current through each NAND2
while it switches, which is the likely cause, though no run has separated it. The rails'
redesign must take the larger figure.

### Times

The logic bench takes about 3 minutes a corner on one thread (DC sweep of 511 points, then
19.6 us of transient at steps of at most 2 ns), so it adds about 21 core-minutes to spec. The
cell's extraction (capacitance only) takes 2 s.
