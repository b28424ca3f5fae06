* refosc_gm: complementary negative-gm pair

.subckt refosc_gm TANKP TANKN GATEP GATEN TAIL VDD VSS
* nmos pair, L=2u for a quarter of the flicker of L=1u
XMN1 TANKP GATEP TAIL VSS sg13_hv_nmos w=160u l=2u ng=16
XMN2 TANKN GATEN TAIL VSS sg13_hv_nmos w=160u l=2u ng=16
* pmos pair, L=1u because a 2u pmos runs near its fT at 300 MHz
XMP1 TANKP GATEP VDD VDD sg13_hv_pmos w=240u l=1u ng=24
XMP2 TANKN GATEN VDD VDD sg13_hv_pmos w=240u l=1u ng=24
.ends refosc_gm
