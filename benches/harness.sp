* refosc bench harness

* Each path climbs out of benches/, because ngspice looks for a relative include in its
* working directory first, and no run folder holds a ../spice or ../benches of its own.
.include ../spice/refosc.sp
.include ../spice/refosc_core.sp
.include ../spice/wires.sp
.include ../benches/coil.sp

* Defaults of each bench's settings. A bench sets its own after the .include, because
* ngspice keeps the last definition of a parameter, wherever it stands.
.param vtune = 1.65
.param code = 0
.param ramp = 0
.param iref_ac = 0
.param coil_noisy = 1
.param top = 1
.param oscillator = 1
.param driven = 0

* supplies and reference current, ramped from zero when ramp is set
.if (ramp > 0)
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VDDL vddl 0 pwl(0 0 {ramp} {vddl})
IREF vdd iref pwl(0 0 {ramp} 200u)
.else
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
IREF vdd iref dc 200u ac {iref_ac}
.endif
RIREF vdd iref 1Meg
CIREF vdd iref 1p

* oscillator, left out where a bench needs only the supplies and reference current
.if (oscillator)

* VTUNE through its source impedance, from a level or a "pwl(...)" string of numbers
VT vt 0 {vtune}
RVT vt vtune 1k

* band code through the logic's source impedance, from the bench's own logic where driven is set
.if (driven)
.elseif (ramp > 0)
VB0 b0 0 pwl(0 0 {ramp} {vddl*(code%2)})
VB1 b1 0 pwl(0 0 {ramp} {vddl*(floor(code/2)%2)})
VB2 b2 0 pwl(0 0 {ramp} {vddl*(floor(code/4)%2)})
.else
VB0 b0 0 {vddl*(code%2)}
VB1 b1 0 {vddl*(floor(code/2)%2)}
VB2 b2 0 {vddl*(floor(code/4)%2)}
.endif
RB0 b0 band0 200
RB1 b1 band1 200
RB2 b2 band2 200

* SETTLE's source VS from node s is each bench's own, because its levels follow {vddl}
* and a string parameter cannot carry an expression.
RS s settle 200

* Device under test, left out where a bench puts its own variant in its place. ngspice
* expands X lines before it reads .if, so a variant that one bench defines stays in that bench.
.if (top)
Xdut tankp tankn outp outn vtune band0 band1 band2 settle iref vdd vddl 0 refosc
.endif

* coil and prescaler loads
Xcoil tankp tankn refosc_coil noisy={coil_noisy}
Xlp outp refosc_load
Xln outn refosc_load

.endif
