* own test input: two resistor subcircuits in the form of the kit's mismatch library, values chosen here
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1
NR1 1 bn 2 dt res_rppd L=l W=w
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rppd
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1
NR1 1 bn 2 dt rmod_rhigh L=l W=w
+smm_rsh=5
+smm_l=0.01
.ends rhigh
