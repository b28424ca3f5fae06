# refosc: tunable LC reference oscillator on IHP SG13G2

refosc is the low-noise reference oscillator of the tuner in a digital satellite receiver. It
tunes from 237.5 to 307.2 MHz with an off-chip 30 nH coil, runs from 3.0 to 3.6 V over -20 to
85 C, and targets -88 dBc/Hz at 10 kHz offset. It follows the published bipolar reference
oscillator with integrated pMOS varactors (van der Tang and Kasperkovitz, "A Low-Phase-Noise
Reference Oscillator with Integrated pMOS Varactors for Digital Satellite Receivers", IEEE
JSSC, 2000), carried to the kit's 3.3 V devices:

- a complementary cross-coupled sg13_hv pair replaces the bipolar pair, because npn13G2 breaks
  down near 1.6 V and an NMOS-only core centred on the supply would overstress the devices;
- inversion-mode sg13_hv_pmos varactors (gate on the tank, source and drain on VTUNE, well at
  VDD) replace the paper's pMOS varactors. Each gate is coupled to the tank by a cap_cmim and
  biased from a replica of the varactor, so the tuning curve follows the varactor's threshold
  over corners;
- a 3-bit cap_cmim band bank absorbs process spread;
- an NMOS tail mirror with an RC filter on its gate sets the core current from a 200 uA
  reference, and source followers drive the divide-by-8 prescaler.

```
 IREF 200 uA --> [refosc_tail] --TAIL--> [refosc_gm] ==TANKP/TANKN== 30 nH coil, off chip
                      |                        ||
                 VB, VMID, NBIAS     [refosc_tank] <-- VTUNE, BAND[2:0], SETTLE (VDDL logic)
                      |                        ||
                      +---------------> [refosc_buffer] --> OUTP/OUTN --> prescaler
```

## Results

Every figure below comes from the schematic with estimated wire loads (no layout is drawn
yet), from the `signoff run signoff/refosc.toml` that `.ci/run` made on a clean clone of this
revision, unless the run column says otherwise. "Worst" is the worst of the typical, slow and
fast corners; the corners are those of the specification (typical: tt, 3.3 V, 27 C; slow: ss,
3.0 V, -20 C; fast: ff, 3.6 V, 85 C).

| Row | Limit | Worst figure | At | Typical | Status |
|---|---|---|---|---|---|
| function_typ | 237.5 to 307.2 MHz | 273.85 to 274.82 MHz over 8 mismatch samples | typ | 274.22 MHz | met |
| function | 237.5 to 307.2 MHz | 267.32 / 278.37 MHz | slow / fast | 274.22 MHz | met |
| power | at most 12 mW | 8.23 mW | typ | 8.23 mW | met |
| startup | at most 2.0 us | 0.456 us | slow | 0.428 us | met |
| buffer_swing | at least 0.4 Vpp | 2.55 Vpp | slow | 2.79 Vpp | met |
| coverage_top | at least 307.2 MHz | 314.76 MHz | slow | 324.24 MHz | met |
| coverage_bottom | at most 237.5 MHz | 231.86 MHz | fast | 224.67 MHz | met |
| band_overlap | at least 3 MHz | 13.64 MHz | slow | 16.25 MHz | met |
| tuning_monotonic | 0 steps that do not fall | 16 steps | slow | 12 steps | not met |
| phase_noise (estimate) | at most -88 dBc/Hz | -81.1 dBc/Hz | fast | -82.9 dBc/Hz | not met |
| model_agreement, calibration_model, calibration_transistors | | | | | model not built |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route | | | | | logic not built |
| tune_settled (project) | 0 points off VB by more than 10 mV | 0 (largest 6.3 mV) | slow | 0 | met |
| varactor_oxide (project) | at most 3.6 V | 3.39 V | fast | 3.27 V | met |
| startup_gate_settle (project) | at most 10 mV | 4.5 mV | slow | 3.5 mV | met |

The stretch rows are printed and gate nothing: phase_noise_stretch (-93 dBc/Hz) is missed, and
band_overlap_stretch (5 MHz) is met with 13.64 MHz. Everything not met, and everything not built yet, is listed with its
reason in `signoff/pending`, which `make check` prints.

The phase-noise figure is an estimate: Leeson's formula from .noise of the core, plus the
tail-current, VTUNE and varactor-gate modulation terms (see Benches). At the worst point
(band 0, VTUNE 1.65 V, fast corner) its terms are -91.3 dBc/Hz for the tank with device
flicker, -86.3 dBc/Hz for the tail current, -100.3 dBc/Hz for VTUNE and -83.5 dBc/Hz for the
varactor gates. At the typical corner it is -91 to -95 dBc/Hz at VTUNE 0.3 and 3.0 V in every
band, and -83 to -87 dBc/Hz at 1.65 V, where the varactor is steepest.

## Getting started

You need `signoff` (the project's sign-off tool) and ngspice 45 on the PATH, with the IHP
SG13G2 kit under `$PDK_ROOT`. Two commands do all the set-up:

    apt-get install -y make
    make setup

`make setup` creates `build/venv` with the pinned numpy and scipy of `requirements.txt`.

To run the whole oscillator at the typical corner (band 3, VTUNE 1.65 V, with its eight
mismatch samples), use

    make osc

To run every test, use

    make check

which runs the measurement tests, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its
reason. CI runs `.ci/run`, which installs what it needs and then calls `make check`.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | supply of the logic inputs |
| VSS | ground | | |
| IREF | input | 200 uA | reference current, sunk by the tail mirror |
| VTUNE | input | 0.3 to 3.0 V | frequency falls as VTUNE rises |
| BAND[2:0] | input | VDDL logic | band code, 0 is the highest band |
| SETTLE | input | VDDL logic | shorts each varactor bias resistor while asserted |
| TANKP, TANKN | inout | | to the off-chip coil |
| OUTP, OUTN | output | | to the prescaler, 150 fF and 10 kohm a side |

## Design

The figures in this section come from the schematic: amplitudes, the band step and the common
mode from single-corner transients run by hand outside CI, the rest from the clean-clone run
above.

The core is DC-coupled to the coil, which shorts its drains at DC, so the complementary pair
cannot latch. The tank's common mode sits one PMOS gate-source voltage below VDD, about 2.2 V.
The tail carries 1.2 mA, so the swing is current-limited (about 1.9 V peak differential in
band 7 and 3.0 V in band 0 at the typical corner). A larger tail makes the core
voltage-limited and drives the varactor gates far enough below ground to put more than 3.6 V
across their oxide.

Each varactor gate is coupled to its tank line by 48 pF and biased at VB through 14 Mohm of
rhigh. VB comes from a 400 um replica sg13_hv_pmos whose source sits at VMID (1.65 V, made
from IREF in rppd) and whose well is at VDD, and ROFF lifts it by about 0.3 V so that the
oxide stays within 3.6 V. The middle of each tuning curve therefore sits near 1.86 V at the
typical corner. A settle switch across each bias resistor, driven by SETTLE, lets the gates
reach VB with a time constant of about 0.5 us. The switch sits behind 2.5 kohm and 4 pF, because the gate itself
swings below ground and would turn an off switch on.

The band bank has three binary bits of cap_cmim pairs, 0.83 pF differential a step, each with
a series switch and two shunts. An off bit's plates are held at VMID through 500 kohm. Four
ratioed level shifters take BAND[2:0] and SETTLE from VDDL logic levels to VDD. They draw 4
to 10 uA each while their input is high and nothing from VDDL, which is carried as a port for
the calibration logic.

Netlists are in `spice/`, one block a file. `spice/wires.sp` holds the estimated wire loads
of the nets between blocks. Benches are in `benches/`. The coil, pads and prescaler load are
bench parts in `benches/coil.sp`.

## Benches

| Bench | What it runs, at each corner | Rows |
|---|---|---|
| osc | whole oscillator from its operating point, band 3, VTUNE 1.65 V, 2 us | function_typ (with 8 mismatch samples), function, power |
| startup | whole oscillator from a 100 ns supply ramp, band 7, VTUNE 3.0 V, SETTLE held, seeded tank noise, 4 us | startup, startup_gate_settle |
| buffer | band 0 at VTUNE 0.3 V and band 7 at 3.0 V, each 1.2 us from a small kick | buffer_swing |
| tune | eight bands, VTUNE 0.3 to 3.0 V in 0.1 V steps, 0.6 us a step with SETTLE pulsed in each, 17.7 us a band, four runs at a time | tuning_monotonic, coverage_top, coverage_bottom, band_overlap, tune_settled, varactor_oxide |
| pn | 24 points (eight bands at VTUNE 0.3, 1.65 and 3.0 V): one 0.98 us transient each, .ac and .noise of the core with its cross-coupling opened and of the closed core | phase_noise |

The measurements are Python (`python/refosc/measure.py`): frequency from a fit to the
interpolated zero crossings, time averages, envelope, t90 and the Leeson estimate. The tune
bench reads each step in its last 50 ns, after SETTLE has been released, and counts a point
as settled only when each gate's whole-cycle mean is within 10 mV of VB. The startup bench
applies the start-up rule: t90 counts only when the final mean amplitude clears 1.5 V peak
differential and the last 0.5 us is flat within 2%, and otherwise it prints the run length.

The phase noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. It is

    PN = 10 log10[ 2 F k T / Psig (f0 / (2 QL fm))^2 (1 + fc/fm) + (KI^2 SI + KV^2 SV + KB^2 SB) / (2 fm^2) ]

with f0 and the amplitude from the transient, QL and Rp from the phase slope of the opened
core's impedance, F from its noise at f0, fc from the closed core's differential noise at
10 kHz with the coil's resistor silenced, KI, KV and KB from frequency steps of the tail
current (5%), VTUNE (50 mV) and the gate voltage (a charge step), and SI, SV and SB from
.noise at 10 kHz. The pn bench prints each term beside the total. SB is read in the closed
core, so it also carries the tail noise that moves the tank's common mode.

## Run time

The first transistor bench, osc at the typical corner, ran 29,672 time points in 34.9 s
of transient analysis, 850 points a second on one thread, while four other ngspice runs shared
the 8-core machine (ngspice `rusage` on the osc deck of a clean-clone run, repeated by hand).
The whole `.ci/run` on a clean clone took 18 min 28 s on 8 cores (141 min of CPU), and its
transients wrote 5.85 million time points (the rows of every `wrdata` file under
`build/signoff/refosc/spec`, counted by hand after the run). The tune bench takes most of it:
24 runs of 17.7 us, four at a time in each corner.

The benches run ngspice's trapezoidal integration with a 100 ps maximum step (70 ps in osc and
buffer), which read the frequency 0.12% (70 ps) and 0.24% (100 ps) low against a 20 ps run
of the same circuit (band 3 at VTUNE 1.65 V, typical corner, run once by hand). The
tune and pn benches each run up to four single-thread ngspice processes at a time.

## Documents

- `doc/design_review.rst`: the findings of the design review, their fixes and the benches that
  cover them.
- `doc/failures.rst`: design failures met while designing, and the attempts on each limit
  still missed.
- `doc/calibration.rst`: rules for the calibration logic, which is not built yet.

The published paper is cited above by title and is not part of the repository.
