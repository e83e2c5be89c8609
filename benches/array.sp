* array: master unit array, each group's ratio to the four-unit replica R, and the unit's saturation margin

* no supply pin: {vdd} does not reach the cell
* group drains held at vhold, in place of the on-switches above them

.param im = 3.2u
.param vhold = 0.6

vgnd VSS 0 0
vgrp hold 0 {vhold}
vs1 hold D1 0
vs2 hold D2 0
vs4 hold D4 0
vs8 hold D8 0
vs16 hold D16 0
vs32 hold D32 0
vs64 hold D64 0

* replica servo: KCL at VGM forces I(DR) = 4 I_m
vhr holdr 0 {vhold}
vsr holdr DR 0
ir 0 VGM {4*im}
fr VGM 0 vsr 1
.nodeset v(VGM)=1.0

xdut D1 D2 D4 D8 D16 D32 D64 DR VGM VSS master_array

.control
set num_threads=1

* group drains from 1.0 V down to 0.1 V, through vhold
dc vgrp 1.0 0.1 -0.005
let vh = v(holdr)[0]
let idr = i(vsr)[0]

* current at vhold, knee 1 % below the current at 1.0 V
foreach k 1 2 4 8 16 32 64
  let r$k = i(vs$k) / i(vs$k)[0]
  meas dc ih$k find i(vs$k) at=$&vh
  meas dc kn$k find v(D$k) when r$k=0.99 fall=1
end

* ratio errors against a quarter of R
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

* saturation margin to the highest knee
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
