# Design notes

Decisions that the specification does not fix, with their reasons and the runs behind
their figures. The plan these start from is the project's architecture document; a change
to it is written here.

## master_array: the master segment DAC's unit array

### Unit sizing

Choice: **unit W/L = 5/10 um** (one finger sg13_hv_nmos, WL = 50 um2), **V_hold = 0.5 V**.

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

The run: `python3 tools/sizing/unit_char.py` (2026-12-22). For each corner it runs one ngspice 45 deck with
`.lib cornerMOShv.lib mos_<p>`, one thread. For each candidate the deck holds a servo copy, with its
drain held at 1.0 V and a current source plus a CCCS on the gate so that I = I_m (read at `.op`: VGS and
PSP's vth, vgt, gm), and a copy on the same gate whose drain is swept from 0 to 1.0 V in 1 mV
steps. The knee is the drain voltage at which the current is 1 % below its value at 1.0 V.
sigma is `unit_sigma_pct` with the tt gm/Id, and g1:R is `ratio_sigma_pct(1, ...)`, that is group 1
against the four-unit replica. The worst knee is the highest at 3.584 uA (1.12 x I_m) over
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
every group drain held at 0.5 V, the replica R fed by a bench servo (I(DR) = 4 I_m, DR at
0.5 V), so VGM is set as the reference loop would set it. It prints each group's error
against k/4 I(R), the worst of them, group 1's error (for Monte Carlo), the saturation margin
and V(VGM). Its rows in signoff/decoder.toml: array_ratio (at most 0.2 %, 1/16 of a segment
step), array_sat_margin (at least 50 mV) at the seven locked corners, and array_mc_g1_r
(sigma over 40 fixed-seed samples at tt, at most 0.75 %).

On the extracted cell (run: `signoff sim signoff/decoder.toml array --corner tt`, 2026-12-22):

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


### Corners (run: `signoff run signoff/decoder.toml --only spec -v`, 2026-12-22; extracted cell)
| corner | worst ratio error % | saturation margin V |
|---|---|---|
| tt | 0.0075 | 0.114 |
| ss_resbcs_3v0_m40 | 0.0069 | 0.134 |
| ss_resbcs_3v0_125 | 0.0130 | 0.061 |
| ff_resbcs_3v6_m40 | 0.0069 | 0.136 |
| ff_reswcs_3v6_125 | 0.0113 | 0.072 |
| sf_resbcs_3v0_125 | 0.0125 | 0.064 |
| fs_3v6_m40 | 0.0069 | 0.135 |

The bench holds I_m at 3.2 uA at every corner. With bcs rppd the reference loop will set up to
1.12 I_m; at that current the sizing table gives the unit 0.051 V of margin at ss 125 C (a
schematic figure, tools/sizing/unit_char.py), not yet a bench figure on the extracted cell.
Whether 0.5 V is what the master switch leaves the units at the hot slow corners stays open
until the ladder and the switches exist.

### Pattern (architecture, section 1.2; design review, finding 2)
15 x 9 slots generated by `loris.array.centrosymmetric_pattern` in cells/master_array.py:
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
- The unit has no cascode of its own: the master switch pair above it runs saturated and
  is the cascode (architecture, section 1.6; design review, finding 7).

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
to be timed when its first extracted netlist exists (design review, finding 8).
