* reference_mc: I_REF against V_REF over R_R as drawn, and the mirror's ratio, at one operating point for Monte Carlo

.include $ROOT/benches/reference.inc

vdd VDD 0 {vdd}
vdump DUMP 0 {vdd}

.control
set num_threads=1
op
let iref = 100 * (i(vrlo) / i(vlo) - 1)
let ratio = 100 * (i(vrep) / (4 * i(vrlo)) - 1)
let offset = 1000 * (v(xloop.X) - v(VREF))
echo "iref_pct = $&iref"
echo "ratio_pct = $&ratio"
echo "offset_mv = $&offset"
.endc
.end
