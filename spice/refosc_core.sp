* refosc_core: gm pair, tank and tail

.subckt refosc_core TANKP TANKN VTUNE BAND0 BAND1 BAND2 SETTLE IREF VDD VDDL VSS
* gate pins cross-coupled here, so a bench can open the loop by connection
Xgm TANKP TANKN TANKN TANKP TAIL VDD VSS refosc_gm
Xtank TANKP TANKN VTUNE VB VMID BAND0 BAND1 BAND2 SETTLE VDD VDDL VSS refosc_tank
Xtail IREF TAIL VB VMID VDD VSS refosc_tail
Xwires TANKP TANKN TAIL VB VMID IREF VSS refosc_core_wires
.ends refosc_core
