Band calibration logic
======================

``refosc_cal`` (``rtl/refosc_cal.sv``) picks the band code at power-up. It counts the
divide-by-8 prescaler output against the 27 MHz reference with VTUNE held at 1.65 V, and
binary-searches the code for 270 MHz. It runs on the sg13g2 standard cells at VDDL.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - 27 MHz reference clock
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flops
   * - start
     - input
     - a rising edge runs the calibration again
   * - clk_div
     - input
     - prescaler output, oscillator frequency over 8
   * - band[2:0]
     - output
     - band code, 0 is the highest band
   * - settle
     - output
     - shorts the varactor bias resistors while asserted
   * - done
     - output
     - the code is final
   * - fail
     - output
     - no count, no handshake, or a count at either end of the counter

Sequence
--------

After reset the logic asserts ``settle`` and holds it for 512 ``clk_ref`` cycles (19 us),
releases it, and waits 32 cycles before the first count. The hold covers the slew of the
varactor gates after the supply ramp, which lifts them through the coupling capacitors. At the
end of the 4 us start-up bench the gates are within 0.4 mV of their biases at every corner
with SETTLE still asserted (``signoff run``, extracted cells).

Every code change asserts ``settle`` again for 32 cycles, releases it, and waits 32 cycles
before the next window, and so does the final step back to the lower code before ``done``
rises. A band step moves the tail current and so the tank's common mode, which couples onto the
floating gates through the coupling capacitors and relaxes only through the 14 Mohm bias
resistors. Without the second hold, band 2 read 276.09 and 274.80 MHz on the model in its two
visits of a run (276.57 MHz with SETTLE held), band 3 read 265.40 and 264.32 MHz (266.40 MHz),
and the logic kept band 2 where band 3 was nearer 270 MHz (model bench at typical, Design
failures). The path into the failure code is the one band change that is not re-pinned,
because a failed run has no count to protect.

Every ``start`` repeats the 512-cycle hold, with VTUNE already at 1.65 V, before the first
window. A recalibration that skips it counts with the gates still displaced by the last VTUNE
step and picks a code several MHz off.

A run takes 2104 to 2171 ``clk_ref`` cycles (78 to 80 us) from the release of reset to
``done``, the longer runs ending with a step back (logic bench, three corners' tables).

Counting
--------

The window is 256 ``clk_ref`` cycles, which gives 320 counts at 270 MHz (0.84 MHz a count).
The 10-bit counter runs in the ``clk_div`` domain, saturates at 1023, and is cleared
asynchronously from ``clk_ref`` while the window is closed. The window reaches ``clk_div``
through two flops. The count is read in ``clk_ref`` only after the ``clk_div`` side's enable,
synchronised back, has fallen. ``fail`` is set if that enable never rose during the window or
has not fallen within 8 cycles, and on a count of 0 or 1023. A failed run ends with band 3 and
``done`` asserted.

Search
------

From the MSB down, each bit is set and kept when the count is at least 320, which gives the
largest code at or above 270 MHz. The logic then measures that code and the next one up and
keeps the one whose count is nearer 320 (the lower code on a tie). The band sits on the first
trial code (4) during the start-up hold, so the hold also covers that switch.

Each band falls by only 3.0 to 7.6 MHz between VTUNE 1.0 and 1.65 V and by 4.4 to 10.8 MHz
between 1.65 and 2.3 V over the three corners (tune bench in ``signoff run``, extracted cells),
against half a band step of 5 to 7 MHz near 270 MHz, so the calibrated VTUNE
stays within 1.0 to 2.3 V only because the final compare picks the nearer band. The rows
``calibration_model`` and ``calibration_transistors`` of the model bench judge it at every
corner for the band that the logic keeps on the model. The model reads up to 0.75% low (0.93%
with the transistors settled, Design review, finding 34), which
is enough to move the final compare: at the fast corner the transistors' own frequencies at
1.65 V give 326.6 counts in band 3 and 314.8 in band 4 (model bench, sign-off run of commit
910791a on a clean clone, extracted core), so on the circuit the logic would keep
band 4 where on the model it keeps band 3. The bench therefore applies the same rule to the
transistors' frequencies and confirms that band on transistors as well, and the project row
``calibration_rule_transistors`` judges it (Design review, finding 32).

Verification
------------

``benches/logic.py`` runs two Icarus testbenches around an SV model of the oscillator whose
frequency per code is a table for each corner (``benches/logic/osc_table.svh``, written by
``benches/logic/table.py`` from the model bench's frequencies). The self-checking bench
prints ``failures``. Its cases are the three corners' tables, a restart right after a VTUNE
step that displaced the gates, every band above and every band below 270 MHz, a dead
oscillator from reset and after a good run, counts of 0 and 1023, counts of 319 and 320 at
each step of the search with the slowest ``clk_div``, and a reset and a start during a window.
The reset test fails on any output that is unknown once reset is applied, including runs
with unknown or undriven inputs and a stopped clock, and prints ``reset_unknowns``.

The model bench runs the same RTL through ngspice's ``d_cosim`` with Icarus around the
Verilog-A model, a divide-by-8 prescaler and a 27 MHz reference through 200 ohm and 0.5 pF.

``benches/flow.py`` takes the logic through the kit's stock OpenROAD flow with the slow and
fast corners and a 5% derate (``flow/``), and times the routed design at each corner alone.
