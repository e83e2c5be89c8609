* slave_stack: the slave path's circuit shared by benches/slave_path.sp and benches/slave_ends.sp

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
* clamp above 2.5 V: on one extraction a restarted point at W = 64 to 1 ran VGM to 44 kV, where
* PSP holds a spurious state with the replica off; below 2.5 V it draws nothing
bclamp VGM 0 i = 1e-4 * max(v(VGM) - 2.5, 0)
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

* leg 1/2 is always on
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

* KLU for the extracted netlists; 1 pS from every node to ground keeps the PSP models' noise
* nodes from leaving the matrix singular (1.6 pA at 1.65 V, 3e-5 of the 50 nA code); at the
* default reltol the leg currents miss the ladder input by up to 0.1 %, 0.04 step
.option klu gshunt=1e-12 reltol=1e-5
