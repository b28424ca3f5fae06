* refosc_buffer: source-follower output buffer

.subckt refosc_buffer INP INN OUTP OUTN NBIAS VDD VSS
* followers, small so they add little capacitance to the tank
XMFP VDD INP OUTP VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMFN VDD INN OUTN VSS sg13_hv_nmos w=20u l=0.45u ng=2
* sinks, about 0.35 mA each from the 200 uA reference diode (W/L 35 against 20)
XMSP OUTP NBIAS VSS VSS sg13_hv_nmos w=210u l=6u ng=21
XMSN OUTN NBIAS VSS VSS sg13_hv_nmos w=210u l=6u ng=21
.ends refosc_buffer
