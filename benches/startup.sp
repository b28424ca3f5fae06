* startup bench: supply ramp to full swing at band 7, VTUNE 3.0 V
.include spice/refosc.sp
.include spice/refosc_core.sp
.include spice/wires.sp
.include benches/coil.sp

* 100 ns supply ramp, reference current through its source impedance
VDD vdd 0 pwl(0 0 100n {vdd})
VDDL vddl 0 pwl(0 0 100n {vddl})
IREF vdd iref pwl(0 0 100n 200u)
RIREF vdd iref 1Meg
CIREF vdd iref 1p

* band 7, lowest tank Q; SETTLE held from reset as the calibration logic holds it
VT vt 0 3.0
RVT vt vtune 1k
VB0 b0 0 pwl(0 0 100n {vddl})
VB1 b1 0 pwl(0 0 100n {vddl})
VB2 b2 0 pwl(0 0 100n {vddl})
VS s 0 pwl(0 0 100n {vddl})
RB0 b0 band0 200
RB1 b1 band1 200
RB2 b2 band2 200
RS s settle 200

Xdut tankp tankn outp outn vtune band0 band1 band2 settle iref vdd vddl 0 refosc
Xcoil tankp tankn refosc_coil
Xlp outp refosc_load
Xln outn refosc_load

* seeded tank noise, 4kT/Rp for Rp = 1.2k at 300 K over 2 GHz
INOISE tankp tankn trrandom(2 0.25n 0 0.166u)

.control
set num_threads=1
save v(tankp) v(tankn) v(xdut.xcore.xtank.gp) v(xdut.xcore.xtank.gn) v(xdut.xcore.vb)
tran 10p 4u 0 100p uic
wrdata startup.txt v(tankp) v(tankn) v(xdut.xcore.xtank.gp) v(xdut.xcore.xtank.gn) v(xdut.xcore.vb)
.endc
.end
