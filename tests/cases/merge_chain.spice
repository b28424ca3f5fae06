* a three-segment rhigh chain and a lone rppd, extracted by Magic
.subckt chain A B C VSS
X0 A n1 VSS rhigh w=0.5u l=170u
X1 n2 n1 VSS rhigh w=0.5u l=170u
X2 n2 B VSS rhigh w=0.5u l=170u
X3 B C VSS rppd w=1u l=15.2u
C0 n1 VSS 2f
C1 n2 A 1.5f
C2 n1 n2 1.2f
.ends chain
