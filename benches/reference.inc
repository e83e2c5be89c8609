* reference: the reference loop on the master array and switches at full scale, shared by benches/reference.sp and benches/startup.sp

.param vref = 1.2

* R_R as drawn at this corner with V_REF across it: i(vlo) is the loop's target
.include $ROOT/benches/rref.inc

vgnd VSS 0 0
vvref VREF 0 {vref}
vrlo RLO VSS 0

xloop VREF VGM RDL RLO VBM VGL VBL VDD VSS reference_loop
xarr D1 D2 D4 D8 D16 D32 D64 DR VGM VSS master_array
xms D1 D2 D4 D8 D16 D32 D64 DR MS DUMP RDS VBM VSS GM1 GD1 GM2 GD2 GM4 GD4 GM8 GD8 GM16 GD16
+ GM32 GD32 GM64 GD64 master_switches

* full scale: group 64 to MS, held where the ladder's input sits; every other group to DUMP
vms MS 0 0.85
egm64 GM64 0 VBM 0 1
vgd64 GD64 0 0
vgm1 GM1 0 0
vgm2 GM2 0 0
vgm4 GM4 0 0
vgm8 GM8 0 0
vgm16 GM16 0 0
vgm32 GM32 0 0
egd1 GD1 0 VBM 0 1
egd2 GD2 0 VBM 0 1
egd4 GD4 0 VBM 0 1
egd8 GD8 0 VBM 0 1
egd16 GD16 0 VBM 0 1
egd32 GD32 0 VBM 0 1

* the loop is broken for AC at RD by a test current into the node between the mirror's input
* (current i(vmir)) and the replica's drain (current i(vrep)); both are high-impedance
* against the mirror's diode, so T = -i(vrep) / i(vmir)
vmir RDL RDN 0
vrep RDN RDS 0
iinj RDN 0 dc 0 ac 1

.option klu gshunt=1e-12 reltol=1e-5
