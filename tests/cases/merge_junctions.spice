* junctions, extracted by Magic
.subckt junctions D S G B
X0 D G S B sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u
X1 S G D B sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u
X2 D G S B sg13_hv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=0.5u
X3 S G D B sg13_hv_pmos ad=0 pd=0 as=3.4p ps=20.68u w=10u l=0.5u
X4 D G S B sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u
+ m=3
X5 D G S B sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u
X6 D S cap_cmim w=10u l=10u
X7 S D cap_cmim w=10u l=10u
X8 D S cap_cmim w=10u l=10u
Cw0 D S 1e-15
.ends junctions
