* bias: the bias generator with its rail decoupling, levels per corner, their supply change, and the dip and recovery of VBM and VBL under the switch drivers' gate charge

.param vref = 1.2

* this corner's I_REF, V_REF over R_R as drawn, sets VGM through a master unit
.include $ROOT/benches/rref.inc

vgnd VSS 0 0
vdd VDD 0 {vdd}
fgm 0 VGM vlo 1
xunit VGM VGM VSS VSS sg13_hv_nmos w=5u l=10u ng=1 m=1

* the op-amp's bias diode draws from IBIAS
vib IBIAS IBD 0
xib1 IBD IBD VDD VDD sg13_hv_pmos w=10u l=5u ng=1 m=1
xib2 IBD IBD VDD VDD sg13_hv_pmos w=10u l=5u ng=1 m=1
xib3 IBD IBD VDD VDD sg13_hv_pmos w=10u l=5u ng=1 m=1
xib4 IBD IBD VDD VDD sg13_hv_pmos w=10u l=5u ng=1 m=1

xbias VGM IBIAS VBM VGL VBL VDD VSS bias
xcaps VBM VBL VSS rail_caps

* the switch drivers' charge as the logic bench draws it at its worst corner (ff_reswcs_3v6_125),
* switch gates and drivers together: 1.4 pC from VBM (code 111 to 112) and 2.9 pC from VBL
* (16 to 15),
* drawn in 10 ns at 1 us
iqm VBM 0 pulse(0 140u 1u 1n 1n 10n 1)
iql VBL 0 pulse(0 290u 1u 1n 1n 10n 1)

.option klu gshunt=1e-12 reltol=1e-5

.control
set num_threads=1
op
set vbm_v = "$&v(VBM)"
set vgl_v = "$&v(VGL)"
set vbl_v = "$&v(VBL)"
let ib = 1e6 * i(vib)
set ibias_ua = "$&ib"
let idd = -1e6 * i(vdd)
set idd_ua = "$&idd"

* kicks from the operating point; recovery is the last time a rail is 10 mV or more below its level
tran 2n 6u
meas tran vbm_low min v(VBM) from=1u to=6u
meas tran vbl_low min v(VBL) from=1u to=6u
let dip_m = 1000 * ($vbm_v - vbm_low)
let dip_l = 1000 * ($vbl_v - vbl_low)
let band_m = $vbm_v - 0.01
let band_l = $vbl_v - 0.01
let late_m = vecmax(time * (v(VBM) lt band_m))
let late_l = vecmax(time * (v(VBL) lt band_l))
let rec_m = 1e6 * (late_m - 1e-6)
let rec_l = 1e6 * (late_l - 1e-6)
set vbm_dip_mv = "$&dip_m"
set vbl_dip_mv = "$&dip_l"
set vbm_recover_us = "$&rec_m"
set vbl_recover_us = "$&rec_l"
let dip = dip_m
if dip_l > dip
  let dip = dip_l
end
let rec = rec_m
if rec_l > rec
  let rec = rec_l
end
set rail_dip_mv = "$&dip"
set rail_recover_us = "$&rec"

* levels at 3.0 and 3.6 V
alter vdd dc = 3.0
op
set m30 = "$&v(VBM)"
set g30 = "$&v(VGL)"
set l30 = "$&v(VBL)"
alter vdd dc = 3.6
op
let dm = 1000 * abs(v(VBM) - $m30)
let dg = 1000 * abs(v(VGL) - $g30)
let dl = 1000 * abs(v(VBL) - $l30)
let worst = dm
if dg > worst
  let worst = dg
end
if dl > worst
  let worst = dl
end
set level_supply_mv = "$&worst"

echo "vbm_v = $vbm_v"
echo "vgl_v = $vgl_v"
echo "vbl_v = $vbl_v"
echo "ibias_ua = $ibias_ua"
echo "idd_ua = $idd_ua"
echo "vbm_dip_mv = $vbm_dip_mv"
echo "vbl_dip_mv = $vbl_dip_mv"
echo "vbm_recover_us = $vbm_recover_us"
echo "vbl_recover_us = $vbl_recover_us"
echo "rail_dip_mv = $rail_dip_mv"
echo "rail_recover_us = $rail_recover_us"
echo "level_supply_mv = $level_supply_mv"
.endc
.end
