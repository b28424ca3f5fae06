* osc bench: whole oscillator at band 3, VTUNE 1.65 V
.include spice/refosc.sp
.include spice/refosc_core.sp
.include spice/wires.sp
.include benches/coil.sp

* supplies and reference current
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
IREF vdd iref 200u
RIREF vdd iref 1Meg
CIREF vdd iref 1p

* VTUNE and logic inputs through their source impedance
VT vt 0 1.65
RVT vt vtune 1k
VB0 b0 0 {vddl}
VB1 b1 0 {vddl}
VB2 b2 0 0
VS s 0 pwl(0 {vddl} 1.5u {vddl} 1.502u 0)
RB0 b0 band0 200
RB1 b1 band1 200
RB2 b2 band2 200
RS s settle 200

Xdut tankp tankn outp outn vtune band0 band1 band2 settle iref vdd vddl 0 refosc
Xcoil tankp tankn refosc_coil
Xlp outp refosc_load
Xln outn refosc_load

* seeded kick across the tank
.param kick = {20u*(1.5+agauss(0,0.5,1))}
IKICK tankp tankn pwl(0 0 1n {kick} 2n 0)

.control
set num_threads=1
save v(tankp) v(tankn) v(outp) v(outn) v(xdut.xcore.xtank.gp) v(xdut.xcore.xtank.gn) v(xdut.xcore.vb) i(vdd) i(vddl)
tran 10p 2u 0 70p
wrdata osc.txt v(tankp) v(tankn) v(outp) v(outn) v(xdut.xcore.xtank.gp) v(xdut.xcore.xtank.gn) v(xdut.xcore.vb) i(vdd) i(vddl)
.endc
.end
