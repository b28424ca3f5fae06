"""Verilog-A model of the oscillator: block runs, fit, agreement, and the calibration on it."""

import os
import subprocess
import sys

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from refosc import bench, measure

CODES = range(8)
PROBE_FREQUENCY = 270e6
TARGET = 270e6
MID_TUNE = 1.65
CM_LEVELS = np.round(np.arange(0.4, 3.41, 0.6), 2)
COMMON_LEVEL = 2.0
VARACTOR_VTUNE = (0.3, 1.65, 3.0)
GATE_OFFSETS = np.round(np.arange(-3.4, 1.81, 0.2), 2)
CORE_AMPLITUDES = np.round(np.arange(0.1, 3.61, 0.35), 2)
CORE_CYCLES = 5
CORE_READ = 2
CORE_SCALE = 3.6
ODD = (1, 3, 5, 7, 9, 11, 13)
EVEN = (0, 2, 4, 6, 8, 10, 12)
THETA = np.linspace(0, 2 * np.pi, 721)[:-1]
CM_STEP = 100e-6

# Oscillator runs: a kick to near full swing, SETTLE held, frequency read over the last 0.1 us.
# A 50 ps step keeps trapezoidal integration's frequency error near 0.06% at 300 MHz.
STEP = 50e-12
STOP = 0.25e-6
WINDOW = (0.15e-6, 0.25e-6)
KICK = 400e-6

# Settled runs (benches/model.py --settled, outside CI): the transistors' mid-tune runs and the
# confirmation's first step last 1.6 us and are read over their last 0.1 us, once the slow bias
# nodes (among them VMID, the bank's off-bias) have settled, which the 0.25 us runs do not wait for
SETTLED_STOP = 1.6e-6
SETTLED_WINDOW = (1.5e-6, 1.6e-6)

# The chosen band's curve on the model
CURVE_LEVELS = np.round(np.arange(0.8, 2.61, 0.3), 2)

# Transistor confirmation of a band: two VTUNE steps either side of its model curve's answer,
# the curve scaled to the transistors' frequency at 1.65 V, SETTLE pulsed in each 0.35 us step
CONFIRM_OFFSETS = (-0.15, 0.15)
VTUNE_RANGE = (0.3, 3.0)
CONFIRM_FIRST = 0.5e-6
CONFIRM_STEP = 0.35e-6
CONFIRM_READ = 0.1e-6
EDGE = 2e-9

# Calibration on the model: 27 MHz reference through 200 ohm and 0.5 pF, reset released at 0.5 us
REFERENCE = 27e6
# The logic's count: clk_div edges (VCO / 8) in 256 reference cycles, 320 at 270 MHz
COUNT_PER_HZ = 256 / (8 * REFERENCE)
COUNT_TARGET = 320
RESET_RELEASE = 0.5e-6
CAL_STOP = 82e-6

# Bias network of each slice from its drawn sizes: 5 kohm rppd gate resistor, 8 pF shunt and
# tracking cap_cmim, 14 Mohm rhigh, the settle switches, and the replica's output resistors
NETWORK = {"rgate": 5e3, "cshunt": 8.0e-12, "ctrack_low": 14.7e-12, "ctrack_high": 11.9e-12,
           "rbias": 14e6, "gswitch_low": 1 / 1.2e3, "gswitch_high": 1 / 0.5e3, "rsource": 3.5e3}
VERILOG_A = os.path.join(bench.ROOT, "model", "refosc.va")
RTL = os.path.join(bench.ROOT, "rtl", "refosc_cal.sv")


def bits(code, level):
    return [level * ((code >> bit) & 1) for bit in range(3)]


def echoes(log, tag, columns):
    """Rows of numbers that a deck echoed after a tag."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != columns + 1:
                raise bench.BenchError(f"garbled '{tag}' line: {line.strip()}")
            rows.append([float(field) for field in fields[1:]])
    if not rows:
        raise bench.BenchError(f"no '{tag}' lines in the log")
    return np.array(rows)


def tank_block(vddl, phase):
    """Tank with its buffer, the slice biases from sources, the lines driven at 270 MHz with the
    given phase between them. The core's wire loads belong to the core's block, so that the tank
    lines' loads are counted once."""
    return f"""
.param oscillator = 0
VT vtune 0 {MID_TUNE}
VB0 band0 0 0
VB1 band1 0 0
VB2 band2 0 0
VS settle 0 {vddl}
VTL tail 0 0.5
VBLS vblt 0 0
VBHS vbht 0 0
VTP tankp 0 dc 1.6 ac 0.5
VTN tankn 0 dc 1.6 ac 0.5 {phase}
Xtank tankp tankn vtune vblt vbht vmid band0 band1 band2 settle en0 en1 en2 vdd vddl 0 refosc_tank
Xtail iref tail vbl vbh vmid vtune en0 en1 en2 vdd 0 refosc_tail
Xbuffer tankp tankn outp outn iref vdd 0 refosc_buffer
Xow outp outn 0 refosc_wires
Xlp outp refosc_load
Xln outn refosc_load
"""


def band_code(code, vddl):
    """ngspice lines that set the band code's sources."""
    return "\n".join(f"alter vb{bit} dc = {level}" for bit, level in enumerate(bits(code, vddl)))


# Run the operating point and keep the replica's slice biases for the sources that replace it
REPLICA_BIASES = "\n".join([
    "op",
    "let vbl_mid = v(vbl)",
    "let vbh_mid = v(vbh)",
    'set vblmid = "$&vbl_mid"',
    'set vbhmid = "$&vbh_mid"',
])


def tank_common_deck(vddl):
    """Each line's capacitance to ground, from both lines driven together, in every band."""
    sweeps = []
    for code in CODES:
        sweeps.append(f"""
{band_code(code, vddl)}
ac lin 1 {PROBE_FREQUENCY} {PROBE_FREQUENCY}
let cin = imag(-i(vtp) / 0.5) / {2 * np.pi * PROBE_FREQUENCY}
echo "common {code} $&cin"
""")
    return f"""
{tank_block(vddl, 0)}
.control
set num_threads=1
{REPLICA_BIASES}
alter vbls dc = $vblmid
alter vbhs dc = $vbhmid
alter vtp dc = {COMMON_LEVEL}
alter vtn dc = {COMMON_LEVEL}
{''.join(sweeps)}
.endc
"""


def tank_deck(vdd, vddl):
    """Tank with its buffer, lines driven apart at 270 MHz over their DC level in every band,
    and each slice's gate swept through its bias."""
    omega = 2 * np.pi * PROBE_FREQUENCY
    measure_lines = f"""
    ac lin 1 {PROBE_FREQUENCY} {PROBE_FREQUENCY}
    let cin = imag(-i(vtp) / 0.5) / {omega}
    let gin = real(-i(vtp) / 0.5)
    let rl = v(xtank.glp) / 0.5
    let rh = v(xtank.ghp) / 0.5
    let rlr = real(rl)
    let rli = imag(rl)
    let rhr = real(rh)
    let rhi = imag(rh)"""
    sweeps = []
    for code in CODES:
        sweeps.append(f"""
alter vt dc = {MID_TUNE}
{band_code(code, vddl)}
alter vbls dc = $vblmid
alter vbhs dc = $vbhmid
foreach vcm {' '.join(f'{v:g}' for v in CM_LEVELS)}
    alter vtp dc = $vcm
    alter vtn dc = $vcm
    {measure_lines}
    echo "band {code} $vcm $&cin $&rlr $&rli $&rhr $&rhi $&gin"
end""")

    # Each slice's gate is swept through its bias source with the other slice parked, at band 0
    slices = [(vtune, "low", "vbls", "vbhs") for vtune in VARACTOR_VTUNE] + [(MID_TUNE, "high", "vbhs", "vbls")]
    for vtune, name, swept, parked in slices:
        offsets = [o for o in GATE_OFFSETS if vtune + o <= vdd - 0.3]
        sweeps.append(f"""
{band_code(0, vddl)}
alter vt dc = {vtune}
alter vtp dc = 1.6
alter vtn dc = 1.6
alter {parked} dc = {vtune + 0.3:.3f}
foreach gate {' '.join(f'{vtune + o:.3f}' for o in offsets)}
    alter {swept} dc = $gate
    {measure_lines}
    echo "{name} {vtune} $gate $&cin $&rlr $&rli $&rhr $&rhi $&gin"
end""")

    return f"""
{tank_block(vddl, 180)}
.control
set num_threads=1
{REPLICA_BIASES}
{''.join(sweeps)}
alter vbls dc = $vblmid
alter vbhs dc = $vbhmid
alter vt dc = {MID_TUNE}
foreach vcm 1.2 2.2
    alter vtp dc = $vcm
    alter vtn dc = $vcm
    op
    let out = v(outp)
    echo "buffer $vcm $&out"
end
.endc
"""


def core_deck(code, vdd, common):
    """Gm pair and tail driven across the tank lines by a 270 MHz sine that grows in steps, each
    line loaded to ground as the tank loads it, so that the common mode moves as it does there."""
    period = 1 / PROBE_FREQUENCY
    stage = CORE_CYCLES * period
    levels = [f"0 {CORE_AMPLITUDES[0]}"]
    for k in range(1, len(CORE_AMPLITUDES)):
        levels += [f"{k * stage:.5e} {CORE_AMPLITUDES[k - 1]}", f"{k * stage + EDGE:.5e} {CORE_AMPLITUDES[k]}"]
    levels = " ".join(levels)
    stop = len(CORE_AMPLITUDES) * stage
    enables = bits(code, vdd)
    return f"""
.param oscillator = 0
VT vtune 0 {MID_TUNE}
VE0 en0 0 {enables[0]}
VE1 en1 0 {enables[1]}
VE2 en2 0 {enables[2]}
VAMP amplitude 0 pwl({levels})
BD tankp tankn V = v(amplitude) * sin({2 * np.pi * PROBE_FREQUENCY} * time)
ICM 0 tankn 0
CCP tankp 0 {common:.5e}
CCN tankn 0 {common:.5e}
Xgm tankp tankn tankn tankp tail vdd 0 refosc_gm
Xtail iref tail vbl vbh vmid vtune en0 en1 en2 vdd 0 refosc_tail
Xwires tankp tankn tail vbl vbh vmid iref en0 en1 en2 0 refosc_core_wires
.control
set num_threads=1
op
let cm0 = (v(tankp) + v(tankn)) / 2
set level = "$&cm0"
alter icm dc = {CM_STEP}
op
let cm1 = (v(tankp) + v(tankn)) / 2
echo "cmstep $level $&cm1"
alter icm dc = 0
save v(tankp) v(tankn) i(bd)
tran 10p {stop:.5e} 0 {period / 100:.4e}
wrdata core.txt v(tankp) v(tankn) i(bd)
rusage time tranpoints
.endc
"""


def core_bias_deck(vdd):
    """The replica's slice biases against VTUNE."""
    return f"""
.param oscillator = 0
VT vtune 0 {MID_TUNE}
Xtail iref tail vbl vbh vmid vtune 0 0 0 vdd 0 refosc_tail
VTL tail 0 0.5
.control
set num_threads=1
dc vt 0 {vdd} 0.1
let vbl_sweep = v(vbl)
let vbh_sweep = v(vbh)
wrdata bias.txt vbl_sweep vbh_sweep
.endc
"""


def varactor(v, cmin, slope, cstep, v0, width):
    return cmin + slope * v + cstep / (1 + np.exp(np.clip((v - v0) / width, -40, 40)))


def fit_varactor(log):
    """Coupling capacitors and the varactor's C against gate voltage, from the slice sweeps.

    Each term of the curve moves with VTUNE as a quadratic through the three sweeps.
    """
    params = {}
    for name, column in (("low", 3), ("high", 5)):
        rows = echoes(log, name, 8)
        ratio = rows[:, column] + 1j * rows[:, column + 1]

        # The input capacitance falls by Cc for each unit that the gate follows the tank
        coupled = [np.polyfit(1 - ratio[at].real, rows[at, 2], 1)[0]
                   for at in (np.isclose(rows[:, 0], vtune) for vtune in np.unique(rows[:, 0]))]
        params[f"cc_{name}"] = float(np.median(coupled))
        if name == "low":
            low_rows, gate = rows, params["cc_low"] * ((1 - ratio) / ratio).real

    # fit each VTUNE's curve
    fits = []
    for vtune in VARACTOR_VTUNE:
        at = np.isclose(low_rows[:, 0], vtune)
        offset = low_rows[at, 1] - vtune
        guess = (gate[at].min(), 0.0, gate[at].max() - gate[at].min(), offset[np.argmin(np.abs(gate[at] - gate[at].mean()))], 0.1)
        popt, _ = curve_fit(varactor, offset, gate[at], p0=guess, maxfev=20000)
        fits.append(popt)
        error = np.abs(varactor(offset, *popt) - gate[at]).max() / gate[at].max()
        print(f"varactor at VTUNE {vtune}: cmin {popt[0] * 1e12:.3f} pF, slope {popt[1] * 1e12:.3f} pF/V, "
              f"step {popt[2] * 1e12:.3f} pF, centre {popt[3]:.3f} V, width {popt[4]:.3f} V, "
              f"worst error {error * 100:.1f}%", file=sys.stderr)
    fits = np.array(fits)
    vt = np.array(VARACTOR_VTUNE)
    for column, name in enumerate(("cmin", "slope", "step", "v0", "w")):
        params[f"{name}_c"], params[f"{name}_b"], params[f"{name}_a"] = np.polyfit(vt, fits[:, column], 2)
    return params


def fit_tank(log, common, params):
    """Fixed capacitance of each line to ground and between the lines, and the loss, for every
    band: the input less the two slices, split by the lines driven apart and together."""
    omega = 2 * np.pi * PROBE_FREQUENCY
    rows = echoes(log, "band", 8)
    together = {int(code): value for code, value in echoes(common, "common", 2)}
    for code in CODES:
        at = rows[:, 0] == code
        vcm = rows[at, 1]
        apart = rows[at, 2]
        fixed = apart - params["cc_low"] * (1 - rows[at, 3]) - params["cc_high"] * (1 - rows[at, 5])

        # Driven apart a line sees its capacitance to ground plus twice that to the other line
        between = (np.interp(COMMON_LEVEL, vcm, apart) - together[code]) / 2
        c3, c2, c1 = np.polyfit(vcm, fixed - 2 * between, 2)
        params.update({f"cf1_{code}": c1, f"cf2_{code}": c2, f"cf3_{code}": c3, f"cpn_{code}": between})

        # The slices' gate networks are in the model already, so their share of the loss is not
        loss = rows[at, 7] - omega * (params["cc_low"] * rows[at, 4] + params["cc_high"] * rows[at, 6])
        params[f"gloss_{code}"] = float(np.mean(loss)) / 2
    buffer = echoes(log, "buffer", 2)
    params["buf1"] = (buffer[1, 1] - buffer[0, 1]) / (buffer[1, 0] - buffer[0, 0])
    params["buf0"] = buffer[0, 1] - params["buf1"] * buffer[0, 0]


def describe(folder):
    """Fundamental in-phase and quadrature current and mean common mode at each drive level."""
    wave = measure.read_wrdata(os.path.join(folder, "core.txt"), ["tankp", "tankn", "current"])
    t = wave["time"]
    period = 1 / PROBE_FREQUENCY
    rows = []
    for k, amplitude in enumerate(CORE_AMPLITUDES):
        stop = (k + 1) * CORE_CYCLES * period
        at = (t >= stop - CORE_READ * period) & (t <= stop)
        if at.sum() < 50 * CORE_READ:
            raise bench.BenchError(f"too few points in the core run's window at {amplitude} V")
        # Resample whole periods evenly, because the solver's steps are not
        grid = stop - CORE_READ * period + np.arange(200 * CORE_READ) * period / 200
        phase = 2 * np.pi * PROBE_FREQUENCY * grid

        # current into the core at tankp, which the drive source takes back
        current = -np.interp(grid, t, wave["current"])
        common = np.interp(grid, t, (wave["tankp"] + wave["tankn"]) / 2).mean()
        rows.append((amplitude, 2 * np.mean(current * np.sin(phase)), 2 * np.mean(current * np.cos(phase)), common))
    return np.array(rows)


def fit_core(folders, logs, commons, params):
    """Core current, charge and common mode whose describing functions match the driven runs."""
    omega = 2 * np.pi * PROBE_FREQUENCY
    sine = np.sin(THETA)
    quadratures, capacitance_basis = [], []
    for code in CODES:
        rows = describe(folders[code])
        amplitude = rows[:, 0]
        x = np.outer(amplitude / CORE_SCALE, sine)

        # in-phase fundamental of each odd term, and the mean of each even term
        basis = np.stack([(np.clip(x, -1, 1) ** k * sine).mean(axis=1) * 2 for k in ODD], axis=1)
        coefficients = np.linalg.lstsq(basis, rows[:, 1], rcond=None)[0]
        params.update({f"ic{k}_{code}": value for k, value in zip(ODD, coefficients)})
        error = np.abs(basis @ coefficients - rows[:, 1]).max()
        print(f"core band {code}: in-phase current fit worst error {error * 1e6:.0f} uA of "
              f"{np.abs(rows[:, 1]).max() * 1e3:.2f} mA", file=sys.stderr)
        basis = np.stack([(x ** k).mean(axis=1) for k in (0, 2, 4, 6)], axis=1)
        for k, value in zip((0, 2, 4, 6), np.linalg.lstsq(basis, rows[:, 3], rcond=None)[0]):
            params[f"cm{k}_{code}"] = value

        # quadrature fundamental of each even capacitance term, for one fit over every band
        # the loads to ground are in series across the lines
        capacitance_basis.append(np.stack([(x ** k * np.cos(THETA) ** 2).mean(axis=1) * 2 for k in EVEN], axis=1))
        quadratures.append(rows[:, 2] / (omega * amplitude) - commons[code] / 2)
    basis = np.concatenate(capacitance_basis)
    target = np.concatenate(quadratures)
    coefficients = np.linalg.lstsq(basis, target, rcond=None)[0]
    params.update({f"cd{k}": value for k, value in zip(EVEN, coefficients)})
    error = np.abs(basis @ coefficients - target).max()
    print(f"core capacitance fit worst error {error * 1e12:.3f} pF", file=sys.stderr)
    params["vscale"] = CORE_SCALE

    cm0, cm1 = echoes(logs[0], "cmstep", 2)[0]
    params["gcm"] = CM_STEP / (cm1 - cm0)


def fit_bias(folder, params):
    """Slice biases against VTUNE."""
    wave = measure.read_wrdata(os.path.join(folder, "bias.txt"), ["vbl", "vbh"])
    for name in ("vbl", "vbh"):
        for k, value in enumerate(np.polyfit(wave["time"], wave[name], 5)[::-1]):
            params[f"{name}{k}"] = value


def model_card(params):
    values = dict(NETWORK)
    values.update(params)
    lines = [".model refosc_va refosc_model"] + [f"+ {name}={float(value):.8e}" for name, value in sorted(values.items())]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    target = os.path.join(folder, "refosc.osdi")
    result = subprocess.run(["openvaf", VERILOG_A, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise bench.BenchError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


def model_instance(osdi, card):
    return f"""
.param top = 0
NDUT tankp tankn outp outn vtune band0 band1 band2 settle vdd vddl 0 refosc_va
.include {card}
* the tail's diode that the model leaves out
RIREFSINK iref 0 5k
.control
pre_osdi {osdi}
.endc
"""


def oscillator_deck(code, vtune, extra="", stop=STOP):
    return f"""
.param code = {code}
.param vtune = {vtune}
VS s 0 {{vddl}}
IKICK tankp tankn pwl(0 0 1n {KICK} 2n 0)
{extra}
.control
set num_threads=1
save v(tankp) v(tankn)
tran 10p {stop:.4e} 0 {STEP:.4e}
wrdata osc.txt v(tankp) v(tankn)
rusage time tranpoints
.endc
"""


def read_frequency(folder, window=WINDOW):
    wave = measure.read_wrdata(os.path.join(folder, "osc.txt"), ["tankp", "tankn"])
    return measure.frequency(wave["time"], wave["tankp"] - wave["tankn"], *window)


def calibration_deck(vdd, vddl, cal):
    """The model under the calibration logic, with a divide-by-8 prescaler and a 27 MHz reference."""
    half = 0.5 / REFERENCE
    return f"""
.param vtune = {MID_TUNE}
.param driven = 1
* 27 MHz reference with 1 ns edges through 200 ohm into 0.5 pF
VREF ref_src 0 pulse(0 {vddl} 10n 1n 1n {half - 1e-9:.4e} {2 * half:.4e})
RREF ref_src ref 200
CREF ref 0 0.5p
VRST rst_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 1e-9:.4e} {vddl})
RRST rst_src rst 200
VSTART start 0 0
IKICK tankp tankn pwl(0 0 1n {KICK} 2n 0)
* One threshold each, because an edge that rests between two would pass an unknown state,
* which the logic takes as a second rising edge
.model threshold adc_bridge(in_low={vddl / 2:.4f} in_high={vddl / 2:.4f})
.model crossing adc_bridge(in_low=0 in_high=0)
.model prescaler d_fdiv(div_factor=8 high_cycles=4)
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model cal d_cosim simulation="ivlng" sim_args=["{cal}"]
AREF [ref rst start] [clk_ref rst_n start_d] threshold
AOSC [%vd(outp outn)] [osc] crossing
ADIV osc clk_div prescaler
ACAL [clk_ref rst_n start_d clk_div] [band0_d band1_d band2_d settle_d done_d fail_d] cal
AOUT [band0_d band1_d band2_d settle_d done_d fail_d] [b0 b1 b2 s done fail] logic_out
.control
set num_threads=1
save v(b0) v(b1) v(b2) v(s) v(done) v(fail)
tran 1n {CAL_STOP:.4e} 0 {STEP:.4e}
rusage time tranpoints
* keep the logic's outputs on a 1 ns grid, not at each of the solver's steps
linearize v(b0) v(b1) v(b2) v(s) v(done) v(fail)
wrdata cal.txt v(b0) v(b1) v(b2) v(s) v(done) v(fail)
.endc
"""


def compile_logic(folder):
    """The calibration logic for Icarus, behind a wrapper of single-bit ports."""
    wrapper = os.path.join(folder, "refosc_cal_cosim.sv")
    with open(wrapper, "w") as handle:
        handle.write("""// refosc_cal with one bit a port, for d_cosim
// ivlng runs Verilog time in these units, and with none set, clocked logic never moves
`timescale 1ns / 1ps
module refosc_cal_cosim (
    input wire clk_ref, input wire rst_n, input wire start, input wire clk_div,
    output wire band0, output wire band1, output wire band2, output wire settle, output wire done, output wire fail
);
    wire [2:0] band;
    refosc_cal cal (.clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_div(clk_div), .band(band),
        .settle(settle), .done(done), .fail(fail));
    assign {band2, band1, band0} = band;
endmodule
""")
    target = os.path.join(folder, "refosc_cal")
    result = subprocess.run(["iverilog", "-g2012", "-o", target, "-s", "refosc_cal_cosim", wrapper, RTL],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise bench.BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return target


def read_calibration(folder, vddl):
    wave = measure.read_wrdata(os.path.join(folder, "cal.txt"), ["b0", "b1", "b2", "s", "done", "fail"])
    t = wave["time"]
    high = {name: wave[name] > vddl / 2 for name in ("b0", "b1", "b2", "s", "done", "fail")}
    if not high["done"].any():
        raise bench.BenchError("the calibration did not finish within the run")
    first = int(np.argmax(high["done"]))
    code = int(high["b0"][-1]) + 2 * int(high["b1"][-1]) + 4 * int(high["b2"][-1])
    settle_low = t[(t > RESET_RELEASE) & ~high["s"]]
    return {
        "code": code,
        "fail": int(high["fail"][-1]),
        "done_us": (t[first] - RESET_RELEASE) * 1e6,
        "settle_us": (settle_low[0] - RESET_RELEASE) * 1e6 if settle_low.size else float("nan"),
    }


def confirmation_deck(code, levels, vddl, first=CONFIRM_FIRST):
    """A band on transistors, VTUNE stepped through the given levels."""
    vtune = [f"0 {levels[0]}"]
    settle = [f"0 {vddl}"]
    for k, level in enumerate(levels):
        start = first + (k - 1) * CONFIRM_STEP if k else 0.0
        if k:
            vtune += [f"{start:.4e} {levels[k - 1]}", f"{start + EDGE:.4e} {level}", ]
            settle += [f"{start:.4e} 0", f"{start + EDGE:.4e} {vddl}"]
        release = start + (first if not k else CONFIRM_STEP) - CONFIRM_READ - 2 * EDGE
        settle += [f"{release:.4e} {vddl}", f"{release + EDGE:.4e} 0"]
    stop = first + (len(levels) - 1) * CONFIRM_STEP
    return f"""
.param code = {code}
.param vtune = "pwl({' '.join(vtune)})"
VS s 0 pwl({' '.join(settle)})
IKICK tankp tankn pwl(0 0 1n {KICK} 2n 0)
.control
set num_threads=1
save v(tankp) v(tankn)
tran 10p {stop:.4e} 0 {STEP:.4e}
wrdata osc.txt v(tankp) v(tankn)
rusage time tranpoints
.endc
"""


def read_confirmation(folder, levels, first=CONFIRM_FIRST):
    wave = measure.read_wrdata(os.path.join(folder, "osc.txt"), ["tankp", "tankn"])
    frequencies = []
    for k in range(len(levels)):
        end = first + k * CONFIRM_STEP
        frequencies.append(measure.frequency(wave["time"], wave["tankp"] - wave["tankn"], end - CONFIRM_READ, end))
    return np.array(frequencies)


def rule_code(frequencies):
    """The code that the logic's search and final compare keep for these mid-tune frequencies,
    from counts taken as f x 256 / (8 x 27 MHz) without rounding."""
    counts = np.asarray(frequencies) * COUNT_PER_HZ
    code = 0
    for bit in (2, 1, 0):
        if counts[code | 1 << bit] >= COUNT_TARGET:
            code |= 1 << bit
    if code < len(counts) - 1 and abs(counts[code + 1] - COUNT_TARGET) < abs(counts[code] - COUNT_TARGET):
        code += 1
    return code, counts


def crossing(levels, frequencies):
    """VTUNE at 270 MHz on a falling curve, straight on past its ends."""
    order = np.argsort(levels)
    levels, frequencies = np.asarray(levels)[order], np.asarray(frequencies)[order]
    if np.any(np.diff(frequencies) >= 0):
        raise bench.BenchError(f"the curve does not fall: {frequencies / 1e6}")
    k = int(np.clip(np.searchsorted(-frequencies, -TARGET), 1, len(levels) - 1))
    slope = (frequencies[k] - frequencies[k - 1]) / (levels[k] - levels[k - 1])
    return float(levels[k - 1] + (TARGET - frequencies[k - 1]) / slope)


def model_curve(folder, code, model, prefix, counts):
    """A band's frequency on the model at the curve's levels."""
    decks = {f"{prefix}{k}": bench.deck(f"model band {code} at {level} V", oscillator_deck(code, level, model))
             for k, level in enumerate(CURVE_LEVELS)}
    logs = bench.run_all(folder, decks)
    counts += list(logs.values())
    return np.array([read_frequency(os.path.join(folder, f"{prefix}{k}")) for k in range(len(CURVE_LEVELS))])


def main(settled):
    env = bench.environment()
    folder = env["dir"]
    vdd = float(env["vdd"])
    vddl = float(env["vddl"])

    # block runs
    print("model: block runs", file=sys.stderr, flush=True)
    common = bench.run(os.path.join(folder, "common"), "common", bench.deck("model block: tank lines together",
                                                                           tank_common_deck(vddl)))
    commons = {int(code): value for code, value in echoes(common, "common", 2)}
    decks = {"tank": bench.deck("model block: tank", tank_deck(vdd, vddl)),
             "bias": bench.deck("model block: slice biases", core_bias_deck(vdd))}
    decks.update({f"core{code}": bench.deck(f"model block: core, band {code}", core_deck(code, vdd, commons[code]))
                  for code in CODES})
    logs = bench.run_all(folder, decks)
    counts = [logs[f"core{code}"] for code in CODES]

    # fit
    params = fit_varactor(logs["tank"])
    fit_tank(logs["tank"], common, params)
    fit_core([os.path.join(folder, f"core{code}") for code in CODES], [logs[f"core{code}"] for code in CODES],
             commons, params)
    fit_bias(os.path.join(folder, "bias"), params)
    card = os.path.join(folder, "refosc_model.sp")
    with open(card, "w") as handle:
        handle.write(model_card(params))
    osdi = compile_model(folder)
    model = model_instance(osdi, card)

    # model and transistors at mid-tune in every band
    print("model: mid-tune runs", file=sys.stderr, flush=True)
    decks = {}
    for code in CODES:
        decks[f"model{code}"] = bench.deck(f"model band {code}", oscillator_deck(code, MID_TUNE, model))
        decks[f"transistors{code}"] = bench.deck(f"transistors band {code}", oscillator_deck(
            code, MID_TUNE, stop=SETTLED_STOP if settled else STOP))
    logs = bench.run_all(folder, decks)
    errors = []
    early = []
    model_mid = []
    transistor_mid = []
    for code in CODES:
        on_model = read_frequency(os.path.join(folder, f"model{code}"))
        on_transistors = read_frequency(os.path.join(folder, f"transistors{code}"), SETTLED_WINDOW if settled else WINDOW)
        if settled:
            before = read_frequency(os.path.join(folder, f"transistors{code}"))
            early.append(abs(on_model / before - 1) * 100)
            print(f"band {code}: transistors {before / 1e6:.3f} MHz over 0.15 to 0.25 us, error {early[-1]:.3f}%",
                  file=sys.stderr)
        model_mid.append(on_model)
        transistor_mid.append(on_transistors)
        errors.append(abs(on_model / on_transistors - 1) * 100)
        print(f"band {code} at {MID_TUNE} V: model {on_model / 1e6:.3f} MHz, transistors {on_transistors / 1e6:.3f} MHz, "
              f"error {errors[-1]:.3f}%", file=sys.stderr)
    bench.print_figure("freq_error_pct", measure.worst(errors, "max"), 3)
    if settled:
        bench.print_figure("freq_error_early_pct", measure.worst(early, "max"), 3)
    counts += list(logs.values())

    # calibration on the model
    print("model: calibration", file=sys.stderr, flush=True)
    cal = compile_logic(folder)
    log = bench.run(os.path.join(folder, "calibration"), "calibration",
                    bench.deck("calibration on the model", calibration_deck(vdd, vddl, cal) + model))
    counts.append(log)
    result = read_calibration(os.path.join(folder, "calibration"), vddl)
    if result["fail"]:
        raise bench.BenchError("the calibration logic set fail on the model")
    code = result["code"]
    bench.print_figure("cal_code", code, 0)
    bench.print_figure("cal_done_us", result["done_us"], 2)
    bench.print_figure("cal_cycles", result["done_us"] * 1e-6 * REFERENCE, 0)
    bench.print_figure("cal_settle_us", result["settle_us"], 2)

    # the chosen band's curve on the model
    curves = {code: model_curve(folder, code, model, "curve", counts)}
    on_model = crossing(CURVE_LEVELS, curves[code])
    bench.print_figure("cal_vtune_v", on_model, 3)

    # The code that the same rule keeps for the transistors' mid-tune frequencies, which the
    # logic would choose on the circuit. Where it differs, that band is confirmed as well.
    rule, rule_counts = rule_code(transistor_mid)
    print("counts on transistors at 1.65 V: " + ", ".join(f"band {k} {n:.1f}" for k, n in enumerate(rule_counts)),
          file=sys.stderr)
    bench.print_figure("cal_code_transistors", rule, 0)

    # each band on transistors around its model curve scaled to the transistors' mid-tune
    # frequency, kept within VTUNE's range
    print("model: transistor confirmation", file=sys.stderr, flush=True)
    first = SETTLED_STOP if settled else CONFIRM_FIRST
    confirmed = [code] if rule == code else [code, rule]
    decks = {}
    plans = {}
    for band in confirmed:
        if band not in curves:
            curves[band] = model_curve(folder, band, model, "rule_curve", counts)
        scaled = crossing(CURVE_LEVELS, curves[band] * transistor_mid[band] / model_mid[band])
        centre = min(max(scaled, VTUNE_RANGE[0] - CONFIRM_OFFSETS[0]), VTUNE_RANGE[1] - CONFIRM_OFFSETS[-1])
        name = "confirmation" if band == code else "rule_confirmation"
        plans[band] = (name, [round(centre + offset, 3) for offset in CONFIRM_OFFSETS])
        decks[name] = bench.deck(f"transistors band {band}", confirmation_deck(band, plans[band][1], vddl, first))
    logs = bench.run_all(folder, decks)
    counts += list(logs.values())
    answers = {}
    for band, (name, levels) in plans.items():
        frequencies = read_confirmation(os.path.join(folder, name), levels, first)
        for level, frequency in zip(levels, frequencies):
            print(f"band {band} at {level} V: transistors {frequency / 1e6:.3f} MHz", file=sys.stderr)
        answers[band] = crossing(levels, frequencies)
        where = "between" if min(levels) <= answers[band] <= max(levels) else "outside, extrapolated from"
        print(f"band {band}: 270 MHz at {answers[band]:.3f} V, {where} the steps at {levels[0]} and {levels[-1]} V",
              file=sys.stderr)
    bench.print_figure("cal_vtune_transistors_v", answers[code], 3)
    bench.print_figure("cal_vtune_rule_transistors_v", answers[rule], 3)
    bench.print_counts(counts)


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["--settled"]):
            raise bench.BenchError("usage: model.py [--settled]")
        main(sys.argv[1:] == ["--settled"])
    except (bench.BenchError, measure.MeasureError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
