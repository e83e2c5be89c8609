* tiny: two-unit array in loris's netlist form, a test input of tests/test_lvs_klayout.py
.subckt tiny D1 VGM VSS
XU0_0 VSS VSS VSS VSS sg13_hv_nmos w=5u l=9u ng=1 m=1
XU1_0 D1 VGM VSS VSS sg13_hv_nmos w=5u
+ l=9u ng=1 m=1
.ends tiny
