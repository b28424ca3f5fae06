Band calibration logic
======================

The calibration logic ``refosc_cal`` is not built yet. This page holds the rules that the
design review and the transistor benches placed on it, so that the logic is written to them.
Its rows (``logic_bench``, ``logic_reset`` and the three flow rows) and the model rows stand
in ``signoff/pending`` until it exists.

Sequence
--------

After reset the logic asserts ``settle`` and holds it for 512 ``clk_ref`` cycles (19 us at
27 MHz), releases it, and waits 32 cycles before the first count. The hold covers the slew of
the varactor gates after the supply ramp: in a start-up run on the schematic at the typical
corner, outside CI, the ramp lifted VB to about 1.5 V through the coupled gates. At the end of
the 4 us start-up bench the gates are within 4.5 mV of VB at every corner, with SETTLE still
asserted (schematic, clean-clone ``signoff run``).

Every ``start`` pulse repeats the same hold, with VTUNE already at 1.65 V, before the first
window opens. A recalibration that skips the hold counts with the gates still displaced by the
last VTUNE step, which coupled through the varactors, and picks a code several MHz off.

The logic bench checks both sequences: reset then calibration, and a calibration started
while the oscillator model's gate state is displaced, which must wait out the hold.

Counting
--------

The count window is 256 ``clk_ref`` cycles of the divide-by-8 prescaler output, 320 counts at
270 MHz. The counter runs in the ``clk_div`` domain and is cleared asynchronously from
``clk_ref`` while the window is closed. The count is read in ``clk_ref`` only after the
``clk_div`` side's enable, synchronised back, has fallen, and ``fail`` is set if that has not
happened within 8 ``clk_ref`` cycles. A zero count or a saturated counter (1023) also sets
``fail`` and leaves the band code at 3.
