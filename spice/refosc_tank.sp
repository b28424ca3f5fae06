* refosc_tank: varactors, band bank and level shifters

.subckt refosc_tank TANKP TANKN VTUNE VB VMID BAND0 BAND1 BAND2 SETTLE VDD VDDL VSS
* fixed capacitor, 5 pF differential puts band 0 at 322 MHz at VTUNE 0.3 V;
* two antiparallel halves keep the plate parasitics symmetric
XCF1 TANKP TANKN cap_cmim w=40.7u l=40.7u
XCF2 TANKN TANKP cap_cmim w=40.7u l=40.7u

* coupling capacitors, four times the largest varactor capacitance
XCCP TANKP GP cap_cmim w=179u l=179u
XCCN TANKN GN cap_cmim w=179u l=179u

* varactors, 494 fingers for about 12 pF a side in inversion; 10 um single fingers because
* the kit's bulk and gate resistance set Q above 200 there
XMVP VTUNE GP VTUNE VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=494
XMVN VTUNE GN VTUNE VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=494

* gate bias: 2.5k and 4 pF left unswitched keep the switch above ground, costing about 8% of Rp
* at band 7; with VB's own 1k they set the settle time constant of Cc + Cvar, about 0.5 us
XRGP GP XP VSS rppd w=2u l=19u
XRGN GN XN VSS rppd w=2u l=19u
XCXP XP VSS cap_cmim w=51.6u l=51.6u
XCXN XN VSS cap_cmim w=51.6u l=51.6u
* Rb 14 Mohm typical, still 10 Mohm at the low rhigh corner
XRBP XP VB VSS rhigh w=0.5u l=4760u
XRBN XN VB VSS rhigh w=0.5u l=4760u
* settle switches, 330 ohm on against the 2.5k in series
XMSP XP SETTLE_H VB VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMSN XN SETTLE_H VB VSS sg13_hv_nmos w=4u l=0.45u ng=1

* band bank, binary, plates sized for 0.87 pF differential a step (0.83 pF simulated)
XB0 TANKP TANKN EN0 VMID VSS refosc_bankbit w=34u ws=50u wg=12u
XB1 TANKP TANKN EN1 VMID VSS refosc_bankbit w=48.2u ws=100u wg=24u
XB2 TANKP TANKN EN2 VMID VSS refosc_bankbit w=68.1u ws=200u wg=48u

* level shifters
XL0 BAND0 EN0 VDD VDDL VSS refosc_levelshift
XL1 BAND1 EN1 VDD VDDL VSS refosc_levelshift
XL2 BAND2 EN2 VDD VDDL VSS refosc_levelshift
XLS SETTLE SETTLE_H VDD VDDL VSS refosc_levelshift

* VTUNE decoupling, 7.4 pF (7 ns with the 1k source), no series resistor
XCVT VTUNE VSS cap_cmim w=70u l=70u
.ends refosc_tank

* one bank bit: plates of w x w a side, series switch ws, shunts wg
.subckt refosc_bankbit TANKP TANKN EN VMID VSS w=34u ws=50u wg=12u
XCP TANKP BP cap_cmim w={w} l={w}
XCN TANKN BN cap_cmim w={w} l={w}
* series switch, about 18 ohm for the LSB at 3.3 V (estimated from the kit's on-resistance), for a bit Q above 50
XMS BP EN BN VSS sg13_hv_nmos w={ws} l=0.45u ng={ws/10u}
* shunts, a quarter of the series switch, hold the plates at ground when on
XMGP BP EN VSS VSS sg13_hv_nmos w={wg} l=0.45u ng={wg/6u}
XMGN BN EN VSS VSS sg13_hv_nmos w={wg} l=0.45u ng={wg/6u}
* off-state bias at VMID keeps the floating plates within the supply, 500k costs little Q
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
