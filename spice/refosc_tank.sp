* refosc_tank: varactors, band bank and level shifters

.subckt refosc_tank TANKP TANKN VTUNE VBL VBH VMID BAND0 BAND1 BAND2 SETTLE EN0 EN1 EN2 VDD VDDL VSS
* fixed capacitor, 4.3 pF differential; two antiparallel halves keep the plate parasitics symmetric
XCF1 TANKP TANKN cap_cmim w=19u l=19u m=4
XCF2 TANKN TANKP cap_cmim w=19u l=19u m=4

* low slice: Cc five times the varactor's largest capacitance, so the gate swings nearly as
* far as the tank and reaches the inversion onset at VTUNE 0.3 V with VBL near ground
XCLP TANKP GLP cap_cmim w=26.8u l=26.8u m=25
XCLN TANKN GLN cap_cmim w=26.8u l=26.8u m=25
XMLP VTUNE GLP VTUNE VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=220
XMLN VTUNE GLN VTUNE VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=220

* high slice, biased 0.9 V above the low one so the two curves overlap into one
XCHP TANKP GHP cap_cmim w=24u l=24u m=25
XCHN TANKN GHN cap_cmim w=24u l=24u m=25
XMHP VTUNE GHP VTUNE VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=220
XMHN VTUNE GHN VTUNE VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=220

* gate bias: each gate reaches its bias through Rb, 14 Mohm (10 Mohm at the low rhigh corner);
* the settle switch sits behind 5k and 8 pF, which keep it above ground while the gate swings below
XRGLP GLP XLP VSS rppd w=1u l=19u
XRGLN GLN XLN VSS rppd w=1u l=19u
XRGHP GHP XHP VSS rppd w=1u l=19u
XRGHN GHN XHN VSS rppd w=1u l=19u
XCXLP XLP VSS cap_cmim w=18.25u l=18.25u m=16
XCXLN XLN VSS cap_cmim w=18.25u l=18.25u m=16
XCXHP XHP VSS cap_cmim w=18.25u l=18.25u m=16
XCXHN XHN VSS cap_cmim w=18.25u l=18.25u m=16
* tracking capacitors: at every frequency below the settle network's corner the gate follows
* VTUNE by the same 0.35 V/V as the DC bias, so a fast VTUNE move cannot overstress the oxide
XCTLP XLP VTUNE cap_cmim w=24.75u l=24.75u m=16
XCTLN XLN VTUNE cap_cmim w=24.75u l=24.75u m=16
XCTHP XHP VTUNE cap_cmim w=22.25u l=22.25u m=16
XCTHN XHN VTUNE cap_cmim w=22.25u l=22.25u m=16
XRBLP XLP VBL VSS rhigh w=0.5u l=4760u
XRBLN XLN VBL VSS rhigh w=0.5u l=4760u
XRBHP XHP VBH VSS rhigh w=0.5u l=4760u
XRBHN XHN VBH VSS rhigh w=0.5u l=4760u
XMSLP XLP SETTLE_H VBL VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMSLN XLN SETTLE_H VBL VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMSHP XHP SETTLE_H VBH VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMSHN XHN SETTLE_H VBH VSS sg13_hv_nmos w=10u l=0.45u ng=1

* band bank, binary, 0.9 pF differential a step
XB0 TANKP TANKN EN0 VMID VSS refosc_bankbit w=17.57u n=4 ws=100u wg=24u
XB1 TANKP TANKN EN1 VMID VSS refosc_bankbit w=17.57u n=8 ws=200u wg=48u
XB2 TANKP TANKN EN2 VMID VSS refosc_bankbit w=17.57u n=16 ws=400u wg=96u

* level shifters
XL0 BAND0 EN0 VDD VDDL VSS refosc_levelshift
XL1 BAND1 EN1 VDD VDDL VSS refosc_levelshift
XL2 BAND2 EN2 VDD VDDL VSS refosc_levelshift
XLS SETTLE SETTLE_H VDD VDDL VSS refosc_levelshift

* VTUNE decoupling, 7.4 pF (7 ns with the 1k source), no series resistor
XCVT VTUNE VSS cap_cmim w=17.5u l=17.5u m=16
.ends refosc_tank

* one bank bit: plates of n units of w x w a side, series switch ws, shunts wg
.subckt refosc_bankbit TANKP TANKN EN VMID VSS w=17.57u n=4 ws=100u wg=24u
XCP TANKP BP cap_cmim w={w} l={w} m={n}
XCN TANKN BN cap_cmim w={w} l={w} m={n}
* series switch, about 9 ohm for the LSB, for a bank Q well above the coil's
XMS BP EN BN VSS sg13_hv_nmos w={ws} l=0.45u ng={ws/10u}
* shunts hold the plates at ground when on
XMGP BP EN VSS VSS sg13_hv_nmos w={wg} l=0.45u ng={wg/6u}
XMGN BN EN VSS VSS sg13_hv_nmos w={wg} l=0.45u ng={wg/6u}
* off-state bias at VMID keeps the floating plates within the supply
XRP BP VMID VSS rhigh w=0.5u l=170u
XRN BN VMID VSS rhigh w=0.5u l=170u
.ends refosc_bankbit

* VDDL to VDD level shifter
.subckt refosc_levelshift IN OUT VDD VDDL VSS
* ratioed stage: 6.6 uA while IN is high, so 1.08 V on a wide hv nmos pulls it down at -20 C
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XRL VDD OUTB VSS rhigh w=0.5u l=170u
* output inverter drives the bank switch gates
XMN2 OUT OUTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP2 OUT OUTB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
.ends refosc_levelshift
