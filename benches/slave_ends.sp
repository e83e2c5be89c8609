* slave_ends: codes 0 and 31 at W = 1 on both outputs against y I_REF / 32, through the master array, master switches and M-2M ladder

.include $ROOT/benches/slave_stack.inc

* one warm sweep of the index IDX, eight points an index: code 0 and code 31 on IOUTP at 0
* and 1, code 31 and code 0 on IOUTN at 2 and 3; between them the side turning on is fully on
* at the first point and the other is ramped off over seven. The tables are printed by
* benches/slave_tables.py ends
vidx IDX 0 0
bsp SP 0 v = pwl(v(IDX), 0, 1, 1.125, 1, 2, 0, 3, 0)
bsn SN 0 v = pwl(v(IDX), 0, 0, 1, 0, 1.125, 1, 3, 1)
vw64 W64 0 0
vw1 W1 0 1
bo16 O16 0 v = pwl(v(IDX), 0, 0, 0.125, 1, 2.125, 1, 3, 0)
bu16 U16 0 v = pwl(v(IDX), 0, 1, 0.125, 1, 1, 0, 2, 0, 2.125, 1, 3, 1)
bo8 O8 0 v = pwl(v(IDX), 0, 0, 0.125, 1, 2.125, 1, 3, 0)
bu8 U8 0 v = pwl(v(IDX), 0, 1, 0.125, 1, 1, 0, 2, 0, 2.125, 1, 3, 1)
bo4 O4 0 v = pwl(v(IDX), 0, 0, 0.125, 1, 2.125, 1, 3, 0)
bu4 U4 0 v = pwl(v(IDX), 0, 1, 0.125, 1, 1, 0, 2, 0, 2.125, 1, 3, 1)
bo2 O2 0 v = pwl(v(IDX), 0, 0, 0.125, 1, 2.125, 1, 3, 0)
bu2 U2 0 v = pwl(v(IDX), 0, 1, 0.125, 1, 1, 0, 2, 0, 2.125, 1, 3, 1)
bo1 O1 0 v = pwl(v(IDX), 0, 0, 0.125, 1, 2.125, 1, 3, 0)
bu1 U1 0 v = pwl(v(IDX), 0, 1, 0.125, 1, 1, 0, 2, 0, 2.125, 1, 3, 1)

.control
set num_threads=1
save all
dc vidx 0 3 0.125

* code 0 and code 31 at W = 1, in steps of I_REF / 32, I_REF through R_R
let iout = -(i(voutp) * v(sp) + i(voutn) * v(sn))
let iref = i(vlo)
let y = 32 * iout / iref
let code0_p = abs(y[0] - 0.5)
let code31_p = abs(y[8] - 31.5)
let code31_n = abs(y[16] - 31.5)
let code0_n = abs(y[24] - 0.5)
let code0_error = code0_p
if code0_n > code0_p
  let code0_error = code0_n
end
let code31_error = code31_p
if code31_n > code31_p
  let code31_error = code31_n
end
let y0_p = y[0]
let y31_p = y[8]
let y31_n = y[16]
let y0_n = y[24]
echo "y: code 0 $&y0_p and $&y0_n, code 31 $&y31_p and $&y31_n (IOUTP, IOUTN)"

* the servo must hold the replica at 4 I_REF at the four codes, or the run gives no figures
let at_code = (v(idx) - floor(v(idx))) lt 0.01
let servo_error = vecmax(abs(i(vrep) / (4 * i(vlo)) - 1) * at_code)
if servo_error < 1e-4
  print code0_error code31_error
else
  echo "the servo missed 4 I_REF by $&servo_error: no figures"
end
.endc
.end
