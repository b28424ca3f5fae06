* refosc_gm: complementary negative-gm pair

.subckt refosc_gm TANKP TANKN GATEP GATEN TAIL VDD VSS
* nmos pair, 1 mA each at about 0.35 V overdrive, L=1u keeps flicker low
XMN1 TANKP GATEP TAIL VSS sg13_hv_nmos w=80u l=1u ng=8
XMN2 TANKN GATEN TAIL VSS sg13_hv_nmos w=80u l=1u ng=8
* pmos pair, twice as wide as the nmos for equal gm, sets the tank common mode near 2 V
XMP1 TANKP GATEP VDD VDD sg13_hv_pmos w=160u l=1u ng=16
XMP2 TANKN GATEN VDD VDD sg13_hv_pmos w=160u l=1u ng=16
.ends refosc_gm
