"""Frequency, power and swing of the osc bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from refosc import bench, measure

NAMES = ["tankp", "tankn", "outp", "outn", "glp", "gln", "ghp", "ghn", "vbl", "vbh", "idd", "iddl"]
GATES = {"glp": "vbl", "gln": "vbl", "ghp": "vbh", "ghn": "vbh"}
WINDOW = (1.6e-6, 2.0e-6)

# read the run
run = os.environ.get("SIGNOFF_DIR", ".")
wave = measure.read_wrdata(os.path.join(run, "osc.txt"), NAMES)
t = wave["time"]
vdd = float(os.environ["SIGNOFF_VDD"])
vddl = float(os.environ["SIGNOFF_VDDL"])

# frequency at the buffered outputs
out = wave["outp"] - wave["outn"]
freq = measure.frequency(t, out, *WINDOW)

# supply power, reference branch included
power = -(vdd * measure.time_average(t, wave["idd"], *WINDOW)
          + vddl * measure.time_average(t, wave["iddl"], *WINDOW))

# swing and gate bias
window = (t >= WINDOW[0]) & (t <= WINDOW[1])
tank = wave["tankp"] - wave["tankn"]
gate_offset = max(abs(measure.whole_cycle_average(t, wave[g] - wave[b], tank, *WINDOW)) for g, b in GATES.items())

print(f"freq_mhz = {freq / 1e6:.4f}")
print(f"power_mw = {power * 1e3:.4f}")
print(f"tank_amplitude_v = {(tank[window].max() - tank[window].min()) / 2:.4f}")
print(f"out_vpp = {out[window].max() - out[window].min():.4f}")
print(f"gate_offset_mv = {gate_offset * 1e3:.2f}")

# time points and analysis time from ngspice's own counts
with open(os.path.join(run, "run.log")) as handle:
    bench.print_counts([handle.read()])
