* couplings of three nets, extracted by Magic
.subckt trio A B C VSS
X0 A B C VSS sg13_hv_nmos w=10u l=1u
Cw0 A B 0.4f
Cw1 B C 0.6e-15
Cw2 A C 2.5f
Cw3 A VSS 0.2f
Cw4 B 0 0.3f
.ends trio
