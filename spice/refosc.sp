* refosc: reference oscillator top level

.subckt refosc TANKP TANKN OUTP OUTN VTUNE BAND0 BAND1 BAND2 SETTLE IREF VDD VDDL VSS
Xcore TANKP TANKN VTUNE BAND0 BAND1 BAND2 SETTLE IREF VDD VDDL VSS refosc_core
Xbuffer TANKP TANKN OUTP OUTN IREF VDD VSS refosc_buffer
Xwires OUTP OUTN VSS refosc_wires
.ends refosc
