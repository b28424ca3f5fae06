* osc bench: whole oscillator at band 3, VTUNE 1.65 V
.include benches/harness.sp

.param vtune = 1.65
.param code = 3

* SETTLE released after 1.5 us
VS s 0 pwl(0 {vddl} 1.5u {vddl} 1.502u 0)

* seeded kick across the tank
.param kick = {20u*(1.5+agauss(0,0.5,1))}
IKICK tankp tankn pwl(0 0 1n {kick} 2n 0)

.control
set num_threads=1
set probes = ( v(tankp) v(tankn) v(outp) v(outn) v(xdut.xcore.xtank.glp) v(xdut.xcore.xtank.gln) v(xdut.xcore.xtank.ghp) v(xdut.xcore.xtank.ghn) v(xdut.xcore.vbl) v(xdut.xcore.vbh) i(vdd) i(vddl) )
save $probes
tran 10p 2u 0 100p
wrdata osc.txt $probes
rusage time tranpoints
.endc
.end
