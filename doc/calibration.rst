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
the varactor gates after the supply ramp, which lifts them through the coupling capacitors.
At the end of the 4 us start-up bench the gates are within 0.4 mV of their biases at every
corner, with SETTLE still asserted (the start-up waveforms of ``signoff run`` on the
revised core, with the three drawn cells extracted, averaged over whole cycles).

The calibration holds VTUNE at 1.65 V, above the knee of the bias tracking, where the tracking
capacitors carry the gates with VTUNE. The tune bench prints the smallest fall of any band's curve
between VTUNE 1.0 and 1.65 V and between 1.65 and 2.3 V (3.4 and 4.7 MHz at typical, 2.9 and
4.4 MHz at slow, in the lowest bands, ``signoff run``). Near 270 MHz a band step is about
10.7 MHz, so the calibrated VTUNE stays within 1.0 to 2.3 V only if the chosen band falls by
at least half a step plus one count (6.2 MHz) on each side of 1.65 V. That is not shown yet,
and the calibration rows on the model will judge it.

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
