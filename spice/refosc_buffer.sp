* refosc_buffer: source-follower output buffer

.subckt refosc_buffer INP INN OUTP OUTN NBIAS VDD VSS
* followers, small so they add little capacitance to the tank
XMFP VDD INP OUTP VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMFN VDD INN OUTN VSS sg13_hv_nmos w=20u l=0.45u ng=2
* sinks, 0.15 mA each, stacked and degenerated like the reference diode they mirror
XMSPA OUTP NBIAS MSP VSS sg13_hv_nmos w=60u l=10u ng=6
XMSPB MSP NBIAS SSP VSS sg13_hv_nmos w=60u l=10u ng=6
XRSP SSP VSS VSS rppd w=1u l=2.5u
XMSNA OUTN NBIAS MSN VSS sg13_hv_nmos w=60u l=10u ng=6
XMSNB MSN NBIAS SSN VSS sg13_hv_nmos w=60u l=10u ng=6
XRSN SSN VSS VSS rppd w=1u l=2.5u
.ends refosc_buffer
