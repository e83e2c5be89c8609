* slave_mc: leg 16's share of the M-2M ladder's input at W = 1, for Monte Carlo

.param iw1 = 3.2u
.param vhold = 1.65
* the bias generator's levels at tt (benches/slave_path.sp, schematic run at tt)
.param vgl = 1.81
.param vbl = 2.25

vgnd VSS 0 0
voutp IOUTP 0 {vhold}
voutn IOUTN 0 {vhold}
vdump DUMP 0 {vdd}
vvgl VGL 0 {vgl}
vvbl VBL 0 {vbl}

* one master unit into the ladder, as group 1 gives it
iw1 MS 0 {iw1}

xlad MS IOUTP IOUTN DUMP VGL VBL VSS G16P G16N G16D G8P G8N G8D G4P G4N G4D G2P G2N G2D
+ G1P G1N G1D GHP GHN GHD ladder

* code 0 to start: legs 16 to 1 on DUMP, leg 1/2 on IOUTP
vg16p G16P 0 0
vg16d G16D 0 {vbl}
vg16n G16N 0 0
vg8n G8N 0 0
vg8p G8P 0 0
vg8d G8D VSS {vbl}
vg4n G4N 0 0
vg4p G4P 0 0
vg4d G4D VSS {vbl}
vg2n G2N 0 0
vg2p G2P 0 0
vg2d G2D VSS {vbl}
vg1n G1N 0 0
vg1p G1P 0 0
vg1d G1D VSS {vbl}
vghn GHN 0 0
vghp GHP VSS {vbl}
vghd GHD 0 0

* as in slave_path: KLU, and 1 pS from every node to ground for the PSP noise nodes
.option klu gshunt=1e-12

.control
set num_threads=1
op
let i0 = -i(voutp)
set code0 = "$&i0"

* code 16: leg 16 to IOUTP
let vb = v(VBL)
alter vg16d dc = 0
alter vg16p dc = $&vb
op
let i16 = -i(voutp)
let iin = -(i(voutp) + i(voutn) + i(vdump))
let leg16_split_pct = 100 * ((i16 - $code0) / iin - 0.5)
print leg16_split_pct
.endc
.end
