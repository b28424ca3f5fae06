Design review
=============

The plan was reviewed twice before and during design by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case and is kept with
its fix and the bench or run that covers it. Findings 11 to 14 come from the second review,
and each was checked with the shortest simulation that could show it, named in the last
column.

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
       is cleared from ``clk_ref``. The logic is not built yet, so the rule stands in its
       description.
     - not built; ``signoff/pending`` (logic rows)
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
     - The model will fit charge and current per side. The model is not built yet.
     - not built; ``signoff/pending`` (model rows)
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
     - not built; logic bench will print the cycle count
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
     - row ``startup_gate_settle``; the logic hold is not built yet (``signoff/pending``)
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
     - Every start asserts SETTLE for the full hold with VTUNE at 1.65 V. The logic is not
       built yet; the rule stands in its description.
     - not built; ``signoff/pending`` (logic rows)
