"""Differential output swing of the buffer bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from refosc import bench, measure

WINDOW = 0.3e-6

# swing over the last 0.3 us of each run
run = os.environ.get("SIGNOFF_DIR", ".")
swings = {}
for case in ("top", "bottom"):
    wave = measure.read_wrdata(os.path.join(run, f"buffer_{case}.txt"), ["outp", "outn"])
    t = wave["time"]
    out = wave["outp"] - wave["outn"]
    window = t >= t[-1] - WINDOW
    if measure.frequency(t, out, t[-1] - WINDOW, t[-1]) <= 0:
        raise measure.MeasureError(f"no oscillation at the {case} of the band")
    swings[case] = out[window].max() - out[window].min()
    print(f"swing_{case}_vpp = {swings[case]:.4f}")

print(f"swing_min_vpp = {measure.worst(list(swings.values()), key='min'):.4f}")

# time points and analysis time from ngspice's own counts
with open(os.path.join(run, "run.log")) as handle:
    bench.print_counts([handle.read()])
