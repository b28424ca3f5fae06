Design review
=============

The plan was reviewed before and during the first design, and again before its revision, by
reviewers who had only the requirements and the plan. Each finding below was worked as a
concrete case and is kept with its fix and the bench or run that covers it. Findings 1 to 14
belong to the first circuit, whose varactor had one slice per side biased from a replica, and
their fixes are described as they were made then; findings 15 to 26 belong to the revision.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Varactor gates tied to the tank sit at its common mode (about 2 V), so with the well at
       VDD the varactor never inverts below VTUNE 1.8 V. The curve is flat over half its range.
     - serious
     - Each gate is coupled to its tank line by Cc and biased at VB through Rb. VB comes from
       a replica sg13_hv_pmos whose source is at VMID (1.65 V) and whose well is at VDD.
     - tune bench at every corner (coverage rows, slope at 1.65 V, middle of each curve)
   * - 2
     - Tail noise reaches the frequency through the common mode and, in a current-limited
       core, through the amplitude.
     - serious
     - Coupled varactors, a long and wide tail mirror, and R1 small enough that its thermal
       noise stays below the mirror's flicker. The amplitude path remains, because the core
       is current-limited to keep the varactor oxide within 3.6 V (see the failure notes).
     - pn bench prints KI, SI and the tail term; still open in ``signoff/pending``
   * - 3
     - The phase-noise budget used the wrong Leeson line and noise factor.
     - serious
     - The budget is taken at the worst point, and the pn bench computes F from .noise of the
       opened core at each of 24 points.
     - pn bench at every band, VTUNE 0.3, 1.65 and 3.0 V, every corner
   * - 4
     - The count crosses from ``clk_div`` to ``clk_ref`` unprotected, and a dead oscillator
       after a good run leaves a stale count.
     - serious
     - The count is read after the synchronised enable falls, with a time-out, and the counter
       is cleared from ``clk_ref``.
     - logic bench: slowest ``clk_div`` with counts of 319 and 320, a dead oscillator after a
       good run, reset in a window (row ``logic_bench``)
   * - 5
     - A start-up rule based on the final amplitude alone passes an oscillator that never
       starts.
     - serious
     - t90 counts only when the final mean clears 1.5 V peak differential and the last 0.5 us
       is flat within 2%. Otherwise the run length is printed and fails.
     - startup bench; measurement tests (a signal that never grows, one that decays)
   * - 6
     - The CPU budget left out mismatch samples and planted faults.
     - moderate
     - Benches are scaled from the measured point rate; faults will be planted on short rows.
     - run time and point counts in the README
   * - 7
     - An RC low-pass on VTUNE either fails to settle a tuning step or filters nothing at
       10 kHz while adding noise.
     - moderate
     - VTUNE has a decoupling cap_cmim and no series resistor.
     - tune bench prints each step's VTUNE error; pn bench VTUNE term
   * - 8
     - A model fitted from a differential DC sweep misses the core's common-mode shift.
     - moderate
     - The model keeps each line's charge to ground, and the core's common mode is fitted
       from a driven run in which each line carries the tank's own capacitance to ground.
     - model bench, row ``model_agreement`` at every corner
   * - 9
     - A low VB lets VTUNE minus the lowest gate voltage exceed 3.6 V.
     - moderate
     - The tail runs at 1.2 mA, so the swing is current-limited, and ROFF lifts VB about
       0.3 V above the replica's gate.
     - row ``varactor_oxide`` (tune bench, every corner)
   * - 10
     - The calibration takes longer than the plan said.
     - minor
     - The plan's figure was corrected. The longer settle hold (finding 12) adds 17 us.
     - logic bench prints the cycle count (2104 to 2171 cycles)
   * - 11
     - An off NMOS settle switch on a varactor gate conducts on every trough, because the gate
       swings below ground. With the switch at the gate, band 0 at VTUNE 3.0 V (typical), the
       off switch carries 233 nA on average, which would walk the gate bias away through Rb.
     - serious
     - 2.5 kohm and 4 pF are left unswitched beside each gate and the switch sits at their
       far end, which stays above ground. The same run then gives an average switch current
       below 1 fA.
     - the transient above, run once outside CI on the schematic; tune bench settling
   * - 12
     - VB cannot pull the gates back within a 64-cycle SETTLE hold after the supply ramp. With
       a 20 uA sink, VB rose to 2.2 V and fell at 0.17 V/us (start-up transient on the
       schematic, typical corner, run by hand outside CI).
     - serious
     - VB is sunk by 100 uA through ROFF and clamped by a PMOS whose gate is at ground, and the
       calibration logic holds SETTLE for 512 cycles (19 us).
     - row ``startup_gate_settle``; logic bench checks the 512-cycle hold
   * - 13
     - The tuning bench read each step long before the gates settled, so the curve read up to
       0.15 V off in VTUNE.
     - serious
     - The tune bench pulses SETTLE after each 0.1 V step and reads the point only at the end
       of the step, where it measures each gate's whole-cycle mean against VB.
     - row ``tune_settled`` (tune bench, every corner)
   * - 14
     - A recalibration by ``start`` counts with the gates displaced by the last VTUNE move.
     - serious
     - Every start asserts SETTLE for the full hold with VTUNE at 1.65 V.
     - logic bench: a restart right after a VTUNE step (row ``logic_bench``)

Second revision
---------------

The first transistor circuit missed two rows (phase noise and monotonic tuning), so the core
was revised: two varactor slices per side with staggered gate biases that follow VTUNE, a
band-scaled and degenerated tail, and a larger, slower-flicker gm pair. Before it was built,
the specification and the revised plan went to a reviewer who had no part in the design and
who tried to break it by arithmetic, the kit's model cards and small simulations of its own.
Its twelve findings follow, with what was done about each. The prototype runs named in the
fix column are single-corner transients or operating points of the revised circuit on the
schematic, run outside CI; the rows and benches named in the last column run in CI on the
extracted layout of the three drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - A PMOS pair of 640/1 um raised the tank common mode to about 2.44 V, so the swing
       clipped at VDD and a 1 mA tail gave only 0.8 V per side, against the 1.2 to 1.45 V
       that the low end of the tuning curve needs.
     - serious
     - The PMOS pair stays at 240/1 um and the tail is 1.97 mA at band 0 rising to 2.41 mA at
       band 7. The prototype gave 2.53 to 2.85 V peak differential in bands 0, 3 and 7 at
       the typical, slow and fast corners.
     - tune bench prints the least and largest amplitude; osc bench amplitude
   * - 16
     - The new pair adds about 1.3 pF differential against a top-of-band margin of 0.85 pF,
       so band 0 could fall below 307.2 MHz.
     - serious
     - The fixed capacitor was cut from 5.0 to 4.3 pF differential. The prototype's band 0
       reached 321 MHz at the typical corner and 315 MHz at the slow corner.
     - row ``coverage_top``
   * - 17
     - The onset of inversion at VTUNE 0.3 V moves from -1.08 V (ff, 85 C, 3.0 V) to
       -1.47 V (ss, -20 C, 3.6 V), mostly with VDD (-0.25 V/V), while the low slice's bias
       is fixed below the knee. At ss, -20 C and 3.6 V the first tuning steps are 4.5 to
       7.6 kHz at 1.2 to 1.3 V per side.
     - serious
     - No fix in the circuit: the low slice's bias is already at ground below the knee and
       cannot go lower without a negative supply. The case is a crossing of the ranges, and
       its result is kept in the crossings table.
     - crossings table, ``doc/crossings.rst`` (tune bench at ss, -20 C, 3.6 V)
   * - 18
     - A follower with a resistor sink cannot hold the low bias near 0 V: the plan's ladder
       gives 0.10 V, and the follower loses another 0.13 V at low current.
     - moderate
     - The followers and ladder were dropped. The low bias is a 3 kohm rppd resistor to VSS
       fed by the tracking mirror, so it is at 0 V below the knee.
     - tune bench prints VBL at each step
   * - 19
     - At 270 MHz a band step is 10.7 MHz, so the calibrated VTUNE stays within 1.0 to 2.3 V
       only if the curve falls at least 6.2 MHz on each side of 1.65 V; the review's model gave
       5.9 MHz below 1.65 V at ss, -20 C, 3.6 V. A plain binary search ends one-sided.
     - serious
     - The search ends by comparing the chosen code with the next one (calibration rules),
       so the nearest band is kept. The fall on each side is printed by the tune bench.
     - rows ``calibration_model`` and ``calibration_transistors`` (model bench, every corner)
   * - 20
     - The gate bias reaches the gates through Rb with a time constant near 0.8 ms, so a fast
       VTUNE move does not move it: gates settled at 1.65 V and VTUNE stepped to 3.0 V put
       3.85 to 3.99 V across the varactor oxide.
     - serious
     - A tracking capacitor from each settle-network node to VTUNE (15 pF for the low slice,
       12 pF for the high one) makes every gate follow VTUNE by about 0.35 V/V at every
       frequency below the network's corner, the same as the DC bias above the knee. The
       network's 5 kohm keeps it off the tank at the oscillation frequency. The prototype,
       with VTUNE stepped from 0.3 or 1.65 to 3.0 V in 10 ns after the gates had settled,
       gave at most 3.28 V.
     - row ``overstress`` (stress bench, with a fast VTUNE step)
   * - 21
     - Because the bias follows VTUNE only at DC, the tuning gain at 10 kHz is 1.38 times the
       DC slope, which the phase-noise estimate and a model fitted to DC curves would miss.
     - moderate
     - The tracking capacitors (finding 20) make the two gains equal above the knee. The pn
       bench reads KV from a transient step, which is the gain at 10 kHz.
     - pn bench KV figure
   * - 22
     - A pseudo-resistor gate filter on the tail is 1e12 to 1e14 ohm, so leakage sets its
       node, which drifts at 85 C and can stop the core from starting.
     - serious
     - The filter was dropped. The reference diode is large and nearly undegenerated, and
       the tail is degenerated, which cut the tail current noise about three times per mA in
       a .noise of the tail alone.
     - pn bench prints SI and its split by source
   * - 23
     - The well and the gate bias follow VDD, so the frequency moves about 27 MHz per volt of
       VDD; 30 nV/rtHz on VDD at 10 kHz would give -84.7 dBc/Hz.
     - moderate
     - The benches have ideal supplies, as the specification's estimate does. The datasheet
       gives the supply pushing from osc runs at 3.0, 3.3 and 3.6 V (2.2 MHz/V at DC, far
       below the estimate here) and asks for the supply noise that the estimate assumes.
     - ``make pushing`` (outside CI), Datasheet
   * - 24
     - The tuning bench (8 bands, 28 steps of 0.6 us) costs 10 to 23 minutes per corner on
       eight threads for the revised circuit.
     - serious
     - Steps are 0.9 us below the knee, where the gates need settling, and 0.35 us above it,
       where the tracking capacitors move the gates with the bias and SETTLE is asserted only
       after they have. The benches take a 150 ps maximum step, series resistor segments of
       the extracted cells are joined and couplings under 1 fF go to ground.
     - run time recorded in the README
   * - 25
     - With the switch's on-resistance, the settle time constant is 0.36 to 0.46 us, so a
       0.6 us step leaves part of each bias step.
     - minor
     - The high slice's switches are 10 um wide and its bias resistor is 4 kohm. The tune
       bench reads each gate against its own bias.
     - row ``tune_settled``
   * - 26
     - The kit's card gives 3.3 V as the hv devices' maximum, below the overstress row's
       3.6 V.
     - minor
     - The row holds the specification's largest supply, 3.6 V, which every device between
       the rails sees at the fast corner. The 3.3 V figure is the nominal rating.
     - row ``overstress``

Calibration sequence
--------------------

The model bench showed that a band step moves the tank's common mode onto the floating
varactor gates (Design failures, Gate drift after a band step), so the logic was changed to
assert ``settle`` for 32 cycles after every code change. Before it was kept, the specification,
the revised Band calibration logic page and the RTL went to a reviewer who had no part in the
design. It simulated the logic in Icarus with an oscillator model of its own and worked the
counts at each corner. Its five findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 27
     - The final compare can step back from band k + 1 to band k on the edge that raises
       ``done``, with ``settle`` released, so the gates keep the common-mode step of the
       last change (slow: band 3 to 2; fast: band 4 to 3 with all three bits changing).
     - moderate
     - The step back now re-pins the gates for 32 cycles and waits 32 more before ``done``.
     - logic bench monitor: every band change but the one into the failure code has ``settle``
       held for 32 cycles (row ``logic_bench``)
   * - 28
     - The failure paths set band 3 with ``settle`` released.
     - minor
     - Left as it is and written down, because a failed run has no count to protect.
     - Band calibration logic, Sequence
   * - 29
     - The figures first given for the drift did not support the claim (a 0.5% error is 1.6
       counts, and the typical margin was 3.5 counts), and the page cited a file by name.
     - moderate
     - The page now gives the frequencies that each band read in the run and the code it
       kept, and cites Design failures by title.
     - Band calibration logic, Sequence
   * - 30
     - The page no longer said that the 1.0 to 2.3 V window rests on the final compare.
     - minor
     - The caveat is back, with the rows that judge it.
     - rows ``calibration_model`` and ``calibration_transistors``
   * - 31
     - The calibration deck is at least 1.7 million time points a corner, which the plan's
       budget did not hold. A run whose last trial bit is kept measures the same code twice.
     - minor
     - The deck stops at 82 us, just after the longest run, and is in the CPU figures of the
       README. The repeated window is kept, because reusing the trial's count would change
       the sequence that the logic bench checks for a saving of about 12 us a corner.
     - README, run time

Model fit method
----------------

The architecture's Model section plans a C(V) fitted from .ac of the core over differential DC
voltage and a core current fitted to a DC sweep. The model bench instead fits the tank from
.ac runs with the lines driven apart and together, each varactor slice from a sweep of its gate
at three VTUNE levels, and the core from describing functions of the gm pair driven at 270 MHz
(Design failures, Model agreement, attempts 1 to 4). After it was built, the specification,
that method, the model bench and the model went to a reviewer who had no part in them. It read
the bench and the sign-off run of commit 6b65e64 and worked the counts at each corner. Its five
findings follow. The settled runs named below are `make settled` (the model bench with
`--settled`, outside CI) on commit d30ec9a, one corner at a time; the other runs named are
the sign-off runs of the same commit unless a row names another. All of them simulate the
extracted core with the schematic buffer.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 32
     - At the fast corner the transistors' own mid-tune frequencies give 326.7 counts in
       band 3 and 314.9 in band 4, so the logic's rule keeps band 4 on the circuit, while on
       the model it keeps band 3. No row judges the band that the logic would choose on the
       circuit.
     - moderate
     - The bench applies the logic's search and final compare to the transistors' mid-tune
       frequencies, prints that code, and confirms that band on transistors too whenever it
       differs from the model's. The project row ``calibration_rule_transistors`` (1.0 to
       2.3 V) judges it. At the fast corner it keeps band 4, whose 270 MHz point is at
       1.139 V in the sign-off run and 1.163 V in the settled run, against 2.110 and
       2.135 V for band 3; at typ and slow both rules keep the same band.
     - row ``calibration_rule_transistors``; unit tests of the rule
   * - 33
     - The confirmation has two VTUNE steps 0.15 V either side of the model's answer and goes
       straight on past them, so a model that is off by more than 0.15 V is extrapolated
       (fast: the answer, 2.109 V, lay only 0.027 V inside the top step at 2.136 V).
     - minor
     - Each confirmation is now centred on its band's model curve scaled to the transistors'
       frequency at 1.65 V, which takes out most of the model's offset, and the bench prints
       whether the answer lies between its steps. It did in every band and corner of the
       settled runs (fast: band 3 at 2.135 V between 1.989 and 2.289 V, band 4 at 1.163 V
       between 1.083 and 1.383 V). A third step was not added, for its CPU time.
     - the bench's printed bracket
   * - 34
     - The transistors are read over 0.15 to 0.25 us, before the amplitude and the bias
       nodes settle; band 3's peak differential amplitude grows from 2.71 to 2.78 V within
       that window at the fast corner (the model bench's band 3 run on commit 66473da, extracted
       core, read by hand).
     - minor
     - Runs of 1.6 us read over their last 0.1 us (settled runs) move the transistors'
       mid-tune frequency by -0.09 to +0.29% from the 0.25 us window's, the most in band 0 at
       the fast corner, as VMID (the bank's off-bias, between two 460 kohm rhigh resistors)
       and other bias nodes settle; in band 0 VMID was still moving at 3 us (a 3 us run at a
       100 ps step at the fast corner, extracted core, by hand). The settled worst error is 0.538 / 0.324 /
       0.931% at typ / slow / fast, against 0.415 / 0.297 / 0.748% from the 0.25 us window
       of the same runs, all within the 1% limit. The row keeps the 0.25 us window in CI,
       because the settled runs take 340 to 430 s more analysis a corner (ngspice's clock,
       four runs at a time), 35 to 43 CPU minutes over the three corners and the planted
       fault's reruns, which the CPU budget of about 150 minutes does not hold beside the
       rest of CI. The datasheet gives both figures.
     - settled runs (make settled); row ``model_agreement`` at 0.25 us
   * - 35
     - The gate bias network's values (5 kohm, the shunt and tracking capacitors, 14 Mohm,
       the switches and the replica's output resistance) are the typical drawn values at every
       corner, where the specification fits the model from block runs at that corner.
     - minor
     - Left as it is. The fast model card run by hand with those resistors 15% higher and
       the capacitors 10% lower moved band 0 by -0.115%, band 3 by -0.078% and band 7 by
       -0.049% (0.25 us model runs); the kit's fast corner lowers rppd by 10%, rhigh by 25% and
       the MIM capacitance by 10%, so the corner's own values would move the model by about
       a tenth of a percent, toward the transistors at the fast corner.
     - hand runs on the model, written down here
   * - 36
     - The planted fault that moves the model is coarse: the tank lines' load entered as
       15 pF instead of 15 fF. A 150 fF slip would pass every row, by the reviewer's
       estimate (not run).
     - minor
     - Kept. The specification asks for a slip that moves a figure of the model and is
       caught at every corner, which this one is (calibration_model, -29.9 to -47.6 V in the
       sign-off run of 910791a).
     - fault ``tank_line_load_unit``
   * - 37
     - Power at band 7, VTUNE 3.0 V and typical is 12.913 mW (tune bench, sign-off run of
       910791a, extracted core), because the VBL and VBH resistors draw 0.71 mA.
     - serious
     - None built, because four buffered-bias attempts broke tuning or settling rows.
     - row ``power``, pending

The reviewer also worked these and found them sound: no parameter comes from a run of the whole
oscillator; away from 1.65 V the model's curve stays within -0.68 to +0.01% of the transistors'
in the chosen band; the describing functions taken at 270 MHz hold over 228 to 310 MHz; the
clamps and the straight extension of a curve cannot turn a miss into a pass; and the 50 ps
step's error is common to the model and the transistors, so it cancels in the row. It found no
cheaper route for the bench's CPU time.
