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
TANK = "xdut.xcore.xtank"
TAIL = "xdut.xcore.tail"

# Each slice's gate with its settle-network node and the share of a charge step it takes, so
# that the step lands as it would settle and the gate does not drift through the 5 kohm.
SLICES = {
    "low": {"glp": ("xlp", 0.57), "gln": ("xln", 0.57)},
    "high": {"ghp": ("xhp", 0.56), "ghn": ("xhn", 0.56)},
}
GATES = [gate for slice_gates in SLICES.values() for gate in slice_gates]
PROBES = {"tankp": "v(tankp)", "tankn": "v(tankn)", "vtune": "v(vtune)"}
PROBES.update({gate: f"v({TANK}.{gate})" for gate in GATES})

# Transient schedule: settle, base read, then one perturbation a window, each read after the
# amplitude has relaxed (about 14 cycles at 230 MHz) from the step that starts it (seconds)
RELEASE = 0.45e-6
EDGE = 2e-9
DELAY = 0.06e-6
LENGTH = 0.05e-6
ORDER = ["tail_up", "tail_down", "vtune_up", "vtune_down", "low_up", "low_down", "high_up", "high_down"]
WINDOWS = {"base": (RELEASE + 0.02e-6, RELEASE + 0.02e-6 + LENGTH)}
for name in ORDER:
    begin = list(WINDOWS.values())[-1][1] + DELAY
    WINDOWS[name] = (begin, begin + LENGTH)
STOP = WINDOWS[ORDER[-1]][1]

# the harness's VTUNE source resistance, whose noise the VTUNE term counts
VTUNE_SOURCE = 1e3


def steps(levels):
    """A PWL of (time, level) steps with 2 ns edges, starting from the first level at 0."""
    points = [f"0 {levels[0][1]:.6g}"]
    for (time, level), (_, previous) in zip(levels[1:], levels[:-1]):
        points += [f"{time:.4e} {previous:.6g}", f"{time + EDGE:.4e} {level:.6g}"]
    return "pwl(" + " ".join(points) + ")"


def transient_deck(code, vtune, vddl):
    """Carrier, and frequency steps for the tail, VTUNE and the two slices' gate charge."""
    start = {name: WINDOWS[previous][1] for name, previous in zip(ORDER, ["base"] + ORDER[:-1])}
    vt = steps([(0, vtune), (start["vtune_up"], vtune + VTUNE_STEP), (start["vtune_down"], vtune - VTUNE_STEP),
                (start["low_up"], vtune)])
    tail = steps([(0, 0), (start["tail_up"], TAIL_STEP), (start["tail_down"], -TAIL_STEP), (start["vtune_up"], 0)])
    settle = steps([(0, vddl), (RELEASE, 0)])
    pulse = GATE_CHARGE / 10e-9
    lines = []
    for slice_name, gates in SLICES.items():
        up, down = start[f"{slice_name}_up"], start[f"{slice_name}_down"]
        for gate, (node, share) in gates.items():
            for target, part in ((gate, share), (node, 1 - share)):
                wave = steps([(0, 0), (up, pulse * part), (up + 10e-9, 0), (down, -2 * pulse * part), (down + 10e-9, 0)])
                lines.append(f"IQ{target} 0 {TANK}.{target} {wave}")
    injections = "\n".join(lines)
    probes = " ".join(PROBES.values())
    return f"""
.param code = {code}
.param vtune = "{vt}"
VS s 0 {settle}
IKICK tankp tankn pwl(0 0 1n 50u 2n 0)
ITAIL {TAIL} 0 {tail}
{injections}
.control
set num_threads=1
save {probes}
tran 10p {STOP:.4e} 0 150p
wrdata carrier.txt {probes}
rusage time tranpoints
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


def closed_deck(code, vtune, kb_low, kb_high):
    """Low-offset noise of the closed circuit: the core's differential current, VTUNE, and the
    gates weighted by their frequency gains, so that the last output is frequency noise in MHz."""
    weighted = (f"{kb_low / 2e6:.6e}*(v({TANK}.glp)+v({TANK}.gln))"
                f"+{kb_high / 2e6:.6e}*(v({TANK}.ghp)+v({TANK}.ghn))")
    return f"""
.param code = {code}
.param vtune = {vtune}
.param coil_noisy = 0
VS s 0 0
IAC tankn tankp dc 0 ac 1
ITAC {TAIL} 0 dc 0 ac 0
IVAC 0 vtune dc 0 ac 0
* frequency deviation in MHz, a probe that loads nothing
BGATE wgate 0 v = {weighted}
.option sparse
.control
set num_threads=1
op
ac lin 1 {OFFSET} {OFFSET}
let zlow = mag(v(tankp,tankn))
echo "zlow = $&zlow"
alter @IAC[acmag] = 0
alter @ITAC[acmag] = 1
ac lin 1 {OFFSET} {OFFSET}
let htail = mag(v(wgate))
echo "htail = $&htail"
alter @ITAC[acmag] = 0
alter @IVAC[acmag] = 1
ac lin 1 {OFFSET} {OFFSET}
let hvtune = mag(v(wgate))
echo "hvtune = $&hvtune"
alter @IVAC[acmag] = 0
alter @IAC[acmag] = 1
noise v(tankp,tankn) IAC lin 1 {OFFSET} {OFFSET}
let svlow = onoise_spectrum^2
echo "svlow = $&svlow"
noise v(vtune) IAC lin 1 {OFFSET} {OFFSET}
let sv = onoise_spectrum^2
echo "sv = $&sv"
noise v(wgate) IAC lin 1 {OFFSET} {OFFSET} 1
print all > gate_noise.txt
let sw = onoise_spectrum^2
echo "sw = $&sw"
.endc
"""


def tail_deck(code):
    """Noise of the tail current alone in one band, drain held at its working voltage."""
    bits = "\n".join(f"VEN{bit} en{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(3))
    return f"""
.param oscillator = 0
.param iref_ac = 1
VTT vtune 0 1.65
{bits}
Xtail iref tail vbl vbh vmid vtune en0 en1 en2 vdd 0 refosc_tail
VSENSE tail hold 0
VHOLD hold 0 0.9
HSENSE sense 0 VSENSE 1
RSENSE sense 0 1
.option sparse
.control
set num_threads=1
op
noise v(sense) IREF lin 1 {OFFSET} {OFFSET} 1
print all > tail_noise.txt
let si = onoise_spectrum^2
echo "si = $&si"
.endc
"""


def contributions(path):
    """Each noise source's share of a .noise output, by instance, from ngspice's summary.

    An entry whose name extends another entry's name by an underscore is a part of that
    device (its flicker or channel noise, say), so only the others are device totals."""
    with open(path) as handle:
        text = handle.read()
    values = {match.group(1): float(match.group(2)) ** 2
              for match in re.finditer(r"^(onoise_\S+)\s*=\s*(\S+)", text, re.M)}
    total = values.pop("onoise_spectrum", None)
    if not total:
        raise bench.BenchError(f"{path}: no onoise_spectrum")
    names = sorted(values)
    devices = {name: value for name, value in values.items()
               if not any(name.startswith(other + "_") for other in names if other != name)}
    if abs(sum(devices.values()) - total) > 0.02 * total:
        raise bench.BenchError(f"{path}: device shares add up to {sum(devices.values()) / total:.3f} of the total")
    shares = {}
    for name, value in devices.items():
        instance = re.sub(r"^onoise_[a-z]?\.?", "", name)
        instance = instance.rsplit(".", 1)[0] if "." in instance else instance
        shares[instance] = shares.get(instance, 0.0) + value / total
    flicker = sum(value for name, value in values.items() if name.endswith(("_flicker", "_1overf"))) / total
    return shares, flicker


def group_of(instance):
    """The cell, or the bench, that a noise source belongs to."""
    for cell in ("xgm", "xtank", "xtail", "xbuffer"):
        if f"xcore.{cell}." in instance or f"xdut.{cell}." in instance:
            return cell[1:]
    return "bench"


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
    ki = (freq["tail_up"] - freq["tail_down"]) / (2 * TAIL_STEP)
    kv = (freq["vtune_up"] - freq["vtune_down"]) / (2 * VTUNE_STEP)
    kb = {}
    for slice_name, gates in SLICES.items():
        level = {}
        for step in ("up", "down"):
            window = WINDOWS[f"{slice_name}_{step}"]
            level[step] = np.mean([measure.whole_cycle_average(t, wave[g], tank, *window) for g in gates])
        kb[slice_name] = (freq[f"{slice_name}_up"] - freq[f"{slice_name}_down"]) / (level["up"] - level["down"])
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
    kt4 = 4 * measure.BOLTZMANN * (temperature + 273.15)
    opened = opened_levels(folder)

    # carriers and frequency steps, and the tail current's noise in each band
    decks = {f"carrier_{code}_{vtune}": bench.deck(f"pn carrier band {code} vtune {vtune}", transient_deck(code, vtune, vddl)) for code, vtune in POINTS}
    decks.update({f"tail_{code}": bench.deck(f"pn tail noise band {code}", tail_deck(code)) for code in range(8)})
    logs = bench.run_all(folder, decks)
    carrier_logs = [logs[f"carrier_{code}_{vtune}"] for code, vtune in POINTS]
    si, si_split = {}, {}
    for code in range(8):
        solver_checked(logs[f"tail_{code}"])
        si[code] = echoed(logs[f"tail_{code}"], "si")
        si_split[code] = contributions(os.path.join(folder, f"tail_{code}", "tail_noise.txt"))
    carriers = {point: carrier(os.path.join(folder, f"carrier_{point[0]}_{point[1]}")) for point in POINTS}

    # opened core around each carrier, and the closed core's low-offset noise with its gains
    decks = {}
    for (code, vtune), (f0, _amplitude, _ki, _kv, kb) in carriers.items():
        decks[f"opened_{code}_{vtune}"] = bench.deck(f"pn opened core band {code} vtune {vtune}", opened_deck(code, vtune, f0), [opened])
        decks[f"closed_{code}_{vtune}"] = bench.deck(f"pn closed core band {code} vtune {vtune}", closed_deck(code, vtune, kb["low"], kb["high"]))
    logs = bench.run_all(folder, decks)

    # estimate at each point
    results = []
    for (code, vtune), (f0, amplitude, ki, kv, kb) in carriers.items():
        name = f"opened_{code}_{vtune}"
        solver_checked(logs[name])
        f_res, rp, ql, factor, _ = tank(os.path.join(folder, name), f0, echoed(logs[name], "sv0"), temperature)
        low = logs[f"closed_{code}_{vtune}"]
        solver_checked(low)
        si_low = echoed(low, "svlow") / echoed(low, "zlow") ** 2
        corner = OFFSET * si_low / (factor * kt4 / rp)
        sv = echoed(low, "sv")

        # gate frequency noise less the tail's and VTUNE source's shares, which KI and KV count
        sw = echoed(low, "sw")
        counted = {"tail": echoed(low, "htail") ** 2 * si[code],
                   "vtune": echoed(low, "hvtune") ** 2 * kt4 / VTUNE_SOURCE}
        sb = sw - sum(counted.values())
        if sb <= 0:
            raise bench.BenchError(f"band {code} vtune {vtune}: gate noise {sw:.3e} MHz2/Hz is no more than the shares counted elsewhere")
        shares, _ = contributions(os.path.join(folder, f"closed_{code}_{vtune}", "gate_noise.txt"))
        groups = {}
        for instance, share in shares.items():
            groups[group_of(instance)] = groups.get(group_of(instance), 0.0) + share
        terms = measure.leeson(f0, OFFSET, amplitude, rp, ql, factor, corner, temperature + 273.15,
                               [("tail", ki, si[code]), ("vtune", kv, sv), ("gate", 1e6, sb)])
        results.append(dict(total=terms["total"], code=code, vtune=vtune, f0=f0, amplitude=amplitude, rp=rp, ql=ql,
                            factor=factor, corner=corner, ki=ki, kv=kv, kb=kb, sv=sv, sb=sb, sw=sw, counted=counted,
                            groups=groups, terms=terms))
        print(f"band {code} vtune {vtune} V: f0 {f0 / 1e6:.2f} MHz, estimate {terms['total']:.2f} dBc/Hz "
              f"(Leeson {terms['leeson']:.1f}, tail {terms['tail']:.1f}, vtune {terms['vtune']:.1f}, gate {terms['gate']:.1f})", file=sys.stderr)
        print("    gate noise by cell: " + ", ".join(f"{group} {share:.1%}" for group, share in sorted(groups.items(), key=lambda item: -item[1]))
              + f"; counted by the tail term {counted['tail'] / sw:.1%}, by the VTUNE term {counted['vtune'] / sw:.1%}", file=sys.stderr)

    # tail current noise by source
    for code in range(8):
        shares, flicker = si_split[code]
        largest = sorted(shares.items(), key=lambda item: -item[1])[:5]
        print(f"tail band {code}: {si[code] * 1e24:.1f} pA2/Hz, flicker {flicker:.1%}; "
              + ", ".join(f"{instance} {share:.1%}" for instance, share in largest), file=sys.stderr)

    # worst point and its terms, all estimates
    worst = max(results, key=lambda row: row["total"])
    terms = worst["terms"]
    print("estimate: Leeson from .noise of the opened core plus modulation terms; not a periodic noise analysis", file=sys.stderr)
    bench.print_figure("pn10k_dbc", worst["total"], 2)
    bench.print_figure("worst_band", worst["code"], 0)
    bench.print_figure("worst_vtune_v", worst["vtune"], 2)
    bench.print_figure("estimate_leeson_white_dbc", terms["leeson_white"], 2)
    bench.print_figure("estimate_leeson_flicker_dbc", terms["leeson"], 2)
    bench.print_figure("estimate_tail_dbc", terms["tail"], 2)
    bench.print_figure("estimate_vtune_dbc", terms["vtune"], 2)
    bench.print_figure("estimate_gate_dbc", terms["gate"], 2)
    bench.print_figure("f0_mhz", worst["f0"] / 1e6, 3)
    bench.print_figure("amplitude_v", worst["amplitude"], 3)
    bench.print_figure("rp_ohm", worst["rp"], 1)
    bench.print_figure("ql", worst["ql"], 2)
    bench.print_figure("noise_factor", worst["factor"], 3)
    bench.print_figure("flicker_corner_khz", worst["corner"] / 1e3, 2)
    bench.print_figure("ki_mhz_per_ma", worst["ki"] / 1e9, 4)
    bench.print_figure("kv_mhz_per_v", worst["kv"] / 1e6, 3)
    bench.print_figure("kb_low_mhz_per_v", worst["kb"]["low"] / 1e6, 3)
    bench.print_figure("kb_high_mhz_per_v", worst["kb"]["high"] / 1e6, 3)
    bench.print_figure("si_pa2_per_hz", si[worst["code"]] * 1e24, 4)
    bench.print_figure("si_flicker_pct", si_split[worst["code"]][1] * 100, 1)
    bench.print_figure("sv_nv2_per_hz", worst["sv"] * 1e18, 4)
    bench.print_figure("sb_hz2_per_hz", worst["sb"] * 1e12, 5)
    for group in ("gm", "tank", "tail", "buffer", "bench"):
        bench.print_figure(f"sb_share_{group}_pct", worst["groups"].get(group, 0.0) * 100, 1)
    bench.print_figure("sb_counted_elsewhere_pct", sum(worst["counted"].values()) / worst["sw"] * 100, 1)
    bench.print_figure("rp_band7_vtune3_ohm", next(row["rp"] for row in results if row["code"] == 7 and row["vtune"] == 3.0), 1)
    bench.print_counts(carrier_logs)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError) as error:
        print(f"pn: {error}", file=sys.stderr)
        sys.exit(1)
