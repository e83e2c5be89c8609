* slave_path: master array, master switch pairs and M-2M ladder, 32 ladder codes at W = 1 and W = 64, both signs

.param vref = 1.2
.param vhold = 1.65
.param vrd = 1.5
.param vdg = 0.61
.param vms = 0.85
.param vld = 1.28
.param lw = 20u
.param ll = 3u
.param lf = 12
.param sl = 1u

vgnd VSS 0 0
voutp IOUTP 0 {vhold}
voutn IOUTN 0 {vhold}
vdump DUMP 0 {vdd}
vdumpl DUMPL 0 {vdd}

* R_R as the reference loop draws it (27 rppd and one rhigh segment), V_REF across it
vvref X 0 {vref}
xr1 X R1 VSS rppd w=1u l=49.7u b=0 m=1
xr2 R1 R2 VSS rppd w=1u l=49.7u b=0 m=1
xr3 R2 R3 VSS rppd w=1u l=49.7u b=0 m=1
xr4 R3 R4 VSS rppd w=1u l=49.7u b=0 m=1
xr5 R4 R5 VSS rppd w=1u l=49.7u b=0 m=1
xr6 R5 R6 VSS rppd w=1u l=49.7u b=0 m=1
xr7 R6 R7 VSS rppd w=1u l=49.7u b=0 m=1
xr8 R7 R8 VSS rppd w=1u l=49.7u b=0 m=1
xr9 R8 R9 VSS rppd w=1u l=49.7u b=0 m=1
xr10 R9 R10 VSS rppd w=1u l=49.7u b=0 m=1
xr11 R10 R11 VSS rppd w=1u l=49.7u b=0 m=1
xr12 R11 R12 VSS rppd w=1u l=49.7u b=0 m=1
xr13 R12 R13 VSS rppd w=1u l=49.7u b=0 m=1
xr14 R13 R14 VSS rppd w=1u l=49.7u b=0 m=1
xr15 R14 R15 VSS rppd w=1u l=49.7u b=0 m=1
xr16 R15 R16 VSS rppd w=1u l=49.7u b=0 m=1
xr17 R16 R17 VSS rppd w=1u l=49.7u b=0 m=1
xr18 R17 R18 VSS rppd w=1u l=49.7u b=0 m=1
xr19 R18 R19 VSS rppd w=1u l=49.7u b=0 m=1
xr20 R19 R20 VSS rppd w=1u l=49.7u b=0 m=1
xr21 R20 R21 VSS rppd w=1u l=49.7u b=0 m=1
xr22 R21 R22 VSS rppd w=1u l=49.7u b=0 m=1
xr23 R22 R23 VSS rppd w=1u l=49.7u b=0 m=1
xr24 R23 R24 VSS rppd w=1u l=49.7u b=0 m=1
xr25 R24 R25 VSS rppd w=1u l=49.7u b=0 m=1
xr26 R25 R26 VSS rppd w=1u l=49.7u b=0 m=1
xr27 R26 R27 VSS rppd w=1u l=49.7u b=0 m=1
xr28 R27 RREF_LO VSS rhigh w=1u l=19.06u b=0 m=1
vlo RREF_LO VSS 0

* loop servo: KCL at VGM forces the replica's current to 4 I(R_R)
vvrd RH 0 {vrd}
vrep RH RD 0
fref 0 VGM vlo 4
frep VGM 0 vrep 1
.nodeset v(VGM)=1.0

* bias generator as the reference loop will hold it: each bias is a diode-connected replica
* carrying its device's full-scale current, derived from I_REF, on a level that sets the
* stack's nodes at full scale (unit drains vdg, ladder input vms, leg drains vld)
vtdg TDG 0 {vdg}
vtms TMS 0 {vms}
vtld TLD 0 {vld}
fbm 0 VBM vlo 1
xbm VBM VBM TDG 0 sg13_hv_nmos w=9.375u l=0.5u ng=1 m=1
fgl 0 VGL vlo {32 / lf}
xgl VGL VGL TMS 0 sg13_hv_nmos w={lw} l={ll} ng=1 m=1
fbl 0 VBL vlo 1
xbl VBL VBL TLD 0 sg13_hv_nmos w=8u l={sl} ng=1 m=1

xarr D1 D2 D4 D8 D16 D32 D64 DR VGM VSS master_array
xms D1 D2 D4 D8 D16 D32 D64 DR MS DUMP RD VBM VSS GM1 GD1 GM2 GD2 GM4 GD4 GM8 GD8 GM16 GD16
+ GM32 GD32 GM64 GD64 master_switches
xlad MS IOUTP IOUTN DUMPL VGL VBL VSS G16P G16N G16D G8P G8N G8D G4P G4N G4D G2P G2N G2D
+ G1P G1N G1D GHP GHN GHD ladder

* one warm sweep of the index IDX, eight points a code:
*   0 to 31     W = 64, IOUTP, codes 0 to 31
*   32 to 63    W = 64, IOUTN, codes 31 to 0
*   64 to 95    W = 1, IOUTN, codes 0 to 31
*   96 to 127   W = 1, IOUTP, codes 31 to 0
*   128 on      the unit knee replica's drain from 1.65 V down to 0.2 V
* between codes, signs and weights the side turning on is fully on before the other turns
* off, so no node is left without an on switch and every point starts from the last one;
* the tables below are printed by benches/slave_tables.py
vidx IDX 0 0
bcode CODE 0 v = pwl(v(IDX), 0, 0, 31, 31, 32, 31, 63, 0, 64, 0, 95, 31, 96, 31, 127, 0,
+ 146.125, 0)
bsp SP 0 v = pwl(v(IDX), 0, 1, 31.5, 1, 32, 0, 95, 0, 95.5, 1, 146.125, 1)
bsn SN 0 v = pwl(v(IDX), 0, 0, 31, 0, 31.5, 1, 95.5, 1, 96, 0, 146.125, 0)
bw64 W64 0 v = pwl(v(IDX), 0, 1, 63.5, 1, 64, 0, 146.125, 0)
bw1 W1 0 v = pwl(v(IDX), 0, 0, 63, 0, 63.5, 1, 146.125, 1)
bkd KD 0 v = pwl(v(IDX), 0, 1.65, 128, 1.65, 146.125, 0.2)
bo16 O16 0 v = pwl(v(CODE), 0, 0, 15, 0, 15.5, 1, 31, 1)
bu16 U16 0 v = pwl(v(CODE), 0, 1, 15.5, 1, 16, 0, 31, 0)
bo8 O8 0 v = pwl(v(CODE), 0, 0, 7, 0, 7.5, 1, 15.5, 1, 16, 0, 23, 0, 23.5, 1, 31, 1)
bu8 U8 0 v = pwl(v(CODE), 0, 1, 7.5, 1, 8, 0, 15, 0, 15.5, 1, 23.5, 1, 24, 0, 31, 0)
bo4 O4 0 v = pwl(v(CODE), 0, 0, 3, 0, 3.5, 1, 7.5, 1, 8, 0, 11, 0, 11.5, 1, 15.5, 1, 16, 0,
+ 19, 0, 19.5, 1, 23.5, 1, 24, 0, 27, 0, 27.5, 1, 31, 1)
bu4 U4 0 v = pwl(v(CODE), 0, 1, 3.5, 1, 4, 0, 7, 0, 7.5, 1, 11.5, 1, 12, 0, 15, 0, 15.5, 1,
+ 19.5, 1, 20, 0, 23, 0, 23.5, 1, 27.5, 1, 28, 0, 31, 0)
bo2 O2 0 v = pwl(v(CODE), 0, 0, 1, 0, 1.5, 1, 3.5, 1, 4, 0, 5, 0, 5.5, 1, 7.5, 1, 8, 0, 9, 0,
+ 9.5, 1, 11.5, 1, 12, 0, 13, 0, 13.5, 1, 15.5, 1, 16, 0, 17, 0, 17.5, 1, 19.5, 1, 20, 0,
+ 21, 0, 21.5, 1, 23.5, 1, 24, 0, 25, 0, 25.5, 1, 27.5, 1, 28, 0, 29, 0, 29.5, 1, 31, 1)
bu2 U2 0 v = pwl(v(CODE), 0, 1, 1.5, 1, 2, 0, 3, 0, 3.5, 1, 5.5, 1, 6, 0, 7, 0, 7.5, 1, 9.5, 1,
+ 10, 0, 11, 0, 11.5, 1, 13.5, 1, 14, 0, 15, 0, 15.5, 1, 17.5, 1, 18, 0, 19, 0, 19.5, 1,
+ 21.5, 1, 22, 0, 23, 0, 23.5, 1, 25.5, 1, 26, 0, 27, 0, 27.5, 1, 29.5, 1, 30, 0, 31, 0)
bo1 O1 0 v = pwl(v(CODE), 0, 0, 0.5, 1, 1.5, 1, 2, 0, 2.5, 1, 3.5, 1, 4, 0, 4.5, 1, 5.5, 1,
+ 6, 0, 6.5, 1, 7.5, 1, 8, 0, 8.5, 1, 9.5, 1, 10, 0, 10.5, 1, 11.5, 1, 12, 0, 12.5, 1, 13.5, 1,
+ 14, 0, 14.5, 1, 15.5, 1, 16, 0, 16.5, 1, 17.5, 1, 18, 0, 18.5, 1, 19.5, 1, 20, 0, 20.5, 1,
+ 21.5, 1, 22, 0, 22.5, 1, 23.5, 1, 24, 0, 24.5, 1, 25.5, 1, 26, 0, 26.5, 1, 27.5, 1, 28, 0,
+ 28.5, 1, 29.5, 1, 30, 0, 30.5, 1, 31, 1)
bu1 U1 0 v = pwl(v(CODE), 0, 1, 0.5, 1, 1, 0, 1.5, 1, 2.5, 1, 3, 0, 3.5, 1, 4.5, 1, 5, 0,
+ 5.5, 1, 6.5, 1, 7, 0, 7.5, 1, 8.5, 1, 9, 0, 9.5, 1, 10.5, 1, 11, 0, 11.5, 1, 12.5, 1, 13, 0,
+ 13.5, 1, 14.5, 1, 15, 0, 15.5, 1, 16.5, 1, 17, 0, 17.5, 1, 18.5, 1, 19, 0, 19.5, 1, 20.5, 1,
+ 21, 0, 21.5, 1, 22.5, 1, 23, 0, 23.5, 1, 24.5, 1, 25, 0, 25.5, 1, 26.5, 1, 27, 0, 27.5, 1,
+ 28.5, 1, 29, 0, 29.5, 1, 30.5, 1, 31, 0)
vboh OH 0 1
vbuh UH 0 0

* master group gates: the selected group to MS, every other group to DUMP
bgm1 GM1 0 v = v(VBM) * v(W1)
bgd1 GD1 0 v = v(VBM) * v(W64)
bgm64 GM64 0 v = v(VBM) * v(W64)
bgd64 GD64 0 v = v(VBM) * v(W1)
vgm2 GM2 0 0
vgm4 GM4 0 0
vgm8 GM8 0 0
vgm16 GM16 0 0
vgm32 GM32 0 0
egd2 GD2 0 VBM 0 1
egd4 GD4 0 VBM 0 1
egd8 GD8 0 VBM 0 1
egd16 GD16 0 VBM 0 1
egd32 GD32 0 VBM 0 1

* leg switch gates swing VSS to VBL
bg16p G16P 0 v = v(VBL) * v(O16) * v(SP)
bg16n G16N 0 v = v(VBL) * v(O16) * v(SN)
bg16d G16D 0 v = v(VBL) * v(U16)
bg8p G8P 0 v = v(VBL) * v(O8) * v(SP)
bg8n G8N 0 v = v(VBL) * v(O8) * v(SN)
bg8d G8D 0 v = v(VBL) * v(U8)
bg4p G4P 0 v = v(VBL) * v(O4) * v(SP)
bg4n G4N 0 v = v(VBL) * v(O4) * v(SN)
bg4d G4D 0 v = v(VBL) * v(U4)
bg2p G2P 0 v = v(VBL) * v(O2) * v(SP)
bg2n G2N 0 v = v(VBL) * v(O2) * v(SN)
bg2d G2D 0 v = v(VBL) * v(U2)
bg1p G1P 0 v = v(VBL) * v(O1) * v(SP)
bg1n G1N 0 v = v(VBL) * v(O1) * v(SN)
bg1d G1D 0 v = v(VBL) * v(U1)
bghp GHP 0 v = v(VBL) * v(OH) * v(SP)
bghn GHN 0 v = v(VBL) * v(OH) * v(SN)
bghd GHD 0 v = v(VBL) * v(UH)

* saturation replicas: each on device's gate, source and drain copied from labelled nodes,
* its vdss read from the copy; bulk at VSS as in the cells
* unit knee: a master unit at VGM, its drain swept from the index 128 on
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

* KLU for the extracted netlists; 1 pS from every node to ground keeps the PSP models' noise
* nodes from leaving the matrix singular (1.6 pA at 1.65 V, 3e-5 of the 50 nA code); at the
* default reltol the leg currents miss the ladder input by up to 0.1 %, 0.04 step
.option klu gshunt=1e-12 reltol=1e-5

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
dc vidx 0 146.125 0.125

* codes: integer index below 128; figures at those points only
let x = v(idx)
let on_code = ((x - floor(x)) lt 0.01) * (x lt 127.5)
let iin = -(i(voutp) + i(voutn) + i(vdumpl))
let iout = -(i(voutp) * v(sp) + i(voutn) * v(sn))

* the ladder's own error in steps of I_in / 32, and the increments of each segment
let err = abs(32 * iout / iin - (v(code) + 0.5)) * on_code
let ladder_code_error = vecmax(err[0,1016])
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
let ratio = i(vkm) / i(vkm)[1024]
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
* the servo must hold the replica at 4 I_REF at every point, or the run gives no figures
let servo = abs(i(vrep) / (4 * i(vlo)) - 1)
let servo_error = vecmax(servo)
if servo_error < 1e-4
  print ladder_code_error ladder_min_increment code0_error code31_error stack_margin_v
else
  echo "the servo missed 4 I_REF by $&servo_error: no figures"
end
.endc
.end
