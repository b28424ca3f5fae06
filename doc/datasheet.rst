refosc datasheet
================

refosc is a tunable LC reference oscillator for the tuner of a digital satellite receiver,
drawn on IHP SG13G2. With a 30 nH differential coil off chip it tunes from 237.5 to 307.2 MHz
in eight overlapping bands, and its phase noise at 10 kHz offset is estimated at -90 dBc/Hz or
better over the whole band. It runs from 3.0 to 3.6 V over -20 to 85 C and drives the input of
a divide-by-8 prescaler. The frequency falls as VTUNE rises, and each band's curve is monotonic
from VTUNE 0.3 to 3.0 V, so you can close a PLL around it with the band code held.

.. code-block:: text

    IREF 200 uA --> [refosc_tail] --TAIL--> [refosc_gm] ==TANKP/TANKN== 30 nH coil, off chip
                    |   ^ VTUNE, EN[2:0]          ||
               VBL, VBH, VMID           [refosc_tank] <-- VTUNE, BAND[2:0], SETTLE (VDDL logic)
                    |                             ||
                    +------------------> [refosc_buffer] --> OUTP/OUTN --> prescaler

The core (refosc_gm, refosc_tail and refosc_tank) is drawn and extracted. The buffer
(refosc_buffer) is still a schematic. The calibration logic refosc_cal picks the band code at
power-up, and a Verilog-A model of the oscillator, fitted at each corner from block runs of the
drawn cells, carries the calibration runs that are too long for transistors.

Ports and supplies
------------------

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - analog supply, and the well of every varactor
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - supply of the logic that drives BAND[2:0] and SETTLE
   * - VSS
     - ground
     -
     -
   * - IREF
     - input
     - 200 uA
     - reference current, sunk by the tail mirror
   * - VTUNE
     - input
     - 0.3 to 3.0 V
     - tuning voltage, no DC load
   * - BAND[2:0]
     - input
     - VDDL logic
     - band code, 0 is the highest band
   * - SETTLE
     - input
     - VDDL logic
     - shorts each varactor bias resistor while asserted
   * - TANKP, TANKN
     - inout
     -
     - to the off-chip coil
   * - OUTP, OUTN
     - output
     - at least 0.4 Vpp differential
     - to the prescaler

.. list-table:: Supplies and external parts, as the benches apply them
   :header-rows: 1

   * - Item
     - Value
   * - VDD, VDDL
     - 3.3 V and 1.2 V typical. VDDL moves with VDD at the corners (1.08 V at 3.0 V,
       1.32 V at 3.6 V).
   * - Supply power
     - 12.913 mW at typical (3.3 V, 27 C) at band 7 and VTUNE 3.0 V, the largest over every band
       and VTUNE step (tune bench), and 11.16 mW at band 3 and VTUNE 1.65 V (osc bench), reference
       branch and output loads included. Bands 3 to 7 exceed 12 mW above a VTUNE that falls from
       2.8 V in band 3 to 1.7 V in band 7, so the power row is not met. At band 3 and VTUNE
       1.65 V the osc bench gives 9.06 mW at slow and 13.34 mW at fast (sign-off run, below).
   * - IREF source
     - 200 uA with 1 Mohm and 1 pF to VDD
   * - VTUNE source
     - 1 kohm
   * - BAND[2:0] and SETTLE sources
     - 200 ohm, VDDL levels
   * - Coil
     - 30 nH differential in series with 0.85 ohm (Q of 60 at 270 MHz), 0.3 pF a side to
       ground for pad, bond wire and board
   * - Load on OUTP and OUTN
     - 150 fF and 10 kohm a side

Using the oscillator
--------------------

Apply VDD, VDDL and IREF together, with SETTLE asserted. SETTLE shorts the 14 Mohm bias
resistor of each varactor gate, so the gates reach their biases within microseconds instead of
about a millisecond. The oscillator reaches 90% of its final amplitude about 0.32 us after the
start of a 100 ns supply ramp at every corner, and at the end of a 4 us start-up run the gates
are within 0.36 mV of their biases. The calibration logic holds SETTLE for 512 cycles of its
27 MHz clock (19 us) after reset and at every start, and for 32 cycles after every band change,
as the Band calibration logic page sets out. If you drive SETTLE and the band code yourself,
hold SETTLE at least as long.

Choose the band code with VTUNE at 1.65 V. A band step is about 0.9 pF differential, which is
10.7 MHz near 270 MHz, and adjacent bands overlap by at least 6.3 MHz at every corner, so every
frequency in the reference band lies in at least one band with VTUNE inside 0.3 to 3.0 V. The
calibration logic searches the band code for 270 MHz by counting the prescaler output against
a 27 MHz reference clock and keeps the nearer of the last two codes. It takes 2106 to 2171
cycles (78 to 80 us). The calibrated VTUNE at 270 MHz then lies between 1.42 and 1.98 V on the
model and between 1.48 and 2.10 V on transistors over the three corners (Calibration, below).

Keep VTUNE within 0.3 to 3.0 V. Each varactor's oxide sees VTUNE less its gate voltage, which
stays within 3.34 V over that range at every corner.

Performance
-----------

The figures in the table below come from ``signoff run signoff/refosc.toml`` on a clean clone
of commit 910791a (the sign-off run below). That run simulates refosc_gm, refosc_tail and
refosc_tank from their extracted layout and refosc_buffer from its schematic, so signoff labels
these rows "on the schematic". The last three rows come from ``signoff run`` on each cell's
own configuration in the same clean clone, which simulates the extracted cell alone, and each
of those configurations also passes DRC and LVS. The corners are those of the specification:

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - VDDL
     - Temperature
     - Resistors and capacitors
   * - typ
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs
   * - fast
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs

In the Netlists column, "extracted core" means the extracted refosc_gm, refosc_tail and
refosc_tank with the schematic refosc_buffer. The model rows come from the model bench, which
compares the Verilog-A model with that extracted core, and the logic rows from the logic and
flow benches, which run no corner.

.. list-table:: Rows of the specification and of the project
   :header-rows: 1
   :widths: 18 16 22 10 16 18

   * - Row
     - Limit
     - Worst figure
     - At
     - Netlists
     - Status
   * - phase_noise (estimate at 10 kHz)
     - at most -88 dBc/Hz
     - -90.26 dBc/Hz (band 0, VTUNE 1.65 V)
     - fast
     - extracted core
     - met
   * - phase_noise_stretch
     - at most -93 dBc/Hz
     - -90.26 dBc/Hz
     - fast
     - extracted core
     - missed, a stretch row that gates nothing
   * - tuning_monotonic
     - 0 steps that do not fall
     - 0
     - every corner
     - extracted core
     - met
   * - coverage_top
     - at least 307.2 MHz
     - 309.65 MHz
     - slow
     - extracted core
     - met
   * - coverage_bottom
     - at most 237.5 MHz
     - 232.50 MHz
     - fast
     - extracted core
     - met
   * - band_overlap
     - at least 3 MHz
     - 6.335 MHz
     - slow
     - extracted core
     - met
   * - band_overlap_stretch
     - at least 5 MHz
     - 6.335 MHz
     - slow
     - extracted core
     - met (stretch)
   * - startup
     - at most 2.0 us
     - 0.318 us
     - fast
     - extracted core
     - met
   * - buffer_swing
     - at least 0.4 Vpp
     - 2.41 Vpp
     - slow
     - extracted core
     - met
   * - power
     - at most 12 mW over every band and VTUNE step, at typ only
     - 12.913 mW at band 7, VTUNE 3.0 V (11.16 mW at band 3, VTUNE 1.65 V)
     - typ
     - extracted core
     - not met, pending
   * - function_typ
     - 237.5 to 307.2 MHz
     - 268.07 to 268.32 MHz over 8 mismatch samples
     - typ
     - extracted core
     - met
   * - function
     - 237.5 to 307.2 MHz
     - 261.93 MHz / 275.02 MHz
     - slow / fast
     - extracted core
     - met
   * - model_agreement
     - at most 1%
     - 0.747% (band 1); 0.930% (band 0) with the transistors settled (make settled)
     - fast
     - model against extracted core
     - met
   * - calibration_model
     - 1.0 to 2.3 V
     - 1.424 / 1.889 / 1.977 V (bands 3 / 2 / 3)
     - typ / slow / fast
     - model
     - met
   * - calibration_transistors
     - 1.0 to 2.3 V
     - 1.483 / 1.932 / 2.102 V
     - typ / slow / fast
     - extracted core
     - met
   * - calibration_rule_transistors (project)
     - 1.0 to 2.3 V
     - 1.483 / 1.932 / 1.125 V (bands 3 / 2 / 4)
     - typ / slow / fast
     - extracted core
     - met
   * - logic_bench
     - 0 failed checks
     - 0 of 80
     - no corner
     - RTL around an SV oscillator model
     - met
   * - logic_reset
     - 0 unknown outputs
     - 0
     - no corner
     - RTL
     - met
   * - logic_setup_slack
     - at least 0 ns
     - 21.861 ns
     - slow
     - routed logic
     - met
   * - logic_hold_slack
     - at least 0 ns
     - 0.114 ns
     - fast
     - routed logic
     - met
   * - logic_route
     - 0 violations
     - 0
     - one route
     - routed logic
     - met
   * - varactor_oxide (project)
     - at most 3.6 V
     - 3.338 V
     - typ
     - extracted core
     - met
   * - amplitude_window (project)
     - 2.45 to 3.1 V
     - 2.7555 to 2.7618 V over 8 mismatch samples
     - typ
     - extracted core
     - met
   * - tune_settled (project)
     - 0 points off their bias by more than 10 mV
     - 119 points, up to 13.65 mV
     - slow
     - extracted core
     - not met, pending
   * - overstress (project)
     - at most 3.6 V
     - 3.638 V
     - fast
     - extracted core
     - not met, pending
   * - startup_gate_settle (project)
     - at most 10 mV
     - 0.36 mV
     - slow
     - extracted core
     - met
   * - gm_negative_conductance (refosc_gm)
     - at least 2.0 mS
     - 3.56 mS
     - fast
     - extracted refosc_gm
     - met
   * - tail_current (refosc_tail)
     - 1.7 to 2.3 mA
     - 1.87 mA / 2.11 mA
     - slow / fast
     - extracted refosc_tail
     - met
   * - tank_capacitance (refosc_tank)
     - 8.5 to 11.5 pF
     - 10.60 pF / 9.20 pF
     - slow / fast
     - extracted refosc_tank
     - met

The power row reads the tune bench's supply power over every band and VTUNE step. VBL and
VBH draw 0.71 mA through their bias resistors at VTUNE 3.0 V, and each band code adds about
62 uA of tail current. The power row and the two project rows not met are listed with their
reasons and recorded attempts in the Design failures page. At 3.6 V, every device between a
rail and a node that the tank or a VTUNE step moves outside the rails sees 20 to 40 mV more
than the supply, so overstress reads 3.638 V. With SETTLE closed, the gates load VBL and VBH
through their bias resistors, so gate and bias settle together and the shortest tuning steps
are read 10 to 13.65 mV off their bias (119 points at slow, 10 at typ and 2 at fast).

Tuning
------

.. figure:: tuning_curves.png

   Frequency against VTUNE of the eight bands at the three corners, with the limits of the
   reference band (tune bench, sign-off run of commit 910791a on a clean clone, extracted
   core). Each point is read at the end of a 0.1 V step, after a SETTLE pulse.

The tuning gain below is the slope of those curves, taken over the neighbouring points 0.1 V
on each side (1.6 and 1.7 V for 1.65 V). It is generated by ``doc/plots.py`` from the same run.

.. include:: kv_table.rst

The gain is lowest in the first steps above 0.3 V, below the knee where the low slice's bias is
held at ground, and falls to 0.4 MHz/V between 0.3 and 0.4 V in band 7 at slow. It is highest
between 1.8 and 2.3 V, up to 17.5 MHz/V in band 0 at fast (single 0.1 V steps of the same
run). The phase-noise bench reads the gain at 10 kHz from a 50 mV VTUNE step and prints it at
each corner's worst point, which is band 0 at 1.65 V at typ and fast: -11.5 MHz/V at typ and
-12.1 at fast (the same run), 17 and 25% below the slope of the settled curve at that point
(-13.8 and -16.2 MHz/V over 1.6 to 1.7 V). The cause of the difference has not been traced,
so allow for both figures when you design the loop.

Phase noise
-----------

ngspice has no periodic noise analysis and its devices are silent in transient, so every
phase-noise figure here is an estimate. The pn bench adds Leeson's term, taken from .noise of
the extracted core opened at the gm pair's gates and from the loaded tank Q, to the modulation
terms of the tail current, VTUNE and the varactor gates.

.. figure:: pn_vtune.png

   Phase-noise estimate at 10 kHz offset against VTUNE for every band and corner, with the
   -88 dBc/Hz limit (pn bench, sign-off run of commit 910791a on a clean clone, extracted
   core).

The worst point is band 0 at VTUNE 1.65 V at the fast corner (309.4 MHz), where the terms are:

.. list-table:: Terms of the worst estimate (band 0, VTUNE 1.65 V, fast, sign-off run)
   :header-rows: 1

   * - Term
     - dBc/Hz
   * - tank, with the flicker corner of the devices (429 kHz)
     - -93.6
   * - tail current
     - -94.0
   * - varactor gates
     - -100.6
   * - VTUNE, from a 1 kohm source
     - -108.4
   * - total
     - -90.3

Start-up
--------

.. figure:: startup.png

   Envelope of the differential tank voltage from the start of a 100 ns supply ramp, band 7 at
   VTUNE 3.0 V (the lowest tank Q), with SETTLE asserted and t90 marked (startup bench,
   sign-off run of commit 910791a on a clean clone, extracted core).

Calibration
-----------

The calibration is checked on the model, because a run of 80 us on transistors at every corner
is too long for CI. The model bench fits ``model/refosc.va`` at each corner from block runs of
the drawn cells, compares it with the transistors at VTUNE 1.65 V in every band, runs
refosc_cal around it in ngspice through Icarus (d_cosim) with a divide-by-8 prescaler and the
27 MHz reference through 200 ohm and 0.5 pF, and reads the chosen band's curve on the model.
It also applies the logic's rule to the transistors' own frequencies at 1.65 V, which gives
the band that the logic would keep on the circuit, and steps each of the two bands (one where
they agree) on transistors around its model curve scaled to the transistors' frequency at
1.65 V. The figures in the first table come from that bench in the sign-off run, with the
extracted core, where the transistors are read over 0.15 to 0.25 us after the kick.

.. list-table:: Calibration at each corner (model bench, sign-off run)
   :header-rows: 1

   * - Corner
     - Worst model error at 1.65 V
     - Band kept on the model
     - VTUNE at 270 MHz, model
     - VTUNE at 270 MHz, transistors
     - Band kept on transistors, its VTUNE at 270 MHz
     - Reset to done
   * - typ
     - 0.414% (band 1)
     - 3
     - 1.424 V
     - 1.483 V
     - 3, 1.483 V
     - 78.0 us
   * - slow
     - 0.292% (band 0)
     - 2
     - 1.889 V
     - 1.932 V
     - 2, 1.932 V
     - 80.4 us
   * - fast
     - 0.747% (band 1)
     - 3
     - 1.977 V
     - 2.102 V
     - 4, 1.125 V
     - 80.4 us

The transistors' frequency is still moving at 0.25 us, as VMID, the bank's off-bias, and other
bias nodes settle. ``make settled`` reruns the bench with the transistors read over 1.5 to
1.6 us, outside CI for its CPU time. Those runs, on commit 910791a with the extracted core,
give:

.. list-table:: Calibration with the transistors settled (make settled, outside CI)
   :header-rows: 1

   * - Corner
     - Worst model error at 1.65 V
     - VTUNE at 270 MHz, transistors, band kept on the model
     - Band kept on transistors, its VTUNE at 270 MHz
   * - typ
     - 0.537% (band 0)
     - 1.491 V (band 3)
     - 3, 1.491 V
   * - slow
     - 0.320% (band 0)
     - 1.936 V (band 2)
     - 2, 1.936 V
   * - fast
     - 0.930% (band 0)
     - 2.127 V (band 3)
     - 4, 1.149 V

In the sign-off run the model reads low in every band except band 7 at slow, most in bands 0
and 1, where the fixed tank capacitance is smallest. At the fast corner that error is enough to
move the final compare, so on the circuit the logic keeps band 4, whose 270 MHz point
(1.125 V) lies 0.125 V above the 1.0 V floor of the window. On transistors the model's band
falls by 9.8 to 11.9 MHz/V at the calibrated point (sign-off run), so each 0.1 V of VTUNE is
about 1 MHz; band 4 at the fast corner falls by 7.2 MHz/V near 1.2 V.

The logic's own testbench (``benches/logic.py``, no corners) passes all 80 of its checks and
its reset test finds no unknown output. The stock OpenROAD flow routes it (508 cells after
synthesis) with no violation, and the routed design has 21.861 ns of setup slack at the slow
corner and 0.114 ns of hold slack at the fast corner with a 5% derate (``benches/flow.py``, no
corners), both in the sign-off run.

Supply pushing
--------------

The frequency moves with VDD because the varactor wells sit at VDD, and the tank common mode
and amplitude move with it. The osc bench was run outside CI at the typical process and
temperature with VDD at 3.0, 3.3 and 3.6 V and VDDL moving with it, by the commands in the
table below (``make pushing`` reruns them). The 3.3 V run reproduces the sign-off run's
268.22 MHz.

.. include:: pushing_table.rst

The pushing is a DC figure. At 10 kHz the varactor gates are held by their coupling and
tracking capacitors rather than by their bias resistors, so the pushing there can differ, and
it has not been simulated. If it equals the DC figure of 2.2 MHz/V, supply noise of 82 nV per
root hertz at 10 kHz adds a term of -98 dBc/Hz, 10 dB below the limit. Note that the power at
3.6 V (12.6 mW at tt, 27 C) is above the 12 mW of the power row, which binds at 3.3 V only.

Changes from the published design
---------------------------------

refosc follows the reference oscillator of van der Tang and Kasperkovitz ("A Low-Phase-Noise
Reference Oscillator with Integrated pMOS Varactors for Digital Satellite Receivers", IEEE
JSSC, 2000). Its Section IV describes a bipolar cross-coupled pair behind emitter followers,
with the tank and its pMOS varactors coupled to the pair by on-chip capacitors and the varactor
curve placed by a reference voltage. The changes below carry it to SG13G2.

Complementary sg13_hv core
   The bipolar pair is replaced by a complementary cross-coupled pair of sg13_hv devices
   (NMOS 160/2 um, PMOS 240/1 um). npn13G2 breaks down near 1.6 V, and an NMOS-only pair with
   the tank centred on the supply would overstress the 3.3 V devices. The core is DC-coupled to
   the coil, which shorts its drains at DC, so the pair cannot latch. The long NMOS pair keeps
   its flicker noise low. The tail is a degenerated NMOS mirror from IREF, scaled with the band
   code from 1.99 mA at band 0 to 2.42 mA at band 7 (typical), so the amplitude stays between
   2.56 and 3.02 V peak differential in every band and corner.

Coupled varactor and its bias
   The varactors are inversion-mode sg13_hv_pmos with the gate on the tank, source and drain on
   VTUNE and the well at VDD. The published test chip tied the well to source and drain, which
   gave a non-monotonic curve, and its Section VI proposes the well at the supply. Each gate is
   coupled to its tank line by a cap_cmim and biased through 14 Mohm of rhigh, as the paper
   couples its tank and sets the curve with its reference voltage. The first circuit biased a
   single slice from a replica sg13_hv_pmos, so that the middle of its curve followed the
   varactor's own threshold. That curve had one steep inversion step in the middle of the
   range (36.5 MHz/V), and its phase noise was -81.1 dBc/Hz at the fast corner. The revision
   splits each side into a low and a high slice with staggered biases VBL and VBH from
   refosc_tail. Both are fixed below a knee near 0.65 V and follow VTUNE at about 0.35 V/V
   above it, so the two inversion steps join into one curve over 0.3 to 3.0 V and the low
   slice's oxide stays within 3.6 V at VTUNE 3.0 V. A tracking capacitor from each gate's
   settle network to VTUNE moves the gates with fast VTUNE steps too. The replica is gone,
   because the onset of inversion follows the corners by itself while the replica followed the
   resistor corner.

Band bank
   The published chip covered 225 to 310 MHz with its varactor alone, and its Section VI
   notes that more tuning range is needed to cope with process spread. A 3-bit binary cap_cmim
   bank of 0.9 pF differential a step now absorbs the
   process spread, so the eight bands span 225.9 to 315.5 MHz at typical and still cover
   237.5 to 307.2 MHz at the slow and fast corners. An off bit's plates are held at VMID
   (VDD/2) through 500 kohm to keep every switch's oxide and junction within VDD. Four level
   shifters take BAND[2:0] and SETTLE from VDDL logic.

Calibration
   The published oscillator has no band code, and the double-loop tuning system steers it
   through its tuning voltage alone. refosc picks its band at power-up with refosc_cal, which
   holds VTUNE at 1.65 V, counts the prescaler output against a 27 MHz reference and searches
   the band code for 270 MHz. Because each band falls by only 3.0 to 7.6 MHz from VTUNE 1.0 to
   1.65 V and 4.4 to 10.8 MHz from 1.65 to 2.3 V, the search ends by comparing the chosen code
   with the next one and keeps the nearer, and the logic re-pins the varactor gates after every
   band change, because a band step moves the tank's common mode onto the floating gates.

The output stage is also new. The published chip drove 50 ohm test equipment from an
open-collector pair, while refosc_buffer is a pair of NMOS source followers that drive the
prescaler's 150 fF and 10 kohm a side.

Layout
------

The pictures are drawn by ``layout/picture.py`` (``make pictures``) from the GDS that
``make layout`` writes.

.. figure:: layout_refosc_gm.png

   refosc_gm, the cross-coupled pair (2,223 um2).

.. figure:: layout_refosc_tail.png

   refosc_tail, the tail mirror and the varactor biases (32,147 um2).

.. figure:: layout_refosc_tank.png

   refosc_tank, the varactors, coupling and tracking capacitors and the band bank
   (366,430 um2).

Regenerating this page's figures
--------------------------------

``make plots`` draws the three plots and the tuning gain table from the run that
``signoff run signoff/refosc.toml`` leaves in ``build/signoff/refosc``. The plots and the
table in this page were drawn by ``doc/plots.py`` from the run folder of the clean clone, with
``--label`` naming that run. ``make pushing`` reruns the three supply runs one after another
and rewrites the supply pushing tables.
