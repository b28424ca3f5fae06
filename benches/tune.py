"""Tuning curves of the eight bands, each VTUNE step settled before it is read."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from refosc import bench, measure

STEPS = np.round(np.arange(0.3, 3.0001, 0.1), 2)
FIRST = 1.2e-6
KNEE = 0.7
STEP_BELOW = 0.9e-6
STEP_ABOVE = 0.35e-6
SETTLE_DELAY = 0.12e-6
READ = 0.05e-6
EDGE = 2e-9
SETTLED = 0.010
PROBES = {
    "tankp": "v(tankp)",
    "tankn": "v(tankn)",
    "glp": "v(xdut.xcore.xtank.glp)",
    "gln": "v(xdut.xcore.xtank.gln)",
    "ghp": "v(xdut.xcore.xtank.ghp)",
    "ghn": "v(xdut.xcore.xtank.ghn)",
    "vbl": "v(xdut.xcore.vbl)",
    "vbh": "v(xdut.xcore.vbh)",
    "vtune": "v(vtune)",
    "idd": "i(vdd)",
    "iddl": "i(vddl)",
}
GATES = {"glp": "vbl", "gln": "vbl", "ghp": "vbh", "ghn": "vbh"}


def schedule():
    """Start of each VTUNE step and the window that reads it."""
    # Steps below the knee get longer, because there the tracking capacitors move the gates
    # while the DC bias stays at ground, and the settle switches must take the difference out.
    lengths = np.where(STEPS[1:] <= KNEE, STEP_BELOW, STEP_ABOVE)
    starts = np.concatenate(([0.0], FIRST + np.concatenate(([0.0], np.cumsum(lengths[:-1])))))
    ends = np.concatenate((starts[1:], [starts[-1] + lengths[-1]]))
    return np.round(starts, 12), np.round(ends, 12)


def band_deck(code, vddl):
    starts, ends = schedule()

    # VTUNE staircase and SETTLE pulses, released for the read window of each step
    vtune = [f"0 {STEPS[0]}"]
    settle = [f"0 {vddl}"]
    for k in range(len(STEPS)):
        if k:
            vtune += [f"{starts[k]:.4e} {STEPS[k - 1]}", f"{starts[k] + EDGE:.4e} {STEPS[k]}"]
            # Above the knee the tracking capacitors carry the gates with the bias, so SETTLE
            # waits until they have and then trims the rest, instead of fighting them.
            delay = SETTLE_DELAY if STEPS[k] > KNEE else 0.0
            settle += [f"{starts[k] + delay:.4e} 0", f"{starts[k] + delay + EDGE:.4e} {vddl}"]
        release = ends[k] - READ - 2 * EDGE
        settle += [f"{release:.4e} {vddl}", f"{release + EDGE:.4e} 0"]
    stop = ends[-1]
    probes = " ".join(PROBES.values())

    return f"""
.param code = {code}
.param vtune = "pwl({' '.join(vtune)})"
VS s 0 pwl({' '.join(settle)})
IKICK tankp tankn pwl(0 0 1n 50u 2n 0)
.control
set num_threads=1
save {probes}
tran 10p {stop:.4e} 0 150p
wrdata band{code}.txt {probes}
rusage time totiter traniter tranpoints
.endc
"""


def read_band(folder, code, vdd, vddl):
    """Frequency, gate error, oxide voltage, amplitude, low bias and supply power at each step of one band."""
    wave = measure.read_wrdata(os.path.join(folder, f"band{code}", f"band{code}.txt"), list(PROBES))
    t = wave["time"]
    tank = wave["tankp"] - wave["tankn"]
    starts, ends = schedule()
    rows = []
    for k, target in enumerate(STEPS):
        window = (ends[k] - READ, ends[k])
        freq = measure.frequency(t, tank, *window)
        bias = {name: measure.whole_cycle_average(t, wave[name], tank, *window) for name in ("vbl", "vbh")}
        error = max(abs(measure.whole_cycle_average(t, wave[g], tank, *window) - bias[b]) for g, b in GATES.items())
        vtune = measure.time_average(t, wave["vtune"], *window)
        inside = (t >= starts[k]) & (t <= ends[k])
        oxide = max((wave["vtune"][inside] - wave[g][inside]).max() for g in GATES)
        read = (t >= window[0]) & (t <= window[1])
        amplitude = (tank[read].max() - tank[read].min()) / 2

        # supply power with SETTLE released, reference branch and output loads included
        power = -(vdd * measure.whole_cycle_average(t, wave["idd"], tank, *window)
                  + vddl * measure.whole_cycle_average(t, wave["iddl"], tank, *window))
        rows.append((target, vtune, freq, error, oxide, amplitude, bias["vbl"], power))
    return np.array(rows)


def main():
    env = bench.environment()
    folder = env["dir"]
    vdd = float(env["vdd"])
    vddl = float(env["vddl"])

    # run the eight bands
    decks = {f"band{code}": bench.deck(f"tune band {code}", band_deck(code, vddl)) for code in range(8)}
    logs = bench.run_all(folder, decks)
    curves = {code: read_band(folder, code, vdd, vddl) for code in range(8)}

    # per-band curves
    rising = 0
    slopes, middles, falls_low, falls_high = [], [], [], []
    for code, rows in curves.items():
        freq = rows[:, 2] / 1e6
        rising += int(np.sum(np.diff(freq) >= 0))
        slopes.append(-measure.fit_slope(rows[:, 0], freq, 1.65))
        at = {v: float(np.interp(v, rows[:, 0], freq)) for v in (1.0, 1.65, 2.3)}
        falls_low.append(at[1.0] - at[1.65])
        falls_high.append(at[1.65] - at[2.3])
        middle = (freq[0] + freq[-1]) / 2
        middles.append(float(np.interp(-middle, -freq, rows[:, 0])))
        for k, target in enumerate(rows[:, 0]):
            print(f"band {code} vtune {target:.2f} V: {freq[k]:.3f} MHz, gate error {rows[k, 3] * 1e3:.2f} mV, "
                  f"power {rows[k, 7] * 1e3:.3f} mW", file=sys.stderr)
        bench.print_figure(f"band{code}_f_top_mhz", freq[0], 3)
        bench.print_figure(f"band{code}_f_bottom_mhz", freq[-1], 3)

    # coverage and overlap
    top = measure.worst([rows[0, 2] for rows in curves.values()], "max") / 1e6
    bottom = measure.worst([rows[-1, 2] for rows in curves.values()], "min") / 1e6
    overlap = measure.worst([(curves[code + 1][0, 2] - curves[code][-1, 2]) / 1e6 for code in range(7)], "min")

    # settling and oxide
    errors = np.concatenate([rows[:, 3] for rows in curves.values()])
    oxide = measure.worst([rows[:, 4].max() for rows in curves.values()], "max")
    vtune_error = max(np.abs(rows[:, 1] - rows[:, 0]).max() for rows in curves.values())
    amplitudes = np.concatenate([rows[:, 5] for rows in curves.values()])

    # largest supply power and where it falls
    powers = np.array([rows[:, 7] for rows in curves.values()])
    power_max = measure.worst(powers.ravel(), "max")
    power_code, power_step = np.unravel_index(np.argmax(powers), powers.shape)

    bench.print_figure("rising_steps", rising, 0)
    bench.print_figure("f_top_mhz", top, 3)
    bench.print_figure("f_bottom_mhz", bottom, 3)
    bench.print_figure("overlap_min_mhz", overlap, 3)
    bench.print_figure("slope_165_min_mhz_per_v", measure.worst(slopes, "min"), 3)
    bench.print_figure("vtune_middle_min_v", measure.worst(middles, "min"), 3)
    bench.print_figure("vtune_middle_max_v", measure.worst(middles, "max"), 3)
    bench.print_figure("settle_error_max_mv", errors.max() * 1e3, 2)
    bench.print_figure("unsettled_points", int(np.sum(errors > SETTLED)), 0)
    bench.print_figure("vtune_step_error_max_mv", vtune_error * 1e3, 2)
    bench.print_figure("oxide_max_v", oxide, 3)
    bench.print_figure("fall_below_165_min_mhz", measure.worst(falls_low, "min"), 3)
    bench.print_figure("fall_above_165_min_mhz", measure.worst(falls_high, "min"), 3)
    bench.print_figure("amplitude_min_v", amplitudes.min(), 3)
    bench.print_figure("amplitude_max_v", amplitudes.max(), 3)
    bench.print_figure("vbl_low_mv", curves[0][0, 6] * 1e3, 1)
    bench.print_figure("vbl_high_v", curves[0][-1, 6], 3)
    bench.print_figure("power_max_mw", power_max * 1e3, 3)
    bench.print_figure("power_max_band", power_code, 0)
    bench.print_figure("power_max_vtune_v", STEPS[power_step], 2)
    bench.print_counts(logs.values())


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
