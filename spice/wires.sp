* estimated wire loads

* nets between the core's blocks, dropped once refosc_core is extracted
.subckt refosc_core_wires TANKP TANKN TAIL VBL VBH VMID IREF EN0 EN1 EN2 VSS
* tank lines, about 300 um of top metal each, plus the line-to-line share
XCTP TANKP VSS cparasitic c=60f
XCTN TANKN VSS cparasitic c=60f
XCTT TANKP TANKN cparasitic c=15f
XCTL TAIL VSS cparasitic c=30f
XCBL VBL VSS cparasitic c=20f
XCBH VBH VSS cparasitic c=20f
XCVM VMID VSS cparasitic c=20f
XCIR IREF VSS cparasitic c=20f
XCE0 EN0 VSS cparasitic c=10f
XCE1 EN1 VSS cparasitic c=10f
XCE2 EN2 VSS cparasitic c=10f
.ends refosc_core_wires

* buffer outputs to the pads of the prescaler input
.subckt refosc_wires OUTP OUTN VSS
XCOP OUTP VSS cparasitic c=40f
XCON OUTN VSS cparasitic c=40f
.ends refosc_wires
