* pair, extracted by Magic
.subckt pair OUTP OUTN INP INN TAIL VSS
X0 OUTP INP TAIL VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X1 TAIL INP OUTP VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
