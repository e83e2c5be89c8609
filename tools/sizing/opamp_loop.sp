* opamp_loop: the reference loop with an ideal 4:1 mirror, broken for AC at the mirror, for tools/sizing/opamp_study.py

.param vref = 1.2

vgnd VSS 0 0
vdd VDD 0 {vdd}
vinp INP 0 {vref}

* R_R from X, as benches/rref.inc draws it
xrr1 X RR1 VSS rppd w=1u l=49.7u b=0 m=1
xrr2 RR1 RR2 VSS rppd w=1u l=49.7u b=0 m=1
xrr3 RR2 RR3 VSS rppd w=1u l=49.7u b=0 m=1
xrr4 RR3 RR4 VSS rppd w=1u l=49.7u b=0 m=1
xrr5 RR4 RR5 VSS rppd w=1u l=49.7u b=0 m=1
xrr6 RR5 RR6 VSS rppd w=1u l=49.7u b=0 m=1
xrr7 RR6 RR7 VSS rppd w=1u l=49.7u b=0 m=1
xrr8 RR7 RR8 VSS rppd w=1u l=49.7u b=0 m=1
xrr9 RR8 RR9 VSS rppd w=1u l=49.7u b=0 m=1
xrr10 RR9 RR10 VSS rppd w=1u l=49.7u b=0 m=1
xrr11 RR10 RR11 VSS rppd w=1u l=49.7u b=0 m=1
xrr12 RR11 RR12 VSS rppd w=1u l=49.7u b=0 m=1
xrr13 RR12 RR13 VSS rppd w=1u l=49.7u b=0 m=1
xrr14 RR13 RR14 VSS rppd w=1u l=49.7u b=0 m=1
xrr15 RR14 RR15 VSS rppd w=1u l=49.7u b=0 m=1
xrr16 RR15 RR16 VSS rppd w=1u l=49.7u b=0 m=1
xrr17 RR16 RR17 VSS rppd w=1u l=49.7u b=0 m=1
xrr18 RR17 RR18 VSS rppd w=1u l=49.7u b=0 m=1
xrr19 RR18 RR19 VSS rppd w=1u l=49.7u b=0 m=1
xrr20 RR19 RR20 VSS rppd w=1u l=49.7u b=0 m=1
xrr21 RR20 RR21 VSS rppd w=1u l=49.7u b=0 m=1
xrr22 RR21 RR22 VSS rppd w=1u l=49.7u b=0 m=1
xrr23 RR22 RR23 VSS rppd w=1u l=49.7u b=0 m=1
xrr24 RR23 RR24 VSS rppd w=1u l=49.7u b=0 m=1
xrr25 RR24 RR25 VSS rppd w=1u l=49.7u b=0 m=1
xrr26 RR25 RR26 VSS rppd w=1u l=49.7u b=0 m=1
xrr27 RR26 RR27 VSS rppd w=1u l=49.7u b=0 m=1
xrr28 RR27 RREF_LO VSS rhigh w=1u l=19.06u b=0 m=1
vlo RREF_LO VSS 0
* a fixed bias: with I_REF as the bias the loop also has its zero-current state
ib IBIAS 0 3.2u

* array with its drains at 0.6 V, the replica's current read by vdr
vhold HOLD 0 0.6
vdr HOLD DR 0
xarr HOLD HOLD HOLD HOLD HOLD HOLD HOLD DR VGM VSS master_array

* ideal mirror: a quarter of the replica current into X through a low-pass that holds it for DC only
hsense SN 0 vdr 1
rlp SN SF 1g
clp SF 0 1
gmir 0 X SF 0 0.25
iinj 0 X dc 0 ac 1
xdut INP X VGM IBIAS VDD VSS opamp
.nodeset v(VGM)=0.95 v(X)=1.2

.option klu gshunt=1e-12 reltol=1e-5

.control
set num_threads=1
op
let err = 100 * (v(X) / 1.2 - 1)
set loop_error_pct = "$&err"
ac dec 20 0.1 100meg
let t = -0.25 * i(vdr)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac loop_gain_db find tdb at=0.1
meas ac loop_ugf_hz when tdb=0 fall=1
meas ac loop_phase_deg find tph when tdb=0 fall=1
let margin = 180 + loop_phase_deg
set loop_margin_deg = "$&margin"
echo "loop_margin_deg = $loop_margin_deg"
echo "loop_error_pct = $loop_error_pct"
.endc
.end
