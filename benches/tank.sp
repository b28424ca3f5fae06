* tank bench: differential capacitance of refosc_tank at 270 MHz, band 3, VTUNE 1.65 V

* supplies, and the bias nodes held at their values for VTUNE 1.65 V
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VT vtune 0 1.65
VBL vbl 0 0.32
VBH vbh 0 1.22
VMID vmid 0 1.65

* band 3 and SETTLE released, through the logic's source impedance
VB0 b0 0 {vddl}
VB1 b1 0 {vddl}
VB2 b2 0 0
VS s 0 0
RB0 b0 band0 200
RB1 b1 band1 200
RB2 b2 band2 200
RS s settle 200

* tank lines held near the core's common mode, far above the tank's impedance at 270 MHz
VCM cm 0 2.2
RCP cm tankp 100Meg
RCN cm tankn 100Meg

Xdut tankp tankn vtune vbl vbh vmid band0 band1 band2 settle en0 en1 en2 vdd vddl 0 refosc_tank

* differential test current into TANKP
IAC tankn tankp dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 270meg 270meg
let c_diff_pf = 1e12 * imag(1 / (v(tankp) - v(tankn))) / (2 * pi * 270e6)
echo "c_diff_pf = $&c_diff_pf"
.endc
.end
