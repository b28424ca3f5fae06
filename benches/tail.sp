* tail bench: tail current at band 0 into a drain held at 0.8 V

* supply and reference current
VDD vdd 0 {vdd}
IREF vdd iref 200u
RIREF vdd iref 1Meg
CIREF vdd iref 1p

* VTUNE through its source impedance, band legs off
VT vt 0 1.65
RVT vt vtune 1k
VEN0 en0 0 0
VEN1 en1 0 0
VEN2 en2 0 0

* tail drain held by a bench source
VTAIL tail 0 0.8
Xdut iref tail vbl vbh vmid vtune en0 en1 en2 vdd 0 refosc_tail

* second copy with every band leg on, fed the same way
IREF7 vdd iref7 200u
RIREF7 vdd iref7 1Meg
CIREF7 vdd iref7 1p
RVT7 vt vtune7 1k
VTAIL7 tail7 0 0.8
Xall iref7 tail7 vbl7 vbh7 vmid7 vtune7 vdd vdd vdd vdd 0 refosc_tail

.control
set num_threads=1
op
let itail_ma = -1000 * i(vtail)
let itail_all_ma = -1000 * i(vtail7)
let vbl_v = v(vbl)
let vbh_v = v(vbh)
echo "itail_ma = $&itail_ma"
echo "itail_all_ma = $&itail_all_ma"
echo "vbl_v = $&vbl_v"
echo "vbh_v = $&vbh_v"
.endc
.end
