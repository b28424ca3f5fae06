* buffer bench: output swing at the top and bottom of the reference band
.include spice/refosc.sp
.include spice/refosc_core.sp
.include spice/wires.sp
.include benches/coil.sp

.param vtune = 0.3
.param code = 0

* supplies and reference current
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
IREF vdd iref 200u
RIREF vdd iref 1Meg
CIREF vdd iref 1p

* VTUNE and band code through their source impedance, SETTLE held
VT vt 0 {vtune}
RVT vt vtune 1k
VB0 b0 0 {vddl*(code>0)}
VB1 b1 0 {vddl*(code>0)}
VB2 b2 0 {vddl*(code>0)}
VS s 0 {vddl}
RB0 b0 band0 200
RB1 b1 band1 200
RB2 b2 band2 200
RS s settle 200

Xdut tankp tankn outp outn vtune band0 band1 band2 settle iref vdd vddl 0 refosc
Xcoil tankp tankn refosc_coil
Xlp outp refosc_load
Xln outn refosc_load

* small seeded kick, so the swing is the oscillator's own
.param kick = {5u*(1.5+agauss(0,0.5,1))}
IKICK tankp tankn pwl(0 0 1n {kick} 2n 0)

.control
set num_threads=1
save v(outp) v(outn)
tran 10p 1.2u 0 70p
wrdata buffer_top.txt v(outp) v(outn)
alterparam vtune = 3.0
alterparam code = 7
reset
tran 10p 1.2u 0 70p
wrdata buffer_bottom.txt v(outp) v(outn)
.endc
.end
