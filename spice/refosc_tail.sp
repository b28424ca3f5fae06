* refosc_tail: tail mirror and varactor bias

.subckt refosc_tail IREF TAIL VBL VBH VMID VTUNE EN0 EN1 EN2 VDD VSS
* reference diode, 1600 um2 of gate and only 0.1 V of degeneration, so its noise voltage stays low
XMN3A IREF IREF M3A VSS sg13_hv_nmos w=80u l=4u ng=8
XMN3B M3A IREF M3B VSS sg13_hv_nmos w=80u l=4u ng=8
XMN3C M3B IREF M3C VSS sg13_hv_nmos w=80u l=4u ng=8
XMN3D M3C IREF M3D VSS sg13_hv_nmos w=80u l=4u ng=8
XMN3E M3D IREF S3 VSS sg13_hv_nmos w=80u l=4u ng=8
XR3 S3 VSS VSS rppd w=1u l=7.6u m=4
* filters the reference near 2 f0, with no series resistor to add noise at 10 kHz
XC1 IREF VSS cap_cmim w=26.67u l=26.67u m=9

* tail, 1.97 mA at band 0; 0.3 V of degeneration sets the gate-to-current gain near 1/R4
XMN4 TAIL IREF S4 VSS sg13_hv_nmos w=320u l=4u ng=32
XR4 S4 VSS VSS rppd w=1u l=9.1u m=16

* band legs, 1, 2 and 4 units of 62 uA, so the swing stays the same in every band
XML0 D0 IREF SL0 VSS sg13_hv_nmos w=10u l=4u ng=1
XRL0 SL0 VSS VSS rppd w=1u l=18.2u
XSW0 TAIL EN0 D0 VSS sg13_hv_nmos w=10u l=0.45u ng=1
XML1 D1 IREF SL1 VSS sg13_hv_nmos w=20u l=4u ng=2
XRL1 SL1 VSS VSS rppd w=1u l=9.1u
XSW1 TAIL EN1 D1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
XML2 D2 IREF SL2 VSS sg13_hv_nmos w=40u l=4u ng=4
XRL2 SL2 VSS VSS rppd w=1u l=9.1u m=2
XSW2 TAIL EN2 D2 VSS sg13_hv_nmos w=40u l=0.45u ng=4

* pmos bias, 50 uA
XMNBA PB IREF MBA VSS sg13_hv_nmos w=20u l=4u ng=2
XMNBB MBA IREF MBB VSS sg13_hv_nmos w=20u l=4u ng=2
XMNBC MBB IREF MBC VSS sg13_hv_nmos w=20u l=4u ng=2
XMNBD MBC IREF MBD VSS sg13_hv_nmos w=20u l=4u ng=2
XMNBE MBD IREF SB VSS sg13_hv_nmos w=20u l=4u ng=2
XRNB SB VSS VSS rppd w=1u l=7.6u
XMPB PB PB VDD VDD sg13_hv_pmos w=20u l=2u ng=4

* VTUNE transconductor: the gate draws no DC current from the loop filter
* wide and short, so its knee sits near VTUNE 0.65 V
XMNT TD VTUNE ST VSS sg13_hv_nmos w=100u l=1u ng=10
XRT ST VSS VSS rppd w=1u l=380u
XMPT0 TD TD VDD VDD sg13_hv_pmos w=20u l=1u ng=4

* low slice bias, 0 V below the knee and 0.35 V/V above; 3k sets its settle speed
XMPT1 VBL TD VDD VDD sg13_hv_pmos w=280u l=1u ng=56
XRBL VBL VSS VSS rppd w=1u l=11.4u

* high slice bias, 0.9 V above VBL and tracking with it; 4k lets its gates settle in a tuning step
XMPH0 VBH PB VDD VDD sg13_hv_pmos w=90u l=2u ng=18
XMPT2 VBH TD VDD VDD sg13_hv_pmos w=210u l=1u ng=42
XRBH VBH VSS VSS rppd w=1u l=15.2u

* off-bias of the band bank plates
XRM1 VDD VMID VSS rhigh w=0.5u l=170u
XRM2 VMID VSS VSS rhigh w=0.5u l=170u
.ends refosc_tail
