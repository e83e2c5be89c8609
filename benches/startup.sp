* startup: the reference loop from all off, VDD ramped from 0 to the corner's supply in 10 us, each bias and I_REF to within 0.1 % of its final value

.include $ROOT/benches/reference.inc

* the dc values give the operating point that the ramp must reach
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vdump DUMP 0 dc {vdd} pwl(0 0 10u {vdd})

.control
set num_threads=1
op
let final_vbm = v(VBM)
let final_vgl = v(VGL)
let final_vbl = v(VBL)
let final_vgm = v(VGM)
let final_iref = i(vrlo)
set final_vbm = "$&final_vbm"
set final_vgl = "$&final_vgl"
set final_vbl = "$&final_vbl"
set final_vgm = "$&final_vgm"
set final_iref = "$&final_iref"

* last time each is 0.1 % or more from its operating point; the run is longer than the row's
* limit, so that a loop that never settles reads past it
tran 50n 120u
let out_vbm = vecmax(time * (abs(v(VBM) / $final_vbm - 1) ge 1e-3))
let out_vgl = vecmax(time * (abs(v(VGL) / $final_vgl - 1) ge 1e-3))
let out_vbl = vecmax(time * (abs(v(VBL) / $final_vbl - 1) ge 1e-3))
let out_vgm = vecmax(time * (abs(v(VGM) / $final_vgm - 1) ge 1e-3))
let out_iref = vecmax(time * (abs(i(vrlo) / $final_iref - 1) ge 1e-3))
echo "VBM, VGL, VBL, VGM and I_REF settle at $&out_vbm, $&out_vgl, $&out_vbl, $&out_vgm and $&out_iref s"
let last = out_vbm
if out_vgl > last
  let last = out_vgl
end
if out_vbl > last
  let last = out_vbl
end
if out_vgm > last
  let last = out_vgm
end
if out_iref > last
  let last = out_iref
end
let us = 1e6 * last
echo "startup_us = $&us"
.endc
.end
