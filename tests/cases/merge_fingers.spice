* pair, extracted by Magic
.subckt pair OUTP OUTN INP INN TAIL VSS
X0 OUTP INP TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X1 TAIL INP OUTP VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X2 OUTN INN TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X3 OUTP INP TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X4 TAIL INP OUTP VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X5 OUTP INP TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X6 TAIL INP OUTP VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X7 OUTP INP TAIL VSS sg13_hv_nmos ad=1.9e-12 pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X8 TAIL INP OUTP VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X9 TAIL TAIL TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=33.8p ps=234.5u w=10u l=1u
X10 TAIL TAIL TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u
X11 TAIL TAIL TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u
Cw0 INN INP 3.81349e-15
Cw1 OUTN OUTP 8.33964e-15
Cw2 OUTP VSS 1.5866e-15
.ends pair
