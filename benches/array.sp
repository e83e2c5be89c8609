* array: master unit array, each group's ratio to the four-unit replica R, and the unit's saturation margin
*
* The cell is master_array (ports D1 D2 D4 D8 D16 D32 D64 DR VGM VSS). The array has no supply pin,
* so nothing here is fed from {vdd}; the corner's vdd does not reach the cell.
* A unit is a plain one-finger sg13_hv_nmos sink: there is no cascode in the unit. In the decoder the
* saturated on-switch of each master group switch pair is the cascode above it; here every group
* drain is held at one voltage vhold instead, by ideal sources, as that switch's source would be.
*
* vhold = 0.5 V: the drain voltage the master switches are to hold the units at (doc/design.md, master unit sizing):
* the ladder input node sits near 0.7 V at tt, full scale, which leaves the switch about 0.2 V.
*
* Replica R: a bench servo (ideal elements, bench only) holds DR at vhold and sets VGM so that
* I(DR) = 4 I_m: a current source pushes 4 I_m into VGM and a current-controlled current source
* draws I(DR) out of it, so KCL at VGM (no gate current) forces I(DR) = 4 I_m. VGM is then the
* replica's gate voltage, as the reference loop would set it.
*
* One warm-started DC sweep: the group drains' common hold source vgrp runs from 1.0 V down to
* 0.1 V in 5 mV steps (it passes vhold exactly); the replica keeps its own hold source, so VGM and
* I(DR) are the same at every point. Ratio errors are read at the sweep point vgrp = vhold; the
* knee of each group is the drain voltage at which its current falls 1 % below its value at 1.0 V.

.param im = 3.2u
.param vhold = 0.5

vgnd VSS 0 0
vgrp hold 0 {vhold}
vs1 hold D1 0
vs2 hold D2 0
vs4 hold D4 0
vs8 hold D8 0
vs16 hold D16 0
vs32 hold D32 0
vs64 hold D64 0

vhr holdr 0 {vhold}
vsr holdr DR 0
ir 0 VGM {4*im}
fr VGM 0 vsr 1
.nodeset v(VGM)=1.0

xdut D1 D2 D4 D8 D16 D32 D64 DR VGM VSS master_array

.control
set num_threads=1
dc vgrp 1.0 0.1 -0.005
let vh = v(holdr)[0]
let idr = i(vsr)[0]
* I_k at 1.0 V (first sweep point) and at vhold
foreach k 1 2 4 8 16 32 64
  let r$k = i(vs$k) / i(vs$k)[0]
  meas dc ih$k find i(vs$k) at=$&vh
  meas dc kn$k find v(D$k) when r$k=0.99 fall=1
end
foreach k 1 2 4 8 16 32 64
  let e$k = 100 * (ih$k / ($k/4 * idr) - 1)
end
let worst_ratio_err_pct = abs(e1)
foreach k 2 4 8 16 32 64
  if abs(e$k) > worst_ratio_err_pct
    let worst_ratio_err_pct = abs(e$k)
  end
end
let err_g1_pct = e1
let err_g2_pct = e2
let err_g4_pct = e4
let err_g8_pct = e8
let err_g16_pct = e16
let err_g32_pct = e32
let err_g64_pct = e64
let g1_r_err_pct = err_g1_pct
let knee = kn1
foreach k 2 4 8 16 32 64
  if kn$k > knee
    let knee = kn$k
  end
end
let sat_margin_v = vh - knee
let vgm_v = v(VGM)[0]
let idr_ua = 1e6 * idr
print err_g1_pct err_g2_pct err_g4_pct err_g8_pct err_g16_pct err_g32_pct err_g64_pct
print worst_ratio_err_pct g1_r_err_pct sat_margin_v vgm_v idr_ua
.endc
.end
