"""Start-up time of the startup bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from refosc import bench, measure

NAMES = ["tankp", "tankn", "glp", "gln", "ghp", "ghn", "vbl", "vbh"]
GATES = {"glp": "vbl", "gln": "vbl", "ghp": "vbh", "ghn": "vbh"}
FINAL_WINDOW = 0.5e-6

# read the run
run = os.environ.get("SIGNOFF_DIR", ".")
wave = measure.read_wrdata(os.path.join(run, "startup.txt"), NAMES)
t = wave["time"]

# t90, or the run length when the rule is not met
tank = wave["tankp"] - wave["tankn"]
t90, final, counted = measure.startup_time(t, tank, FINAL_WINDOW, threshold=0.9, min_amplitude=1.5, flatness=0.02)
if not counted:
    print("startup: final amplitude below 1.5 V or not flat within 2%; t90 is the run length", file=sys.stderr)

# gate offset from its bias over the last 0.1 us, while SETTLE is still asserted
end = (t[-1] - 0.1e-6, t[-1])


def mean(x):
    """Mean over the window's whole cycles, or over the window when the tank holds none."""
    try:
        return measure.whole_cycle_average(t, x, tank, *end)
    except measure.MeasureError:
        return measure.time_average(t, x, *end)


gate_offset = max(abs(mean(wave[g] - wave[b])) for g, b in GATES.items())

print(f"t90_us = {t90 * 1e6:.4f}")
print(f"final_amplitude_v = {final:.4f}")
print(f"t90_counted = {int(counted)}")
print(f"gate_offset_end_mv = {gate_offset * 1e3:.2f}")

# time points and analysis time from ngspice's own counts
with open(os.path.join(run, "run.log")) as handle:
    bench.print_counts([handle.read()])
