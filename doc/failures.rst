Design failures
===============

Each failure met while designing is kept here with its cause and fix. The runs named are
single-corner transients of the whole oscillator on the schematic, outside CI, unless a
bench is named.

Revision of the core
--------------------

The failures below were met while revising the core. Unless a bench is named, the runs are
single-corner transients, operating points or .noise runs of prototypes on the schematic,
outside CI.

Long-channel PMOS pair
   A gm pair of 160/2 um NMOS and 320/2 um PMOS, meant to cut the device flicker, gave 24%
   less tank amplitude than the 1 um pair at the same tail current, because a 2 um hv PMOS
   runs near its fT at 300 MHz. Only the NMOS pair is 2 um long now; the PMOS pair stays at
   1 um and 240 um wide.

Pseudo-resistor tail filter
   Two back-to-back PMOS meant to filter the tail gate below 10 kHz put the filtered node
   0.16 V (typical) to 0.45 V (slow) below the reference diode's gate, so the tail current
   fell to 0.32 mA at the slow corner. Their resistance is set by leakage. A real resistor
   quiet enough at 10 kHz would need several Gohm. The filter was dropped; the reference
   diode is large and nearly undegenerated, and the tail is degenerated, which gave a tail
   current noise of 4.3e-22 A^2/Hz per mA against 1.9e-21 before.

Current-limited amplitude spread
   With one tail current for all bands the amplitude ran from 2.5 V peak differential in
   band 7 to 3.3 V in band 0, too wide a window for the low slice to invert at VTUNE 0.3 V
   and stay within the oxide limit at 3.0 V. Three band legs, switched by the level-shifted
   band bits, now raise the tail from 1.97 mA at band 0 to 2.41 mA at band 7 (typical).

Settling below the tracking knee
   The tracking capacitors move each gate by about 0.35 V/V of VTUNE at every step, while
   the DC bias stays at ground below the knee, so the first tuning steps kicked the gates by
   about 35 mV, and 0.6 us steps read 11 to 21 mV off (tune bench, typical). The transconductor
   was widened to bring the knee down from about 0.9 V to about 0.65 V, the high slice's bias
   resistor was halved to 4 kohm, and the tune bench gives the steps below 0.7 V 0.9 us.
   Above the knee, SETTLE asserted at the VTUNE edge fought the tracking capacitors, and the
   gates lagged their bias by 10 to 13 mV at 0.3 us steps; the bench now asserts it 0.12 us
   after the edge.

Slow extracted netlists
   Magic's netlist of refosc_tail made a transient three times slower than the schematic:
   hundreds of couplings under 1 fF between inner nets filled the sparse matrix, and the
   series resistor segments of each long resistor were separate devices. The merge step now
   moves couplings under 1 fF to ground at both ends (0.01% change of frequency) and joins
   chains of resistor segments where the dropped heads are under 2% of the resistance. With
   all three cells extracted the osc bench runs at about 540 time points a second against
   900 for the schematic (single runs by hand, shared machine).

Gate offset read over part of a cycle
   The start-up bench read 13.7 mV of gate offset at the fast corner (``signoff run`` of the
   revised core), against its 10 mV limit, with equal and opposite offsets on the two sides
   of each slice. It averaged each gate over 0.1 us, which is not a whole number of cycles,
   and the gates now swing by up to 1.4 V. The start-up and osc benches now average over the
   whole cycles of the tank in the window, as the tune bench does, which gives 0.03 to 0.36 mV
   on the same waveforms at the three corners.

Overstress at the fast corner
   At 3.6 V every device between the rails sees the full supply, and RF ripple of 20 to 40 mV
   on nodes held at ground (the bank plates behind an on switch, the settle-network nodes)
   takes the bank switches, settle switches and level shifters above 3.6 V (stress
   bench). See the limits still missed below.

Limits still missed
-------------------

Phase noise at 10 kHz (``phase_noise``, -88 dBc/Hz)
   Attempt 1: the estimate was -78.5 dBc/Hz, with the tail term (-79.5 dBc/Hz) on top. R1's
   thermal noise dominated the tail current noise. R1 was cut to 1 kohm and the mirror
   enlarged, which gave -83.1 dBc/Hz at the typical corner and -81.2 dBc/Hz at the fast
   corner (pn bench in ``signoff run``, band 0 at VTUNE 1.65 V). There the tail term
   (-86.5 dBc/Hz) and the gate term (-83.5 dBc/Hz) lead.

   Attempt 2: the revised core (two tracking varactor slices, band-scaled degenerated tail,
   2 um NMOS pair) meets the limit at every corner: -92.96, -94.56 and -91.01 dBc/Hz at the
   typical, slow and fast corners, worst in band 0 at VTUNE 1.65 V, with all three drawn
   cells extracted (pn bench in ``signoff run``). At the fast corner the terms are -93.6 dBc/Hz
   for Leeson with the device flicker corner, -96.0 for the tail current, -100.6 for the
   varactor gates and -107.7 for VTUNE.

Monotonic tuning (``tuning_monotonic``, 0 rising steps)
   Attempt 1: 8 to 11 steps did not fall at the typical corner and 12 to 19 at the slow one,
   all below VTUNE 0.8 V, where the varactor never inverted.

   Attempt 2: with the two slices, the low one biased at ground below the knee and both
   following VTUNE above it, no step rose in any band at the typical, slow or fast corner
   (tune bench in ``signoff run``, the three drawn cells extracted). The first steps at the
   slow corner fall by 44 to 280 kHz (sign-off run of 910791a).

Settled tuning points (``tune_settled``, 0 points more than 10 mV off)
   Attempt 1 (revised core): at the slow corner 124 points read 10 to 15 mV off their bias,
   below the knee and between VTUNE 1.6 and 2.2 V, with 0.8 us and 0.35 us steps (tune bench,
   ``signoff sim``). The steps below the knee were lengthened to 0.9 us and the first to
   1.2 us.

   Attempt 2: 128 points at the slow corner and 13 at the typical corner read 10 to 13.4 mV
   off, and none at the fast corner (tune bench in ``signoff run``). Each further 10 ns a step
   costs about 2 CPU minutes of the sign-off, whose tune bench already takes about 60% of it,
   so the row stays open. The tuning curve itself is not moved by these errors enough to make
   any step rise at the three corners.

   Attempt 3: the SETTLE timing was varied on band 0 from VTUNE 1.9 to 2.7 V (typical corner,
   extracted cells, decks of the tune bench run by hand). With SETTLE asserted 0, 0.05 and
   0.12 us after each edge the largest errors were 12.0, 11.7 and 10.9 mV; 0.30 us steps gave
   14.8 mV, and a read window 40 ns after the release gave 14.5 mV. A 3 us hold at one VTUNE
   brings the gates to within 0.3 mV of their bias while SETTLE is closed. While it is
   closed the gates' capacitance loads VBL and VBH, which reach their value only through
   their 3 and 4 kohm bias resistors, so gate and bias approach the target together with a
   time constant near 0.2 us, and each step carries part of the last one's error. On release
   the unloaded bias moves on to its value within about 30 ns, and the falling SETTLE edge
   kicks VBH by up to 25 mV for as long, inside the read window. Closing the row needs a
   lower bias impedance (more tail current) or longer steps (about 0.1 us more a step, 18%
   more of the tune bench). The drawn circuit reads 119 points at the slow corner, 10 at the
   typical one and 2 at the fast one, up to 13.65 mV (sign-off run of 910791a).

Overstress (``overstress``, 3.6 V)
   Attempt 1: 3.637 V at the fast corner, from RF ripple on nodes at the rails (stress bench
   in ``signoff run``).
   The devices need their gates at the 3.6 V supply, so the ripple adds to it. At the fast
   corner the gate line of the MSB switches (EN2) swings 3.578 to 3.620 V while on and its
   plates -0.022 to +0.034 V (stress deck by hand, band 7).

   Attempt 2 (schematic trial, stress bench run by hand at the fast corner): the level
   shifters' output stages fed from a rail at 0.98 VDD (divider and decoupling) and 3.6 pF from
   each EN line and SETTLE_H to VSS. The bank switches fell to 3.557 V and the settle switches
   to 3.552 V, but VBL dipped 19 mV below ground, which put the VBL mirror output at
   3.619 V.

   Attempt 3 (schematic trial as above): 9.6 pF on VBL and VBH, 0.15 pF from each level
   shifter's inner node to VDD and a 10 uA floor current into VBL. The largest figure fell to
   3.608 V, now at an off level shifter whose output dips 8 mV below ground. Every device with
   one terminal on a rail and the other on a node that the tank or a VTUNE step can move
   outside the rails exceeds 3.6 V at the 3.6 V supply by that excursion, so the row needs
   each such node held within the rails to about a millivolt. None of these trials is built,
   and the drawn core reads 3.638 V (sign-off run of 910791a).

Supply power over the tuning range
----------------------------------

The power row read the osc bench alone (band 3, VTUNE 1.65 V, 11.13 mW). Read over every band
and VTUNE step of the tune bench, the same circuit drew 12.92 mW at band 7 and VTUNE 3.0 V at
the typical corner (tune bench by ``signoff sim``, extracted cells). VBL and VBH followed VTUNE
into their 3 and 4 kohm bias resistors, which drew 0.71 mA at VTUNE 3.0 V, and each band code
adds about 62 uA of tail current. The runs below are ``signoff sim`` of the tune bench, or
single band decks of it run by hand, with refosc_gm and refosc_tank extracted. Each attempt met
the limit but broke or worsened a row that holds now, so none is built, and the row stays open
with the figure of the drawn circuit, 12.913 mW at band 7 and VTUNE 3.0 V (sign-off run of
910791a).

Attempt 1 (schematic refosc_tail)
   Both biases made in replica branches at a sixth of the current into 24 kohm each, and
   driven by a five-transistor unity-gain buffer each, with a 25 uA tail and 40/1 um input
   devices. The power fell to 11.06 mW, but the buffers' output resistance was 7 kohm against
   the 3 and 4 kohm they replaced, and 92 points read up to 18.1 mV off their bias at the
   typical corner, against the 13.4 mV of the listed miss. Left out.

Attempt 2 (first drawing of refosc_tail)
   50 uA tails and 200/0.5 um input devices (2.1 kohm). The power was 11.23 mW, and no point
   read more than 10 mV off at the typical and slow corners, but band 2 rose by 77 kHz from
   VTUNE 0.3 to 0.4 V at the slow corner, so tuning_monotonic failed. The merge step had joined
   each six-segment replica chain and dropped 1.5% of its resistance with the heads, which put
   VBH 14 mV low, and the gates were left 4 to 6 mV high after the tracking capacitors' kick
   below the knee. With the replica lengths corrected by hand the same band fell by only
   19 kHz. Left out.

Attempt 3 (second drawing)
   100 uA tails (1.3 kohm), 40/2 um mirrors, and each replica resistor drawn as one 92.55 um
   segment, whose resistance equals six 4 kohm segments with their heads, so that the merge
   step has nothing to join. The power was 11.56 mW and no point read more than 10 mV off,
   but band 0 rose by 39 kHz from VTUNE 0.3 to 0.4 V at the slow corner. The low buffer's
   output stage is a current mirror, which cannot pull VBL to ground, so VBL sat at 54 mV
   below the knee instead of 0 V, which flattened the top of every band (the first steps at
   the slow corner fell by -39 to 171 kHz, against 51 to 211 kHz with VBL at ground). Joining
   only chains that drop under 1% instead of drawing single segments left the band legs' and
   transconductor's chains unjoined as well, and their inner nodes put singular-matrix
   warnings into the model bench's core runs at the slow corner, which the bench refuses
   (``.ci/run`` on a clean clone of that trial). Left out.

Attempt 4 (schematic refosc_tail)
   VBL back on its 3 kohm resistor, which holds it at ground below the knee, and only VBH
   buffered, with a 50 uA tail (2 kohm) and the single-segment replica of attempt 3. The
   expected power is about 11.9 mW at band 7 and VTUNE 3.0 V (attempt 3's 11.56 mW with the
   resistor's 0.28 mA back and 50 uA less tail), which leaves 1% of margin. At the slow corner
   band 7 rose by 21 kHz from VTUNE 0.3 to 0.4 V, with the low slice's gates left 5.3 mV high
   after the kick below the knee, and 99 points read up to 12.2 mV off their bias. The first
   tuning step at the slow corner falls by tens to a few hundred kHz in every version of the
   circuit, so a few millivolts of gate error can decide its sign (on the drawn circuit the
   crossing at ss, 3.6 V and -20 C falls by only 19 kHz in band 4, Crossing corners). Left
   out.

   A bias that meets the limit and keeps the top of each band falling needs VBL held at ground
   with a low impedance below the knee and little current above it, for example a two-stage
   buffer whose output device pulls to ground. A trial of one on the schematic pulled VBL to
   2 mV but had 33 degrees of phase margin with SETTLE released, and it was not taken further.

Model and calibration
---------------------

The runs below are the model bench (``benches/model.py``) at the typical corner, run by hand
through the same decks or with ``signoff sim``, on the drawn cells' extracted netlists.

Model agreement (``model_agreement``, 1%)
   Attempt 1: the core as a static current and capacitance taken from a DC sweep and .ac at
   each differential voltage. The model ran 3.26% low at band 0, with a tank amplitude of
   3.22 V against the transistors' 2.75 V, because the tank's own loss was left out and the
   pair loses more at 270 MHz than its DC slope shows (up to 3 mS more in the triode region).

   Attempt 2: the tank's loss added for every band, and the core current built from the
   integral of its 270 MHz conductance. The amplitude came within 2% (2.81 against 2.77 V),
   but the model still ran 1.72% low at band 0 and 0.56% at band 7. Its capacitance, taken at
   DC points, rose to 4.4 pF at large swing and did not describe the core while it swings.

   Attempt 3: the core's current, charge and common mode fitted to describing functions, from
   a transient of the gm pair and tail driven by a 270 MHz sine at 11 amplitudes. The error
   fell to 1.24% at band 0 and 0.35% at band 7, with the model low in every band. A fit of
   the third harmonic as well could not match the fundamental, and letting every term of the
   varactor curve move with VTUNE changed nothing. Driving the tank block with a large sine
   showed the model's tank within 0.05 pF of the transistors', so the rest lay in the core.

   Attempt 4, kept: in the driven run of the gm pair each line was left floating to ground,
   so its common mode moved far more than it does on the tank, where each line has 5 to 17 pF
   to ground. Loading each line in that run with the tank's own capacitance to ground (from a
   run with both lines driven together) lowered the core's describing-function capacitance by
   up to 0.09 pF at large swing, and the model now keeps each line's capacitance to ground apart
   from the capacitance between the lines, so its common mode sees the same load. The tank
   lines' wire loads had been counted in both blocks and are now counted in the core's alone.
   The error fell to 0.415%, 0.297% and 0.748% at typ, slow and fast (model bench by
   ``signoff sim`` on commit ebe120f), and the row is met.

Transistor reading before the bias settled
   The model bench read the transistors' mid-tune frequency over 0.15 to 0.25 us after the
   kick. Runs of 1.6 us (``make settled`` on commit d30ec9a, extracted core) showed it moving by another
   -0.09 to +0.29% as VMID and other bias nodes settle, which raises the worst model error from
   0.748% to 0.931% at the fast corner (0.538% at typ, 0.324% at slow), still within the 1%
   limit. The settled runs stay outside CI for their CPU time, and the datasheet gives both
   figures (Design review, finding 34).

Gate drift after a band step
   With ``settle`` released for the whole search, band 2 read 276.09 MHz in its first visit of
   the calibration run and 274.80 MHz in its second, against 276.57 MHz with SETTLE held, and
   band 3 read 265.40 and 264.32 MHz against 266.40 MHz (frequencies taken from the tank
   waveform of the run). The margin between the two bands was 3.5 counts, and the logic kept
   band 2 where band 3 was nearer 270 MHz. A band step moves the tail current, so the tank's
   common mode steps and couples onto the floating gates, which relax only through the
   14 Mohm bias resistors. The logic now asserts ``settle`` for 32 cycles after every code
   change, the final step back included, and chose band 3 in the next run.

Calibration on d_cosim
   The first calibration run on the model never left reset. Icarus under ngspice's ivlng runs
   Verilog time in the units of the design, and with no timescale set the clocked logic never
   moved. The wrapper that the model bench compiles sets 1 ns / 1 ps.

Double-counted reference edges
   At the fast corner (model bench by ``signoff sim``) the calibration on the model ended
   after 39 us with band 0 and every window about half its length: the hold released after
   256 reference cycles instead of 512. The bench's comparators for the reference clock and
   the prescaler input had two thresholds 20 mV apart, and an edge that landed a time point
   between them passed an unknown state, which the logic took as a second rising edge. Each
   comparator now has one threshold, and the same run chose band 3 with VTUNE at 1.83 V on
   the model.

Layout
------

TopMetal2 space beside the tank lines
   The tank lines' TopMetal2 strips, one over each column of tank and band capacitors, were
   26 um wide and 2.2 um apart over runs of 120 to 160 um, 22 gaps in all, against the kit's
   5.0 um space for TopMetal2 lines wider than 5 um over runs of more than 50 um (TM2.bR). The
   kit's KLayout deck passed the cell, because the bars join the strips into one shape and the
   deck measures that rule only between separate shapes. The strips are now centred on their
   columns 5.2 um apart, each TopVia2 narrowed with its strip; the fixed capacitors' strips,
   whose runs are 48.5 um, keep the 2.2 um gap. A scratch KLayout check that also measures
   within a shape, run by hand on the GDS, finds no gap under 5.0 um, and the kit's deck with
   its recommended rules still passes. The tank capacitance moved from 9.88 to 9.89 pF at typ
   (tank bench, extracted cell, sign-off runs of d30ec9a and 910791a).
