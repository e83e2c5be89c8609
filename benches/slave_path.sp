* slave_path: master array, master switch pairs and M-2M ladder, 32 ladder codes at W = 1 and W = 64, both signs

.include $ROOT/benches/slave_stack.inc

* one warm sweep of the index IDX, eight points a code:
*   0 to 31     W = 64, IOUTP, codes 0 to 31
*   32 to 63    W = 64, IOUTN, codes 31 to 0
*   64 to 95    W = 1, IOUTN, codes 0 to 31
*   96 to 127   W = 1, IOUTP, codes 31 to 0
* and meanwhile the unit knee replica's drain from 1.65 V down to 0.2 V. Between codes, signs
* and weights the side turning on is fully on at the first point and the other is then ramped
* off over seven, so no node is left without an on switch and every point starts from the
* last one. The tables below are printed by benches/slave_tables.py
vidx IDX 0 0
bcode CODE 0 v = pwl(v(IDX), 0, 0, 31, 31, 32, 31, 63, 0, 64, 0, 95, 31, 96, 31, 127, 0)
bsp SP 0 v = pwl(v(IDX), 0, 1, 31.125, 1, 32, 0, 95, 0, 95.125, 1, 127, 1)
bsn SN 0 v = pwl(v(IDX), 0, 0, 31, 0, 31.125, 1, 95.125, 1, 96, 0, 127, 0)
bw64 W64 0 v = pwl(v(IDX), 0, 1, 63.125, 1, 64, 0, 127, 0)
bw1 W1 0 v = pwl(v(IDX), 0, 0, 63, 0, 63.125, 1, 127, 1)
bkd KD 0 v = pwl(v(IDX), 0, 1.65, 127, 0.2)
bo16 O16 0 v = pwl(v(CODE), 0, 0, 15, 0, 15.125, 1, 31, 1)
bu16 U16 0 v = pwl(v(CODE), 0, 1, 15.125, 1, 16, 0, 31, 0)
bo8 O8 0 v = pwl(v(CODE), 0, 0, 7, 0, 7.125, 1, 15.125, 1, 16, 0, 23, 0, 23.125, 1, 31, 1)
bu8 U8 0 v = pwl(v(CODE), 0, 1, 7.125, 1, 8, 0, 15, 0, 15.125, 1, 23.125, 1, 24, 0, 31, 0)
bo4 O4 0 v = pwl(v(CODE), 0, 0, 3, 0, 3.125, 1, 7.125, 1, 8, 0, 11, 0, 11.125, 1, 15.125, 1,
+ 16, 0, 19, 0, 19.125, 1, 23.125, 1, 24, 0, 27, 0, 27.125, 1, 31, 1)
bu4 U4 0 v = pwl(v(CODE), 0, 1, 3.125, 1, 4, 0, 7, 0, 7.125, 1, 11.125, 1, 12, 0, 15, 0,
+ 15.125, 1, 19.125, 1, 20, 0, 23, 0, 23.125, 1, 27.125, 1, 28, 0, 31, 0)
bo2 O2 0 v = pwl(v(CODE), 0, 0, 1, 0, 1.125, 1, 3.125, 1, 4, 0, 5, 0, 5.125, 1, 7.125, 1, 8, 0,
+ 9, 0, 9.125, 1, 11.125, 1, 12, 0, 13, 0, 13.125, 1, 15.125, 1, 16, 0, 17, 0, 17.125, 1,
+ 19.125, 1, 20, 0, 21, 0, 21.125, 1, 23.125, 1, 24, 0, 25, 0, 25.125, 1, 27.125, 1, 28, 0,
+ 29, 0, 29.125, 1, 31, 1)
bu2 U2 0 v = pwl(v(CODE), 0, 1, 1.125, 1, 2, 0, 3, 0, 3.125, 1, 5.125, 1, 6, 0, 7, 0, 7.125, 1,
+ 9.125, 1, 10, 0, 11, 0, 11.125, 1, 13.125, 1, 14, 0, 15, 0, 15.125, 1, 17.125, 1, 18, 0,
+ 19, 0, 19.125, 1, 21.125, 1, 22, 0, 23, 0, 23.125, 1, 25.125, 1, 26, 0, 27, 0, 27.125, 1,
+ 29.125, 1, 30, 0, 31, 0)
bo1 O1 0 v = pwl(v(CODE), 0, 0, 0.125, 1, 1.125, 1, 2, 0, 2.125, 1, 3.125, 1, 4, 0, 4.125, 1,
+ 5.125, 1, 6, 0, 6.125, 1, 7.125, 1, 8, 0, 8.125, 1, 9.125, 1, 10, 0, 10.125, 1, 11.125, 1,
+ 12, 0, 12.125, 1, 13.125, 1, 14, 0, 14.125, 1, 15.125, 1, 16, 0, 16.125, 1, 17.125, 1, 18, 0,
+ 18.125, 1, 19.125, 1, 20, 0, 20.125, 1, 21.125, 1, 22, 0, 22.125, 1, 23.125, 1, 24, 0,
+ 24.125, 1, 25.125, 1, 26, 0, 26.125, 1, 27.125, 1, 28, 0, 28.125, 1, 29.125, 1, 30, 0,
+ 30.125, 1, 31, 1)
bu1 U1 0 v = pwl(v(CODE), 0, 1, 0.125, 1, 1, 0, 1.125, 1, 2.125, 1, 3, 0, 3.125, 1, 4.125, 1,
+ 5, 0, 5.125, 1, 6.125, 1, 7, 0, 7.125, 1, 8.125, 1, 9, 0, 9.125, 1, 10.125, 1, 11, 0,
+ 11.125, 1, 12.125, 1, 13, 0, 13.125, 1, 14.125, 1, 15, 0, 15.125, 1, 16.125, 1, 17, 0,
+ 17.125, 1, 18.125, 1, 19, 0, 19.125, 1, 20.125, 1, 21, 0, 21.125, 1, 22.125, 1, 23, 0,
+ 23.125, 1, 24.125, 1, 25, 0, 25.125, 1, 26.125, 1, 27, 0, 27.125, 1, 28.125, 1, 29, 0,
+ 29.125, 1, 30.125, 1, 31, 0)

* saturation replicas: each on device's gate, source and drain copied from labelled nodes,
* its vdss read from the copy; bulk at VSS as in the cells
* unit knee: a master unit at VGM, its drain swept along the index
ekg KG 0 VGM 0 1
vkm KD KM 0
xku KM KG 0 0 sg13_hv_nmos w=5u l=10u ng=1 m=1

* master switches: groups 1 and 64 on MS or DUMP, the others on DUMP, R's device
erg RG 0 VBM 0 1
bdm1 DM1 0 v = v(MS) * v(W1) + v(DUMP) * v(W64)
bdm64 DM64 0 v = v(MS) * v(W64) + v(DUMP) * v(W1)
edm2 DM2 0 DUMP 0 1
edm4 DM4 0 DUMP 0 1
edm8 DM8 0 DUMP 0 1
edm16 DM16 0 DUMP 0 1
edm32 DM32 0 DUMP 0 1
edmr DMR 0 RH 0 1
esm1 SM1 0 D1 0 1
esm2 SM2 0 D2 0 1
esm4 SM4 0 D4 0 1
esm8 SM8 0 D8 0 1
esm16 SM16 0 D16 0 1
esm32 SM32 0 D32 0 1
esm64 SM64 0 D64 0 1
esmr SMR 0 DR 0 1
xrm1 DM1 RG SM1 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
xrm2 DM2 RG SM2 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
xrm4 DM4 RG SM4 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
xrm8 DM8 RG SM8 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
xrm16 DM16 RG SM16 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
xrm32 DM32 RG SM32 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
xrm64 DM64 RG SM64 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
xrmr DMR RG SMR 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1

* ladder legs and termination
elg LG 0 VGL 0 1
edl16 DL16 0 xlad.L16 0 1
edl8 DL8 0 xlad.L8 0 1
edl4 DL4 0 xlad.L4 0 1
edl2 DL2 0 xlad.L2 0 1
edl1 DL1 0 xlad.L1 0 1
edlh DLH 0 xlad.LH 0 1
edlt DLT 0 xlad.LT 0 1
esl16 SL16 0 MS 0 1
esl8 SL8 0 xlad.N1 0 1
esl4 SL4 0 xlad.N2 0 1
esl2 SL2 0 xlad.N3 0 1
esl1 SL1 0 xlad.N4 0 1
eslh SLH 0 xlad.N5 0 1
eslt SLT 0 xlad.N5 0 1
xrl16 DL16 LG SL16 0 sg13_hv_nmos w={lw} l={ll} ng=1 m=1
xrl8 DL8 LG SL8 0 sg13_hv_nmos w={lw} l={ll} ng=1 m=1
xrl4 DL4 LG SL4 0 sg13_hv_nmos w={lw} l={ll} ng=1 m=1
xrl2 DL2 LG SL2 0 sg13_hv_nmos w={lw} l={ll} ng=1 m=1
xrl1 DL1 LG SL1 0 sg13_hv_nmos w={lw} l={ll} ng=1 m=1
xrlh DLH LG SLH 0 sg13_hv_nmos w={lw} l={ll} ng=1 m=1
xrlt DLT LG SLT 0 sg13_hv_nmos w={lw} l={ll} ng=1 m=1

* leg switches: on side by bit and sign, the termination's to DUMP
esg SG 0 VBL 0 1
bout OUT 0 v = v(IOUTP) * v(SP) + v(IOUTN) * v(SN)
bds16 DS16 0 v = v(OUT) * v(O16) + v(DUMPL) * v(U16)
bds8 DS8 0 v = v(OUT) * v(O8) + v(DUMPL) * v(U8)
bds4 DS4 0 v = v(OUT) * v(O4) + v(DUMPL) * v(U4)
bds2 DS2 0 v = v(OUT) * v(O2) + v(DUMPL) * v(U2)
bds1 DS1 0 v = v(OUT) * v(O1) + v(DUMPL) * v(U1)
edsh DSH 0 OUT 0 1
edst DST 0 DUMPL 0 1
ess16 SS16 0 DL16 0 1
ess8 SS8 0 DL8 0 1
ess4 SS4 0 DL4 0 1
ess2 SS2 0 DL2 0 1
ess1 SS1 0 DL1 0 1
essh SSH 0 DLH 0 1
esst SST 0 DLT 0 1
xrs16 DS16 SG SS16 0 sg13_hv_nmos w=8u l={sl} ng=1 m=1
xrs8 DS8 SG SS8 0 sg13_hv_nmos w=8u l={sl} ng=1 m=1
xrs4 DS4 SG SS4 0 sg13_hv_nmos w=8u l={sl} ng=1 m=1
xrs2 DS2 SG SS2 0 sg13_hv_nmos w=8u l={sl} ng=1 m=1
xrs1 DS1 SG SS1 0 sg13_hv_nmos w=8u l={sl} ng=1 m=1
xrsh DSH SG SSH 0 sg13_hv_nmos w=8u l={sl} ng=1 m=1
xrst DST SG SST 0 sg13_hv_nmos w=8u l={sl} ng=1 m=1

.control
set num_threads=1
save all
save @n.xrm1.nsg13_hv_nmos[vdss]
save @n.xrm2.nsg13_hv_nmos[vdss]
save @n.xrm4.nsg13_hv_nmos[vdss]
save @n.xrm8.nsg13_hv_nmos[vdss]
save @n.xrm16.nsg13_hv_nmos[vdss]
save @n.xrm32.nsg13_hv_nmos[vdss]
save @n.xrm64.nsg13_hv_nmos[vdss]
save @n.xrmr.nsg13_hv_nmos[vdss]
save @n.xrl16.nsg13_hv_nmos[vdss]
save @n.xrl8.nsg13_hv_nmos[vdss]
save @n.xrl4.nsg13_hv_nmos[vdss]
save @n.xrl2.nsg13_hv_nmos[vdss]
save @n.xrl1.nsg13_hv_nmos[vdss]
save @n.xrlh.nsg13_hv_nmos[vdss]
save @n.xrlt.nsg13_hv_nmos[vdss]
save @n.xrs16.nsg13_hv_nmos[vdss]
save @n.xrs8.nsg13_hv_nmos[vdss]
save @n.xrs4.nsg13_hv_nmos[vdss]
save @n.xrs2.nsg13_hv_nmos[vdss]
save @n.xrs1.nsg13_hv_nmos[vdss]
save @n.xrsh.nsg13_hv_nmos[vdss]
save @n.xrst.nsg13_hv_nmos[vdss]
dc vidx 0 127 0.125

* codes: integer index below 128; figures at those points only
let x = v(idx)
let on_code = (x - floor(x)) lt 0.01
let iin = -(i(voutp) + i(voutn) + i(vdumpl))
let iout = -(i(voutp) * v(sp) + i(voutn) * v(sn))

* the ladder's own error in steps of I_in / 32, and the increments of each segment
let err = abs(32 * iout / iin - (v(code) + 0.5)) * on_code
let ladder_code_error = vecmax(err)
let up_a = 32 * (iout[8,248] - iout[0,240]) / iin[0,240] + (1 - on_code[0,240]) * 1e9
let down_b = 32 * (iout[256,496] - iout[264,504]) / iin[264,504] + (1 - on_code[264,504]) * 1e9
let up_c = 32 * (iout[520,760] - iout[512,752]) / iin[512,752] + (1 - on_code[512,752]) * 1e9
let down_d = 32 * (iout[768,1008] - iout[776,1016]) / iin[776,1016] + (1 - on_code[776,1016]) * 1e9
let ladder_min_increment = vecmin(up_a)
foreach part down_b up_c down_d
  if vecmin($part) < ladder_min_increment
    let ladder_min_increment = vecmin($part)
  end
end

* code 0 and code 31 at W = 1 against y I_REF / 32, I_REF through R_R; IOUTN then IOUTP
let iref = i(vlo)
let code0_n = abs(32 * iout[512] / iref[512] - 0.5)
let code0_p = abs(32 * iout[1016] / iref[1016] - 0.5)
let code31_n = abs(32 * iout[760] / iref[760] - 31.5)
let code31_p = abs(32 * iout[768] / iref[768] - 31.5)
let code0_error = code0_n
if code0_p > code0_n
  let code0_error = code0_p
end
let code31_error = code31_n
if code31_p > code31_n
  let code31_error = code31_p
end

* unit knee: 1 % below the unit replica's current at 1.65 V
let ratio = i(vkm) / i(vkm)[0]
meas dc knee find v(kd) when ratio=0.99 fall=1

* vds less vdss of every on device at every code; the unit drains against the knee
let g_m1 = v(dm1) - v(sm1) - @n.xrm1.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_m2 = v(dm2) - v(sm2) - @n.xrm2.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_m4 = v(dm4) - v(sm4) - @n.xrm4.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_m8 = v(dm8) - v(sm8) - @n.xrm8.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_m16 = v(dm16) - v(sm16) - @n.xrm16.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_m32 = v(dm32) - v(sm32) - @n.xrm32.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_m64 = v(dm64) - v(sm64) - @n.xrm64.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_mr = v(dmr) - v(smr) - @n.xrmr.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_l16 = v(dl16) - v(sl16) - @n.xrl16.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_l8 = v(dl8) - v(sl8) - @n.xrl8.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_l4 = v(dl4) - v(sl4) - @n.xrl4.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_l2 = v(dl2) - v(sl2) - @n.xrl2.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_l1 = v(dl1) - v(sl1) - @n.xrl1.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_lh = v(dlh) - v(slh) - @n.xrlh.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_lt = v(dlt) - v(slt) - @n.xrlt.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_s16 = v(ds16) - v(ss16) - @n.xrs16.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_s8 = v(ds8) - v(ss8) - @n.xrs8.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_s4 = v(ds4) - v(ss4) - @n.xrs4.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_s2 = v(ds2) - v(ss2) - @n.xrs2.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_s1 = v(ds1) - v(ss1) - @n.xrs1.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_sh = v(dsh) - v(ssh) - @n.xrsh.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let g_st = v(dst) - v(sst) - @n.xrst.nsg13_hv_nmos[vdss] + (1 - on_code) * 10
let stack_margin_v = 10
set stack_device = none
foreach t m1 m2 m4 m8 m16 m32 m64 mr l16 l8 l4 l2 l1 lh lt s16 s8 s4 s2 s1 sh st
  if vecmin(g_$t) < stack_margin_v
    let stack_margin_v = vecmin(g_$t)
    set stack_device = $t
  end
end
foreach g 1 2 4 8 16 32 64 r
  if vecmin(v(d$g) + (1 - on_code) * 10) - knee < stack_margin_v
    let stack_margin_v = vecmin(v(d$g) + (1 - on_code) * 10) - knee
    set stack_device = unit_d$g
  end
end
echo "least margin: $stack_device"
echo "least vds - vdss of each on device over the codes, V:"
foreach t m1 m2 m4 m8 m16 m32 m64 mr l16 l8 l4 l2 l1 lh lt s16 s8 s4 s2 s1 sh st
  let mg = vecmin(g_$t)
  echo "  $t $&mg"
end
let udg = vecmin(v(d64) + (1 - on_code) * 10) - knee
echo "  unit (group 64 drain less the knee) $&udg"
let vbm_v = v(vbm)[0]
let vgl_v = v(vgl)[0]
let vbl_v = v(vbl)[0]
echo "biases at full scale: VBM $&vbm_v V, VGL $&vgl_v V, VBL $&vbl_v V"

* the stack and the legs with IOUTP on, code 31: DG, MS, leg drains; leg errors; dump-side offset
* W = 64 from index 0 up, W = 1 from index 1016 down
foreach part 0 1
  let z = 1016 * $part
  let step = 8 - 16 * $part
  let t = z + 31 * step
  let s = z + 16 * step
  let i0 = iout[$&z]
  let in0 = iin[$&z]
  let input_ua = 1e6 * iin[$&t]
  let dg_v = v(d64)[$&t] * v(w64)[$&t] + v(d1)[$&t] * v(w1)[$&t]
  let ms_v = v(ms)[$&t]
  let l16_v = v(xlad.l16)[$&t]
  let lh_v = v(xlad.lh)[$&t]
  let offset_mv = 1000 * (v(xlad.l16)[$&z] - v(xlad.l16)[$&s])
  echo "IOUTP, weight index $part (0: W = 64, 1: W = 1), code 31: ladder input $&input_ua uA"
  echo "  DG $&dg_v V, MS $&ms_v V, L16 $&l16_v V, LH $&lh_v V; dump-side offset of leg 16 $&offset_mv mV"
  foreach leg 16 8 4 2 1
    let k = z + step * $leg
    let e = 100 * (32 * (iout[$&k] - i0) / in0 / $leg - 1)
    echo "  leg $leg error $&e %"
  end
  let e = 100 * (32 * i0 / in0 / 0.5 - 1)
  echo "  leg 1/2 error $&e %"
  let e = 100 * (32 * (iin[$&t] - iout[$&t]) / iin[$&t] / 0.5 - 1)
  echo "  termination error $&e %"
end
* the servo must hold the replica at 4 I_REF at every code, or the run gives no figures
let servo = abs(i(vrep) / (4 * i(vlo)) - 1) * on_code
let servo_error = vecmax(servo)
if servo_error < 1e-4
  print ladder_code_error ladder_min_increment code0_error code31_error stack_margin_v
else
  echo "the servo missed 4 I_REF by $&servo_error: no figures"
end
.endc
.end
