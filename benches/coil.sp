* bench parts: coil, pads and prescaler load

* 30 nH differential coil, Q 60 at 270 MHz, with pad, bond and board to ground
* noisy=0 silences its resistor where the core's own low-offset noise is read
.subckt refosc_coil TANKP TANKN noisy=1
L1 TANKP MID 30n
R1 MID TANKN 0.85 noisy={noisy}
CPP TANKP 0 0.3p
CPN TANKN 0 0.3p
.ends refosc_coil

* divide-by-8 prescaler input, one side
.subckt refosc_load OUT
C1 OUT 0 150f
R1 OUT 0 10k
.ends refosc_load
