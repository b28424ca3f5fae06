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
  VDD) replace the paper's pMOS varactors. Each side has two varactor slices, each coupled to
  the tank by its own cap_cmim and biased through its own resistor. The two biases are
  staggered and follow VTUNE, so the two curves join into one that tunes over the whole
  0.3 to 3.0 V range;
- a 3-bit cap_cmim band bank absorbs process spread;
- a degenerated NMOS tail mirror, scaled with the band code, sets the core current from a
  200 uA reference, and source followers drive the divide-by-8 prescaler.

```
 IREF 200 uA --> [refosc_tail] --TAIL--> [refosc_gm] ==TANKP/TANKN== 30 nH coil, off chip
                 |   ^ VTUNE, EN[2:0]          ||
            VBL, VBH, VMID           [refosc_tank] <-- VTUNE, BAND[2:0], SETTLE (VDDL logic)
                 |                             ||
                 +------------------> [refosc_buffer] --> OUTP/OUTN --> prescaler
```

## Results

The figures below come from `signoff run signoff/refosc.toml` in `.ci/run` on a clean clone
of commit 910791a (called the sign-off run below), which simulates refosc_gm, refosc_tail and
refosc_tank from their extracted layout and refosc_buffer from its schematic. signoff prints
these rows as "on the schematic" because one cell is still a schematic. The corners are those
of the specification (typical: tt, 3.3 V, 27 C; slow: ss, 3.0 V, -20 C; fast: ff, 3.6 V,
85 C).

| Row | Limit | Worst figure | At | Typical | Status |
|---|---|---|---|---|---|
| phase_noise (estimate) | at most -88 dBc/Hz | -90.26 dBc/Hz | fast | -92.43 dBc/Hz | met |
| tuning_monotonic | 0 steps that do not fall | 0 | every corner | 0 | met |
| coverage_top | at least 307.2 MHz | 309.65 MHz | slow | 315.47 MHz | met |
| coverage_bottom | at most 237.5 MHz | 232.50 MHz | fast | 225.88 MHz | met |
| band_overlap | at least 3 MHz | 6.335 MHz | slow | 7.865 MHz | met |
| startup | at most 2.0 us | 0.318 us | fast | 0.312 us | met |
| buffer_swing | at least 0.4 Vpp | 2.41 Vpp | slow | 2.91 Vpp | met |
| power | at most 12 mW over every band and VTUNE step | 12.913 mW at band 7, VTUNE 3.0 V (tune bench) | typ | 12.913 mW (11.16 mW at band 3, VTUNE 1.65 V, osc bench) | not met |
| function_typ | 237.5 to 307.2 MHz | 268.07 to 268.32 MHz over 8 mismatch samples | typ | 268.22 MHz | met |
| function | 237.5 to 307.2 MHz | 261.93 / 275.02 MHz | slow / fast | 268.22 MHz | met |
| model_agreement (model against transistors) | at most 1% | 0.747% | fast | 0.414% | met |
| calibration_model (model) | 1.0 to 2.3 V | 1.424 / 1.889 / 1.977 V | typ / slow / fast | 1.424 V | met |
| calibration_transistors | 1.0 to 2.3 V | 1.483 / 1.932 / 2.102 V | typ / slow / fast | 1.483 V | met |
| calibration_rule_transistors (project) | 1.0 to 2.3 V | 1.483 / 1.932 / 1.125 V (bands 3 / 2 / 4) | typ / slow / fast | 1.483 V | met |
| logic_bench (RTL) | 0 failed checks | 0 of 80 | no corner | | met |
| logic_reset (RTL) | 0 unknown outputs | 0 | no corner | | met |
| logic_setup_slack (routed logic) | at least 0 ns | 21.861 ns | slow | | met |
| logic_hold_slack (routed logic) | at least 0 ns | 0.114 ns | fast | | met |
| logic_route (routed logic) | 0 violations | 0 | | | met |
| varactor_oxide (project) | at most 3.6 V | 3.338 V | typ | 3.338 V | met |
| amplitude_window (project) | 2.45 to 3.1 V | 2.7555 to 2.7618 V over 8 mismatch samples | typ | 2.758 V | met |
| tune_settled (project) | 0 points off their bias by more than 10 mV | 119 points, up to 13.65 mV | slow | 10 points | not met |
| overstress (project) | at most 3.6 V | 3.638 V | fast | 3.334 V | not met |
| startup_gate_settle (project) | at most 10 mV | 0.36 mV | slow | 0.18 mV | met |

The power row reads the tune bench's largest supply power over every band and VTUNE step.
Bands 3 to 7 exceed 12 mW at typical above a VTUNE that falls from 2.8 V in band 3 to 1.7 V
in band 7 (12.913 mW at band 7, VTUNE 3.0 V; 9.744 mW at band 0, VTUNE 0.3 V, the least),
so the row is not met. VBL and VBH draw 0.71 mA through their bias resistors at VTUNE 3.0 V
(DC sweep of the refosc_tail schematic, run by hand), and each band code adds about 62 uA of
tail current. Four attempts are recorded in the Design failures page. Each met the limit but
broke or worsened a row that holds now, so none is built.

The model rows read the transistors over 0.15 to 0.25 us after the kick. Read over 1.5 to
1.6 us instead (`make settled`, outside CI, on commit 910791a, extracted core), the worst model
error is 0.537 / 0.320 / 0.930% at typ / slow / fast, and the transistors' 270 MHz points are
1.491 / 1.936 / 2.127 V for the model's band and 1.149 V for band 4 at fast (Design review,
finding 34). The stretch rows are printed and gate nothing: phase_noise_stretch (-93 dBc/Hz)
is missed at the fast corner and band_overlap_stretch (5 MHz) is met. Everything not met is
listed with its reason in `signoff/pending`, which `make check` prints.

The cells' own configurations hold one row each on the extracted cell alone (`signoff run`
on each in the same `.ci/run`; each ends in SIGNOFF PASS, and refosc_tank's planted layout
fault is caught by LVS):

| Configuration | Row | Limit | typ / slow / fast |
|---|---|---|---|
| signoff/refosc_gm.toml | gm_negative_conductance, pair at 270 MHz with a 2 mA tail | at least 2.0 mS | 3.87 / 4.12 / 3.56 mS |
| signoff/refosc_tail.toml | tail_current at band 0 | 1.7 to 2.3 mA | 1.99 / 1.87 / 2.11 mA |
| signoff/refosc_tank.toml | tank_capacitance at 270 MHz, band 3, VTUNE 1.65 V | 8.5 to 11.5 pF | 9.89 / 10.60 / 9.20 pF |

The phase-noise figure is an estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. At the worst point (band 0, VTUNE 1.65 V, fast corner)
its terms are -93.6 dBc/Hz for the tank with the device flicker corner, -94.0 dBc/Hz for the
tail current, -100.6 dBc/Hz for the varactor gates and -108.4 dBc/Hz for VTUNE (sign-off
run). The first circuit gave -81.1 dBc/Hz there.

The blocks' benches were also run once at six crossings of the ranges, outside CI. The
results, with the command of each run, are in `doc/crossings.rst`; the rows missed there are
listed in `signoff/pending`, except the power read at the 3.6 V crossing x1 (13.823 mW,
tune bench in `make crossings`, extracted core), because the specification sets the power
limit at the typical corner only.

## Getting started

You need `signoff` (the project's sign-off tool), ngspice 45 with its XSPICE code models and
Icarus's ivlng library, OpenVAF, Icarus Verilog, Yosys (with read_slang built in), OpenROAD,
Magic and KLayout on the PATH, the stock OpenROAD flow under `$FLOW_HOME` (it needs GNU time
and Python's yaml module), and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do
everything, set-up included:

    make osc      # the whole oscillator at the typical corner, with its eight mismatch samples
    make check    # unit tests, layouts, signoff run on each configuration, and the open items

Both create `build/venv` with the pinned numpy and scipy of `requirements.txt` and draw the
layouts first. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. CI
runs `.ci/run`, which installs what it needs and then calls `make check`. `make crossings`
reruns the crossing corners and rewrites `doc/crossings.rst`, and `make settled` runs the model
bench with settled transistor runs at each corner; neither is part of `make check`.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | supply of the logic inputs |
| VSS | ground | | |
| IREF | input | 200 uA | reference current, sunk by the tail mirror |
| VTUNE | input | 0.3 to 3.0 V | frequency falls as VTUNE rises; no DC load |
| BAND[2:0] | input | VDDL logic | band code, 0 is the highest band |
| SETTLE | input | VDDL logic | shorts each varactor bias resistor while asserted |
| TANKP, TANKN | inout | | to the off-chip coil |
| OUTP, OUTN | output | | to the prescaler, 150 fF and 10 kohm a side |

## Design

The figures in this section come from the sign-off run unless another run is named.

### Core

The core is DC-coupled to the coil, which shorts its drains at DC, so the complementary pair
cannot latch. The NMOS pair is 160/2 um, because its flicker current falls with the square of
the length at a fixed current and it carried 77% of the core's differential flicker in the
first circuit. The PMOS pair stays at 240/1 um, because a 2 um PMOS runs near its fT at
300 MHz. The tail runs at 1.99 mA at band 0 and rises by about 62 uA a band code to 2.42 mA at band 7
(typical, tail bench), so the tank amplitude stays between 2.56 and 3.02 V peak differential
over every band, step and corner of the tune bench. The core is current-limited, and the
amplitude window is what lets the low varactor slice invert at VTUNE 0.3 V while its oxide
stays within 3.6 V at 3.0 V.

The reference diode has 1600 um2 of gate and only 0.1 V of degeneration, so its noise voltage
is small; the tail legs are degenerated by 0.3 V, so the gate-to-current gain is near 1/R.
The tail current noise at 10 kHz is 1.2e-21 A2/Hz at typical, band 0 (pn bench), against
2.3e-21 A2/Hz at 1.2 mA before.

### Varactors and their bias

Each side has a low slice and a high slice of 220 fingers of 10/0.5 um. The low slice's
coupling capacitor is five times its largest capacitance, so its gate swings nearly as far as
the tank and reaches the inversion onset (about -1.25 V at VTUNE 0.3 V, because the well at
VDD lifts the threshold) with its bias near ground. Each gate reaches its bias through
14 Mohm of rhigh, and a settle switch behind 5 kohm and 8 pF shorts that resistor while
SETTLE is asserted. The switch sits behind the network because the gate swings below ground
and would turn an off switch on.

refosc_tail makes the two biases. VBL is a 3 kohm rppd resistor to ground and VBH a 4 kohm one
fed 225 uA from a PMOS mirror, so VBL is at ground and VBH about 0.9 V at low VTUNE. Above a
knee near 0.65 V, an NMOS transconductor whose gate is VTUNE (it draws no DC current from the
loop filter) adds a mirrored current to both, and they rise by about 0.35 V per volt, so the
low slice's oxide stays within 3.6 V at VTUNE 3.0 V. A tracking capacitor from each settle
network's node to VTUNE moves the gate with VTUNE by the same 0.35 V/V at every frequency below
the network's corner, so a fast VTUNE move cannot overstress the oxide either, and the tuning
gain at 10 kHz equals the DC slope above the knee. The replica PMOS of the first circuit is
gone: the onset follows the corners by itself, while the replica's source followed the
resistor corner.

### Band bank and logic inputs

The band bank has three binary bits of unit cap_cmim plates, 0.9 pF differential a step, each
with a series switch and two shunts twice as wide as before. An off bit's plates are held at
VMID (VDD/2 from an rhigh divider) through 500 kohm. Four ratioed level shifters take
BAND[2:0] and SETTLE from VDDL logic levels to VDD; the band bits also switch the tail legs.

### Layout

refosc_gm, refosc_tail and refosc_tank are drawn, each by one Magic Tcl script in `layout/`
that uses the kit's device generators, with its sizes set at the top. `make layout` writes
the GDS under `build/layout`, extracts each cell with `signoff extract`, and runs
`layout/merge.py`, which merges parallel fingers into one instance with `m`, joins chains of
resistor segments whose dropped heads are under 2% of the resistance, and moves couplings
under 1 fF to ground. The benches simulate that netlist, which signoff checks against the
schematic. Pictures: `doc/layout_refosc_gm.png`, `doc/layout_refosc_tail.png` and
`doc/layout_refosc_tank.png` (`make pictures`). The tank lines' TopMetal2 strips are 5.2 um
apart, because the kit's space for TopMetal2 lines wider than 5 um over runs of more than
50 um (TM2.bR, 5.0 um) applies between them, although the strips join into one shape and the
kit's KLayout deck measures that rule only between separate shapes.

| Cell | Matching | Area |
|---|---|---|
| refosc_gm | each pair common-centroid (A B B A) with a dummy at each end; tank lines symmetric on TopMetal1 | 2,223 um2 |
| refosc_tail | reference, tail, legs and bias sink in one array of 10/4 um unit fingers, point-symmetric, dummies at both ends; PMOS mirrors interdigitated | 32,147 um2 |
| refosc_tank | each slice's P and N varactors interdigitated A B B A in five rows, dummies at the ends; every capacitor an array of unit cells mirrored about the centre; tank lines symmetric on TopMetal2 | 366,430 um2 |

refosc_core stays the SPICE level that joins the three cells, with the estimated wire loads of
the nets between them in `spice/wires.sp`. The buffer stays a schematic with its own.

Netlists are in `spice/`, one block a file. Benches are in `benches/`. The coil, pads and
prescaler load are bench parts in `benches/coil.sp`.

### Behavioural model

`model/refosc.va` is the oscillator as OpenVAF compiles it: the two tank lines, each with its
own charge to ground and a capacitance between them for every band code, the two varactor
slices on each line with their coupling capacitors, and each gate's bias network as separate
elements (5 kohm, the shunt and tracking capacitors, 14 Mohm and the settle switch to a bias
that follows VTUNE). The varactor's capacitance against gate voltage is a smooth step whose
terms move with VTUNE as quadratics. The core is a differential current and charge, each a
polynomial of the tank voltage, for every band code, with a common mode that it pulls the
lines to. Band and settle inputs use smooth thresholds at VDDL/2, so the model runs under the
calibration logic. Nothing is a table, because OpenVAF has no table look-up.

The model bench fits every parameter at the corner that it runs at, from block runs of the
drawn cells: the tank at 270 MHz with its lines driven apart and together over their DC level
and band, each slice's gate swept through its bias at three VTUNE levels, the replica's
biases against VTUNE, and the gm pair with the tail driven by a 270 MHz sine at 11 levels,
each line loaded to ground as the tank loads it. The core's current, charge and common mode
are fitted to that run's describing functions (the fundamental's in-phase and quadrature
parts and the mean common mode). No parameter comes from a run of the whole oscillator.

### Calibration logic

`rtl/refosc_cal.sv` picks the band code at power-up: it holds SETTLE for 512 cycles of the
27 MHz reference, counts the divide-by-8 prescaler over 256-cycle windows with VTUNE at
1.65 V, binary-searches the code for 270 MHz and keeps the nearer of the last two codes.
Every code change re-asserts SETTLE for 32 cycles. The Band calibration logic page gives its ports,
sequence, counting and checks. The logic goes through the kit's stock OpenROAD flow with
`flow/config.mk` and `flow/constraint.sdc` (508 cells after synthesis in the sign-off run).

## Benches

Every deck and command bench includes `benches/harness.sp`, which holds the supplies, the
reference current (200 uA through 1 Mohm and 1 pF), VTUNE through 1 kohm, the band code and
SETTLE through 200 ohm, the device under test, the coil and the prescaler loads. Each bench
sets only its own stimulus, kick and probes, and prints ngspice's count of time points.

| Bench | What it runs, at each corner | Rows |
|---|---|---|
| osc | whole oscillator from its operating point, band 3, VTUNE 1.65 V, 2 us | function_typ and amplitude_window (with 8 mismatch samples), function |
| startup | whole oscillator from a 100 ns supply ramp, band 7, VTUNE 3.0 V, SETTLE held, seeded tank noise sized for the corner's temperature and band 7's tank resistance, 4 us | startup, startup_gate_settle |
| buffer | band 0 at VTUNE 0.3 V and band 7 at 3.0 V, each 1.2 us from a small kick | buffer_swing |
| tune | eight bands, VTUNE 0.3 to 3.0 V in 0.1 V steps (0.9 us below the knee, 0.35 us above), 12.85 us a band, four runs at a time; the supply power is averaged over the read window of each step | tuning_monotonic, coverage_top, coverage_bottom, band_overlap, tune_settled, varactor_oxide, power |
| pn | 24 points (eight bands at VTUNE 0.3, 1.65 and 3.0 V): a 1.42 us transient each for f0 and the gains, .ac and .noise of the core opened at the gm pair's gate pins, .noise of the closed core, and .noise of the tail in each band | phase_noise |
| stress | bands 0 and 7 at VTUNE 0.3 and 3.0 V and across 10 ns VTUNE steps between them, 2.6 us | overstress |
| model | block runs of the tank, the replica biases and the driven gm pair; the fit; the model and the transistors at VTUNE 1.65 V in every band, 0.25 us each at a 50 ps step; the calibration logic around the model through d_cosim (Icarus) with a divide-by-8 prescaler and the 27 MHz reference through 200 ohm and 0.5 pF, 82 us; the chosen band's curve on the model; the band that the logic's rule keeps for the transistors' own mid-tune frequencies; each of the two bands (one when they agree) on transistors at two settled VTUNE steps, 0.15 V either side of its model curve scaled to the transistors' frequency at 1.65 V | model_agreement, calibration_model, calibration_transistors, calibration_rule_transistors |
| logic | Icarus testbench of refosc_cal around an SV oscillator model with a table for each corner, and the reset test (no corners) | logic_bench, logic_reset |
| flow | the stock OpenROAD flow on ihp-sg13g2 to a routed design, then OpenSTA on it at the slow and fast corners, each alone, with a 5% derate (no corners) | logic_setup_slack, logic_hold_slack, logic_route |
| gm, tail, tank | one cell alone, .ac or .op | the three cell configurations' rows |

The phase-noise estimate is

    PN = 10 log10[ 2 F k T / Psig (f0 / (2 QL fm))^2 (1 + fc/fm) + (KI^2 SI + KV^2 SV)/(2 fm^2) + Sf/(2 fm^2) ]

with f0 and the amplitude from the transient, QL and Rp from the phase slope of the opened
core's impedance, F from its noise at f0, fc from the closed core's differential noise at
10 kHz with the coil's resistor silenced, KI and KV from frequency steps of the tail current
(60 uA) and VTUNE (50 mV) read after the amplitude has relaxed, and SI and SV from .noise at
10 kHz. The gate term Sf is the .noise of the four gates weighted by each slice's measured
frequency gain (a charge step on that slice's gates), less the shares of the tail current and
of VTUNE's source, which the KI and KV terms already count. The bench prints each term, the
gate noise split by cell, and the tail noise split by device, beside the total.

Mismatch is sampled (eight fixed seeds at the typical corner) on the osc bench, because the
frequency at band 3 depends on the matching of the varactor and coupling pairs (function_typ)
and the amplitude on the tail mirror's ratio and the gm pair (amplitude_window). The other
rows are judged without mismatch.

The benches run ngspice's trapezoidal integration with a 100 ps maximum step (150 ps in tune,
pn and stress). At 100 ps the first circuit read frequencies 0.24% low against a 20 ps run
(band 3 at VTUNE 1.65 V, typical, run once by hand), and the error grows with the square of the
step, so tune and pn read about 0.5% low; coverage_bottom therefore reads about 1.2 MHz
optimistic at the fast corner, against a margin of 5.0 MHz.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and
each must turn a passing row into a failing one at every corner where the row runs.

| Fault | Slip | Caught by |
|---|---|---|
| gm_gates_same_side | the gm pair's gate pins tied to their own tank lines instead of the opposite ones | startup |
| tank_missing_via | a missing TopVia2 on the fixed capacitor's TANKN plates | refosc_tank's LVS |
| cal_keeps_low_bit | the search keeps bit 0 whatever its count | logic_bench (18 failed checks) |
| tank_line_load_unit | the tank lines' wire load entered as 15 pF instead of 15 fF | calibration_model at every corner (-29.9 to -47.6 V), because the model fitted to the faulty blocks no longer reaches 270 MHz in any band |

## Run time

`.ci/run` on a clean clone of commit 910791a took 37 min 47 s on the 8-core machine, with
249.8 min of user and 4.8 min of system CPU time for the whole run (GNU time around `.ci/run`,
so set-up, Magic, Netgen, the flow, Icarus and Python are counted as well). On a 2-core machine
that is about 127 min. This is above the budget of about 150 CPU minutes that the benches were
planned to. The CPU time of the same benches varies from run to run on this machine: a clean
clone of commit 272d270, which changes only documents and the reasons in `signoff/pending`,
gave the same figures in 45 min 2 s with 302.8 min of user and 5.2 min of system CPU time;
clean clones of commits d30ec9a and 34b3a2f ran the same transients with 168.7 and 155.9 CPU
minutes; and the osc deck run by hand took 41 to 50 s of CPU a run, alone or with 4, 8 or 16
copies at once. The transients of the 910791a run took 15.5 million time points (ngspice's own
counts, printed by each bench as `tran_points`): model 5.61 million, its
planted fault's reruns 5.55 million, tune 2.73 million, pn 0.92 million, osc 0.25 million, startup and stress
0.13 million each, buffer 0.08 million, and the start-up fault's runs 0.12 million. Of the model
bench's 1.85 million points a corner, 1.67 million are the 82 us calibration run on the model
at a 50 ps step, which the model runs at about 23,000 points a second. The stock flow takes
about 2 CPU minutes and the logic bench under a second. Each bench also prints ngspice's own
analysis time as `analysis_s`. ngspice times an analysis by the clock, and the sign-off runs
benches and corners side by side while each command bench runs up to four single-thread decks,
so those figures count the time that each run waited for a core, and the CPU time above is the
budget's measure. With the three cells extracted the osc bench runs at about 540 time points a
second on one thread against about 900 with every cell from its schematic (single runs by hand).

## Documents

- `doc/design_review.rst`: the findings of the design reviews, their fixes and the benches that
  cover them.
- `doc/failures.rst`: design failures met while designing, and the attempts on each limit
  still missed.
- `doc/crossings.rst`: the blocks' benches at the crossings of the ranges (generated).
- `doc/calibration.rst`: the band calibration logic, its sequence and its checks.
- `doc/datasheet.rst`: the datasheet, with its plots (`make plots`) and the supply pushing
  (`make pushing`), both outside CI.

The published paper is cited above by title and is not part of the repository.
