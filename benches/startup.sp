* startup bench: supply ramp to full swing at band 7, VTUNE 3.0 V
.include benches/harness.sp

* band 7, lowest tank Q, after a 100 ns supply ramp
.param vtune = 3.0
.param code = 7
.param ramp = 100n

* SETTLE held from reset as the calibration logic holds it
VS s 0 pwl(0 0 {ramp} {vddl})

* tank resistance of band 7 at VTUNE 3.0 V, as the pn bench reads it at the typical corner
.param tank_rp = 1.31k

* Seeded tank noise. The gaussian's sigma is the RMS of a white current 4kT/Rp over the
* 2 GHz that the 0.25 ns step implies.
.param corner_celsius = 27
INOISE tankp tankn trrandom(2 0.25n 0 {sqrt(4*1.380649e-23*(corner_celsius+273.15)/tank_rp*2e9)})

.control
set num_threads=1
set probes = ( v(tankp) v(tankn) v(xdut.xcore.xtank.glp) v(xdut.xcore.xtank.gln) v(xdut.xcore.xtank.ghp) v(xdut.xcore.xtank.ghn) v(xdut.xcore.vbl) v(xdut.xcore.vbh) )

* Pass the corner's temperature to the noise, because a .param cannot read it. The reset
* repeats the mismatch and the noise sequence.
alterparam corner_celsius = $temp
reset

save $probes
tran 10p 4u 0 100p uic
wrdata startup.txt $probes
rusage time tranpoints
.endc
.end
