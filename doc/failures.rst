Design failures
===============

Each failure met while designing is kept here with its cause and fix. The runs named are
single-corner transients of the whole oscillator on the schematic, outside CI, unless a
bench is named. Limits still missed carry their attempts at the end.

Varactor Q in depletion
-----------------------

A varactor drawn as one sg13_hv_pmos with 40 fingers had a Q of 13 at 300 MHz in depletion.
The kit's model gives each instance a bulk resistance of 0.002 ng/W ohm, which grows with the
finger count instead of falling. The varactor is now 10 um single-finger devices repeated with
the kit's ``m``, which gives a Q above 250 in both regions (small-signal .ac, typical corner).

VB buffer below ground
----------------------

A PMOS follower meant to give VB a strong sink needed its gate about 0.8 V below VB, which is
itself about 0.5 V. Its gate sat at ground and the follower was off. The follower was dropped;
VB now comes from the replica with a constant 100 uA sink and a clamp (see below).

Reference string out of headroom
--------------------------------

At 3.0 V and -20 C, MP6 fed VREFS in triode and VREFS fell to 1.41 V instead of 1.65 V. MND
was widened to 40 um and MP5 and MP6 were made 2 um long at a low overdrive. VREFS is now
1.72 V at the slow corner and 1.65 V at the typical corner (operating point). The slow
corner's rppd alone would give 1.82 V, so MP6 still loses about 5% of its current there.

Replica offset multiplied by a resistor ratio
----------------------------------------------

With a resistive sink under the replica, VB was VBR (1 + ROFF/RVB), so the spread of VBR
across corners came out 2.8 times larger in VB. The sink is now the current mirror MN6, so
ROFF adds a fixed 0.3 V.

Varactor oxide above 3.6 V
--------------------------

At a 2 mA tail the core was voltage-limited at 3.0 V peak differential. The varactor gate fell
to -1.0 V, and VTUNE minus the gate reached 4.0 V at VTUNE 3.0 V (band 0, typical, and slow).
The tail was cut to 1.2 mA, so the swing is current-limited (1.9 to 3.0 V peak differential
over the bands), and ROFF lifts VB by about 0.3 V. The largest oxide voltage is now 3.38 V at
the fast corner (tune bench in the clean-clone ``signoff run``). The cost is a tuning curve whose middle sits near 1.85 V
instead of 1.65 V, and a larger tail-current term in the phase noise.

Settle switch below ground
--------------------------

With the settle switch at the varactor gate, the gate's trough (-0.4 V) turned the off switch
on, with 233 nA on average (band 0, VTUNE 3.0 V, typical). 2.5 kohm and 4 pF now sit between
the gate and the switch, and the switch's average current is below 1 fA in the same run.

VB slew after the supply ramp
-----------------------------

The supply ramp lifted the tank by 2 V, and Cc carried the gates with it. Through the settle
switches they pulled VB up to 2.2 V, and a 20 uA sink brought it down at 0.17 V/us (startup
bench, typical). The replica sink was raised to 100 uA and a PMOS clamp with its gate at
ground was added on VB. At the end of the 4 us start-up bench the gates are now within 6 mV
of VB at every corner (``signoff run``, before the level shifters were made ratioed).

Tail resistor noise
-------------------

R1 in the tail gate filter was 18.7 kohm. Its thermal noise times gm4 gave 120 pA/rtHz of tail
noise at 10 kHz, far above the mirror's flicker noise (tail block .noise, typical). R1 is now
1 kohm and MN3 and MN4 have four times the area, which gives 48 pA/rtHz.

Tuning settle time
------------------

With 5 kohm unswitched beside each gate, the gates settled with a 0.5 us time constant, and 57
tuning points were read more than 10 mV from VB (tune bench, typical). The resistor was cut
to 2.5 kohm, which costs about 8% of Rp in band 7. With 0.5 us steps the fast corner still
read 30 points up to 11.1 mV off (``signoff run``), so the steps are now 0.6 us long.

Level shifters too costly to simulate
-------------------------------------

The first level shifters had six devices each, and their 24 devices took 40% of every
transient's device evaluations while they did nothing but hold a level. Each is now a ratioed
stage with an rhigh pull-up and an output inverter, three devices, at 4 to 10 uA of static
current while its input is high.

Limits still missed
-------------------

Phase noise at 10 kHz (``phase_noise``, -88 dBc/Hz)
   Attempt 1: the estimate was -78.5 dBc/Hz, with the tail term (-79.5 dBc/Hz) on top. R1's
   thermal noise dominated the tail current noise. R1 was cut to 1 kohm and the mirror
   enlarged, which gave -83.1 dBc/Hz at the typical corner and -81.2 dBc/Hz at the fast
   corner (pn bench in ``signoff run``, band 0 at VTUNE 1.65 V). There the tail term
   (-86.5 dBc/Hz) and the gate term (-83.5 dBc/Hz) lead. Both come from the
   current-limited core: KI is about 15 MHz/mA, and the tail noise also moves the tank's
   common mode, which Cc carries onto the floating gates at 10 kHz. The estimate meets the
   limit at VTUNE 0.3 and 3.0 V in every band. Next: make the core voltage-limited again
   while keeping the gate swing within the oxide limit, for instance with a capacitive
   divider at the gates.

Monotonic tuning (``tuning_monotonic``, 0 rising steps)
   Attempt 1: 8 to 11 steps did not fall at the typical corner and 12 to 19 at the slow one,
   all below VTUNE 0.8 V (tune bench, over the revisions of this design).
   There the varactor never inverts, because the well at VDD lifts its threshold to about
   1.4 V at VTUNE 0.3 V, so the frequency moves by only 2 to 7 kHz a step. This is the same
   size as the reading error of a 50 ns window. The reading was improved by fitting the
   period to every crossing and by averaging the gates over whole cycles, which removed most
   of the noise but not the flat region of band 0. Next: widen the transition of the
   large-signal curve so that it reaches VTUNE 0.3 V.
