* opamp_mc: input-referred offset of the reference loop's op-amp in unity feedback, for Monte Carlo

.param vref = 1.2
* V_REF less the array's gate voltage at tt (benches/array.sp)
.param vshift = 0.243

.include $ROOT/benches/rref.inc

vgnd VSS 0 0
vdd VDD 0 {vdd}
vinp INP 0 {vref}
fib IBIAS 0 vlo 1

* no load: the array's gates draw no DC current
vsh INN OUT {vshift}
xdut INP INN OUT IBIAS VDD VSS opamp

.option klu gshunt=1e-12 reltol=1e-5

.control
set num_threads=1
op
let offset_mv = 1000 * (v(INN) - v(INP))
let out_v = v(OUT)
print offset_mv out_v
.endc
.end
