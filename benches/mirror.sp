* mirror: transfer error of the 4:1 cascode mirror (mirror_cascode)

.param vref = 1.2

vdd VDD 0 {vdd}
viset iset 0 12.8
gin IN 0 iset 0 1e-6
vout OUT 0 {vref}
xdut IN OUT VDD mirror_cascode

.control
set num_threads=1

* operating point: output at V_REF, four master units in
op
let err_pct = 100 * (i(vout) / 3.2e-6 - 1)
let err_abs_pct = abs(err_pct)
print err_pct err_abs_pct

* output knee, 1 % below the current at 0.5 V
let vtop = v(VDD) - 0.1
dc vout 0.5 $&vtop 0.01
let r = i(vout) / i(vout)[0]
meas dc out_knee_v find v(OUT) when r=0.99 fall=1

* output window around V_REF
dc vout 0.5 1.5 0.01
let ew = abs(100 * (i(vout) / 3.2e-6 - 1))
let err_window_pct = vecmax(ew)
print err_window_pct

* input current 1 to 20 uA; input headroom at the bcs current
dc viset 1 20 0.25
let ei = abs(100 * (4 * i(vout) / (v(iset) * 1e-6) - 1))
let err_iin_pct = vecmax(ei)
print err_iin_pct
meas dc vin_v find v(IN) at=14.4

* supply, 3.0 V against 3.6 V
dc vdd 3.0 3.6 0.6
let es = 100 * (i(vout) / 3.2e-6 - 1)
let supply_change_pct = abs(es[1] - es[0])
print supply_change_pct
.endc
.end
