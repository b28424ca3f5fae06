* refosc_core: gm pair, tank and tail

.subckt refosc_core TANKP TANKN VTUNE BAND0 BAND1 BAND2 SETTLE IREF VDD VDDL VSS
* gate pins cross-coupled here, so a bench can open the loop by connection
Xgm TANKP TANKN TANKN TANKP TAIL VDD VSS refosc_gm
Xtank TANKP TANKN VTUNE VBL VBH VMID BAND0 BAND1 BAND2 SETTLE EN0 EN1 EN2 VDD VDDL VSS refosc_tank
Xtail IREF TAIL VBL VBH VMID VTUNE EN0 EN1 EN2 VDD VSS refosc_tail
Xwires TANKP TANKN TAIL VBL VBH VMID IREF EN0 EN1 EN2 VSS refosc_core_wires
.ends refosc_core
