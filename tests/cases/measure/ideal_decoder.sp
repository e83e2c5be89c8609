* ideal decoder from behavioural sources, written in the static bench's wrdata format

* reference current, 3.2 uA
vx x 0 0.8
rr x rref_lo 250k
vlo rref_lo 0 0

* code 0..255 as a voltage
vcode code 0 0
.func b1() {floor((v(code) + 0.5) / 128)}
.func mag() {floor(v(code) + 0.5) - 128 * b1()}
.func seg() {floor(mag() / 16)}
.func eta() {min(seg(), 1)}
.func y() {pow(2, seg() - eta()) * (mag() - 16 * seg() + 16 * eta() + 0.5)}

* outputs held at 1.65 V, B1 picks the pin
vp outp 0 1.65
vn outn 0 1.65
bp outp 0 i = b1() * y() * i(vlo) / 32
bn outn 0 i = (1 - b1()) * y() * i(vlo) / 32

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
let code = v(code)
let ioutp = -i(vp)
let ioutn = -i(vn)
let iref = i(vlo)
wrdata static.txt code ioutp ioutn iref
.endc
.end
