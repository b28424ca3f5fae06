"""Phase-noise estimate at 10 kHz: Leeson from .noise of the opened core, plus modulation terms."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from refosc import bench, measure

OFFSET = 1e4
POINTS = [(code, vtune) for code in range(8) for vtune in (0.3, 1.65, 3.0)]
TAIL_STEP = 60e-6
VTUNE_STEP = 0.05
GATE_CHARGE = 3e-12
GATES = ("xdut.xcore.xtank.gp", "xdut.xcore.xtank.gn")
TAIL = "xdut.xcore.tail"
PROBES = {"tankp": "v(tankp)", "tankn": "v(tankn)", "gp": f"v({GATES[0]})", "gn": f"v({GATES[1]})", "vtune": "v(vtune)"}

# transient schedule: settle, base read, then one perturbation a window (seconds)
RELEASE = 0.30e-6
EDGE = 2e-9
WINDOWS = {
    "base": (0.33e-6, 0.38e-6),
    "tail_up": (0.45e-6, 0.50e-6),
    "tail_down": (0.57e-6, 0.62e-6),
    "vtune_up": (0.66e-6, 0.71e-6),
    "vtune_down": (0.75e-6, 0.80e-6),
    "gate_up": (0.84e-6, 0.89e-6),
    "gate_down": (0.93e-6, 0.98e-6),
}
STOP = 0.98e-6


def steps(levels):
    """A PWL of (time, level) steps with 2 ns edges, starting from the first level at 0."""
    points = [f"0 {levels[0][1]:.6g}"]
    for (time, level), (_, previous) in zip(levels[1:], levels[:-1]):
        points += [f"{time:.4e} {previous:.6g}", f"{time + EDGE:.4e} {level:.6g}"]
    return "pwl(" + " ".join(points) + ")"


def transient_deck(code, vtune, vddl):
    """Carrier, and frequency steps for the tail, VTUNE and gate perturbations."""
    start = {name: window[1] for name, window in zip(list(WINDOWS)[1:], list(WINDOWS.values()))}
    vt = steps([(0, vtune), (start["vtune_up"], vtune + VTUNE_STEP), (start["vtune_down"], vtune - VTUNE_STEP),
                (start["gate_up"], vtune)])
    tail = steps([(0, 0), (start["tail_up"], TAIL_STEP), (start["tail_down"], -TAIL_STEP), (start["vtune_up"], 0)])
    pulse = GATE_CHARGE / 10e-9
    gate = steps([(0, 0), (start["gate_up"], pulse), (start["gate_up"] + 10e-9, 0),
                  (start["gate_down"], -2 * pulse), (start["gate_down"] + 10e-9, 0)])
    settle = steps([(0, vddl), (RELEASE, 0)])
    probes = " ".join(PROBES.values())
    return f"""
.param code = {code}
.param vtune = "{vt}"
VS s 0 {settle}
IKICK tankp tankn pwl(0 0 1n 50u 2n 0)
ITAIL {TAIL} 0 {tail}
IGP 0 {GATES[0]} {gate}
IGN 0 {GATES[1]} {gate}
.control
set num_threads=1
save {probes}
tran 10p {STOP:.4e} 0 100p
wrdata carrier.txt {probes}
rusage tranpoints
.endc
"""


def opened_levels(folder):
    """refosc_core with the gm pair's gate pins brought out instead of tied to the tank."""
    core = open(os.path.join(bench.ROOT, "spice", "refosc_core.sp")).read()
    core = re.sub(r"^\.subckt refosc_core (.*)$", r".subckt refosc_core_open \1 GATEP GATEN", core, flags=re.I | re.M)
    core = re.sub(r"^Xgm TANKP TANKN TANKN TANKP ", "Xgm TANKP TANKN GATEP GATEN ", core, flags=re.M)
    core = core.replace(".ends refosc_core", ".ends refosc_core_open")
    if "Xgm TANKP TANKN GATEP GATEN " not in core:
        raise bench.BenchError("could not open the core's gm instance")
    path = os.path.join(folder, "opened.sp")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(core)
    return path


def opened_deck(code, vtune, f0):
    """Tank impedance and noise factor at f0 with the cross-coupling opened."""
    return f"""
.param top = 0
.param code = {code}
.param vtune = {vtune}
VS s 0 0
Xcore tankp tankn vtune band0 band1 band2 settle iref vdd vddl 0 gatep gaten refosc_core_open
Xbuffer tankp tankn outp outn iref vdd 0 refosc_buffer
Xwires outp outn 0 refosc_wires
* gates held at the tank's own DC level and grounded for AC
LGP tankp gatep 1
LGN tankn gaten 1
CGP gatep 0 1u
CGN gaten 0 1u
IAC tankn tankp dc 0 ac 1
.option sparse
.control
set num_threads=1
op
ac lin 2001 {0.85 * f0:.6e} {1.15 * f0:.6e}
wrdata impedance.txt vr(tankp,tankn) vi(tankp,tankn)
noise v(tankp,tankn) IAC lin 1 {f0:.6e} {f0:.6e}
let sv0 = onoise_spectrum^2
echo "sv0 = $&sv0"
.endc
"""


def closed_deck(code, vtune):
    """Low-offset noise of the closed circuit: the core's differential current, VTUNE and a gate."""
    return f"""
.param code = {code}
.param vtune = {vtune}
.param coil_noisy = 0
VS s 0 0
IAC tankn tankp dc 0 ac 1
.option sparse
.control
set num_threads=1
op
ac lin 1 {OFFSET} {OFFSET}
let zlow = mag(v(tankp,tankn))
echo "zlow = $&zlow"
noise v(tankp,tankn) IAC lin 1 {OFFSET} {OFFSET}
let svlow = onoise_spectrum^2
echo "svlow = $&svlow"
noise v(vtune) IAC lin 1 {OFFSET} {OFFSET}
let sv = onoise_spectrum^2
echo "sv = $&sv"
noise v({GATES[0]}) IAC lin 1 {OFFSET} {OFFSET}
let sb = onoise_spectrum^2
echo "sb = $&sb"
.endc
"""


def tail_deck():
    """Noise of the tail current alone, drain held at its working voltage."""
    return f"""
.param oscillator = 0
.param iref_ac = 1
Xtail iref tail vb vmid vdd 0 refosc_tail
VSENSE tail hold 0
VHOLD hold 0 0.9
HSENSE sense 0 VSENSE 1
RSENSE sense 0 1
.option sparse
.control
set num_threads=1
op
noise v(sense) IREF lin 1 {OFFSET} {OFFSET}
let si = onoise_spectrum^2
echo "si = $&si"
.endc
"""


def echoed(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if not match:
        raise bench.BenchError(f"{name} missing from the log")
    return float(match.group(1))


def solver_checked(log):
    if "Using SPARSE" not in log or "KLU" in log:
        raise bench.BenchError("noise run did not use the Sparse solver")


def carrier(folder):
    """f0, amplitude and the frequency steps of one transient."""
    wave = measure.read_wrdata(os.path.join(folder, "carrier.txt"), list(PROBES))
    t = wave["time"]
    tank = wave["tankp"] - wave["tankn"]
    freq = {name: measure.frequency(t, tank, *window) for name, window in WINDOWS.items()}
    base = WINDOWS["base"]
    inside = (t >= base[0]) & (t <= base[1])
    amplitude = (tank[inside].max() - tank[inside].min()) / 2
    gate = {name: np.mean([measure.time_average(t, wave[g], *WINDOWS[name]) for g in ("gp", "gn")]) for name in ("gate_up", "gate_down")}
    ki = (freq["tail_up"] - freq["tail_down"]) / (2 * TAIL_STEP)
    kv = (freq["vtune_up"] - freq["vtune_down"]) / (2 * VTUNE_STEP)
    kb = (freq["gate_up"] - freq["gate_down"]) / (gate["gate_up"] - gate["gate_down"])
    return freq["base"], amplitude, ki, kv, kb


def tank(folder, f0, sv0, temperature):
    """Rp and QL at resonance of the opened core, and F from its noise at f0."""
    z = measure.read_wrdata(os.path.join(folder, "impedance.txt"), ["real", "imag"])
    freq, zc = z["time"], z["real"] + 1j * z["imag"]
    phase = np.unwrap(np.angle(zc))
    crossing = measure.crossings(freq, phase, 0.0, "fall")
    if len(crossing) != 1:
        raise bench.BenchError(f"{len(crossing)} resonances of the opened tank in the window")
    f_res = crossing[0]
    rp = float(np.interp(f_res, freq, np.abs(zc)))
    ql = f_res / 2 * abs(measure.fit_slope(freq, phase, f_res))
    kt4 = 4 * measure.BOLTZMANN * (temperature + 273.15)

    # a white current 4kT F/Rp across the tank gives Sv(f0) = 4kT F/Rp |Z(f0)|^2
    z0 = float(np.interp(f0, freq, np.abs(zc)))
    factor = sv0 * rp / (kt4 * z0 ** 2)
    return f_res, rp, ql, factor, kt4


def main():
    env = bench.environment()
    folder = env["dir"]
    vddl, temperature = float(env["vddl"]), float(env["temp"])
    opened = opened_levels(folder)

    # carriers and frequency steps
    decks = {f"carrier_{code}_{vtune}": bench.deck(f"pn carrier band {code} vtune {vtune}", transient_deck(code, vtune, vddl)) for code, vtune in POINTS}
    decks["tail_noise"] = bench.deck("pn tail noise", tail_deck())
    for code, vtune in POINTS:
        decks[f"closed_{code}_{vtune}"] = bench.deck(f"pn closed core band {code} vtune {vtune}", closed_deck(code, vtune))
    logs = bench.run_all(folder, decks)
    points = sum(bench.time_points(logs[f"carrier_{code}_{vtune}"]) for code, vtune in POINTS)
    closed = {point: logs[f"closed_{point[0]}_{point[1]}"] for point in POINTS}
    solver_checked(logs["tail_noise"])
    si = echoed(logs["tail_noise"], "si")
    carriers = {point: carrier(os.path.join(folder, f"carrier_{point[0]}_{point[1]}")) for point in POINTS}

    # opened core around each carrier
    decks = {}
    for (code, vtune), (f0, *_rest) in carriers.items():
        decks[f"opened_{code}_{vtune}"] = bench.deck(f"pn opened core band {code} vtune {vtune}", opened_deck(code, vtune, f0), [opened])
    logs = bench.run_all(folder, decks)

    # estimate at each point
    results = []
    for (code, vtune), (f0, amplitude, ki, kv, kb) in carriers.items():
        name = f"opened_{code}_{vtune}"
        log = logs[name]
        solver_checked(log)
        f_res, rp, ql, factor, kt4 = tank(os.path.join(folder, name), f0, echoed(log, "sv0"), temperature)
        low = closed[(code, vtune)]
        solver_checked(low)
        si_low = echoed(low, "svlow") / echoed(low, "zlow") ** 2
        corner = OFFSET * si_low / (factor * kt4 / rp)
        sv, sb = echoed(low, "sv"), echoed(low, "sb")
        terms = measure.leeson(f0, OFFSET, amplitude, rp, ql, factor, corner, temperature + 273.15,
                               [("tail", ki, si), ("vtune", kv, sv), ("gate", kb, sb)])
        results.append((terms["total"], code, vtune, f0, amplitude, rp, ql, factor, corner, ki, kv, kb, sv, sb, terms))
        print(f"band {code} vtune {vtune} V: f0 {f0 / 1e6:.2f} MHz, estimate {terms['total']:.2f} dBc/Hz "
              f"(Leeson {terms['leeson']:.1f}, tail {terms['tail']:.1f}, vtune {terms['vtune']:.1f}, gate {terms['gate']:.1f})", file=sys.stderr)

    # worst point and its terms, all estimates
    worst = max(results, key=lambda row: row[0])
    total, code, vtune, f0, amplitude, rp, ql, factor, corner, ki, kv, kb, sv, sb, terms = worst
    print("estimate: Leeson from .noise of the opened core plus modulation terms; not a periodic noise analysis", file=sys.stderr)
    bench.print_figure("pn10k_dbc", total, 2)
    bench.print_figure("worst_band", code, 0)
    bench.print_figure("worst_vtune_v", vtune, 2)
    bench.print_figure("estimate_leeson_white_dbc", terms["leeson_white"], 2)
    bench.print_figure("estimate_leeson_flicker_dbc", terms["leeson"], 2)
    bench.print_figure("estimate_tail_dbc", terms["tail"], 2)
    bench.print_figure("estimate_vtune_dbc", terms["vtune"], 2)
    bench.print_figure("estimate_gate_dbc", terms["gate"], 2)
    bench.print_figure("f0_mhz", f0 / 1e6, 3)
    bench.print_figure("amplitude_v", amplitude, 3)
    bench.print_figure("rp_ohm", rp, 1)
    bench.print_figure("ql", ql, 2)
    bench.print_figure("noise_factor", factor, 3)
    bench.print_figure("flicker_corner_khz", corner / 1e3, 2)
    bench.print_figure("ki_mhz_per_ma", ki / 1e9, 4)
    bench.print_figure("kv_mhz_per_v", kv / 1e6, 3)
    bench.print_figure("kb_mhz_per_v", kb / 1e6, 3)
    bench.print_figure("si_pa2_per_hz", si * 1e24, 4)
    bench.print_figure("sv_nv2_per_hz", sv * 1e18, 4)
    bench.print_figure("sb_nv2_per_hz", sb * 1e18, 4)
    bench.print_figure("tran_points", points, 0)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError) as error:
        print(f"pn: {error}", file=sys.stderr)
        sys.exit(1)
