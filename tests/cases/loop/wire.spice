* a cut-down extracted netlist for tests/test_model_loop.py: VGM in three pieces
.subckt tiny D1 VGM VSS
X0 D1 VGM__label1xt3 VSS VSS sg13_hv_nmos w=5u l=10u
Cw0 VGM D1 1.5f
Cw1 VGM__label1xt3 VSS 2.5e-15
Cw2 VSS VGM__label1xt7 0.001p
Cw3 D1 VSS 7f
C4 VGMX VSS 100f
.ends tiny
