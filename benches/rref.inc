* rref: R_R as the reference loop draws it (27 rppd and one rhigh segment), V_REF across it, I_REF through vlo; without mismatch (mm_ok=0), so that Monte Carlo samples compare against the nominal R_R

vrref RRTOP 0 {vref}
xrr1 RRTOP RR1 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr2 RR1 RR2 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr3 RR2 RR3 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr4 RR3 RR4 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr5 RR4 RR5 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr6 RR5 RR6 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr7 RR6 RR7 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr8 RR7 RR8 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr9 RR8 RR9 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr10 RR9 RR10 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr11 RR10 RR11 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr12 RR11 RR12 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr13 RR12 RR13 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr14 RR13 RR14 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr15 RR14 RR15 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr16 RR15 RR16 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr17 RR16 RR17 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr18 RR17 RR18 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr19 RR18 RR19 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr20 RR19 RR20 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr21 RR20 RR21 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr22 RR21 RR22 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr23 RR22 RR23 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr24 RR23 RR24 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr25 RR24 RR25 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr26 RR25 RR26 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr27 RR26 RR27 VSS rppd w=1u l=49.7u b=0 m=1 mm_ok=0
xrr28 RR27 RREF_LO VSS rhigh w=1u l=19.06u b=0 m=1 mm_ok=0
vlo RREF_LO VSS 0
