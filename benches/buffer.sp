* buffer bench: output swing at the top and bottom of the reference band
.include benches/harness.sp

.param vtune = 0.3
.param code = 0

* SETTLE held
VS s 0 {vddl}

* small seeded kick, so the swing is the oscillator's own
.param kick = {5u*(1.5+agauss(0,0.5,1))}
IKICK tankp tankn pwl(0 0 1n {kick} 2n 0)

.control
set num_threads=1
set probes = ( v(outp) v(outn) )
save $probes
tran 10p 1.2u 0 100p
wrdata buffer_top.txt $probes
rusage time tranpoints
alterparam vtune = 3.0
alterparam code = 7
reset
tran 10p 1.2u 0 100p
wrdata buffer_bottom.txt $probes
rusage time tranpoints
.endc
.end
