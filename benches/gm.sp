* gm bench: differential negative conductance of the cross-coupled pair

* supply, and refosc_tail's 2 mA through its source impedance
VDD vdd 0 {vdd}
ITAIL tail 0 2m
RTAIL tail 0 100k
CTAIL tail 0 2p

* tank lines shorted at DC by a bench choke, gates cross-coupled as refosc_core ties them
LBIAS tankp tankn 1m
Xdut tankp tankn tankn tankp tail vdd 0 refosc_gm

* differential test current into TANKP
IAC tankn tankp dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 270meg 270meg
let gneg_ms = -1000 * real(1 / (v(tankp) - v(tankn)))
echo "gneg_ms = $&gneg_ms"
.endc
.end
