* refosc_tail: tail mirror and varactor bias

.subckt refosc_tail IREF TAIL VB VMID VDD VSS
* reference diode, 1.5x MN4's W*L so its mirrored flicker stays below MN4's own
XMN3 IREF IREF VSS VSS sg13_hv_nmos w=240u l=12u ng=24
* gate filter against MN3's noise near f0; 1k keeps R1's thermal noise times gm4 below MN4's flicker at 10 kHz
XR1 IREF TG VSS rppd w=4u l=15u
XC1 TG VSS cap_cmim w=100u l=100u
* tail, 6x MN3 in W/L for 1.2 mA, long for low flicker; current-limited swing keeps the varactor oxide within 3.6 V
XMN4 TAIL TG VSS VSS sg13_hv_nmos w=480u l=4u ng=48

* 10 uA mirror into the pmos side, W/L 1 against MN3's 20
XMN5 PB IREF VSS VSS sg13_hv_nmos w=12u l=12u ng=1
XMP5 PB PB VDD VDD sg13_hv_pmos w=32u l=2u ng=4
* 20 uA through MND into RS puts VREFS at 1.65 V, tracking IREF*rppd
* MND wide and MP6 at low overdrive leave MP6 in saturation at 3.0 V and -20 C
XMP6 VREFT PB VDD VDD sg13_hv_pmos w=64u l=2u ng=8
XMND VREFT VREFT VREFS VSS sg13_hv_nmos w=40u l=1u ng=4
XRS VREFS VSS VSS rppd w=1u l=318u
* follower copies VREFS to VMID, 6x MND for the 120 uA it carries; MN7 sinks 20 uA of it
XMNF VDD VREFT VMID VSS sg13_hv_nmos w=240u l=1u ng=24
XMN7 VMID IREF VSS VSS sg13_hv_nmos w=24u l=12u ng=2

* replica of the varactor at VTUNE = VMID, same L, wide so VBR leaves MN6 in saturation
XMPR VB VBR VMID VDD sg13_hv_pmos w=400u l=0.5u ng=40
* 100 uA in ROFF lifts VB above the replica's gate, for oxide margin; 100 uA also slews the gates back after the supply ramp
XROFF VB VBR VSS rppd w=1u l=11u
* 100 uA sink, W/L 10 against MN3's 20
XMN6 VBR IREF VSS VSS sg13_hv_nmos w=120u l=12u ng=12
* clamp: off at the nominal VB, sinks the gate charge that the supply ramp couples up through Cc
XMPC VSS VSS VB VDD sg13_hv_pmos w=20u l=0.5u ng=2
.ends refosc_tail
