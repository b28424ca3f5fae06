"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
LEVELS = ["spice/refosc.sp", "spice/refosc_core.sp", "spice/wires.sp", "benches/coil.sp"]
WORKERS = 4


class BenchError(Exception):
    pass


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def deck(title, body, levels=LEVELS, netlist=None):
    """A deck of the corner's header, the leaf cells, the levels above and a bench body."""
    env = environment()
    lines = [f"* {title}", f".include {env['header']}", f".include {netlist or env['netlist']}"]
    lines += [f".include {os.path.join(ROOT, level)}" for level in levels]
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def sources(code, vdd, vddl, vtune_source):
    """Supplies, reference current, VTUNE through 1 kohm and the band code."""
    bits = [vddl if code >> bit & 1 else 0 for bit in range(3)]
    return f"""
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
IREF vdd iref 200u
RIREF vdd iref 1Meg
CIREF vdd iref 1p
VT vt 0 {vtune_source}
RVT vt vtune 1k
VB0 band0 0 {bits[0]}
VB1 band1 0 {bits[1]}
VB2 band2 0 {bits[2]}
"""


def run(folder, name, text):
    """Run one deck single-threaded in its own folder and return its log."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)

    # refuse any run that ngspice did not finish cleanly
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {folder}/{name}.log")
    for line in log.splitlines():
        if re.search(r"\berror\b|timestep too small|singular matrix|doAnalyses", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    print(f"{name}: done", file=sys.stderr, flush=True)
    return log


def run_all(folder, decks):
    """Run named decks, at most four at a time, one thread each."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run, os.path.join(folder, name), name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)
