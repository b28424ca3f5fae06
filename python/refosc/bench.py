"""Deck assembly, ngspice runs and run logs of the benches."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
HARNESS = os.path.join(ROOT, "benches", "harness.sp")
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


def deck(title, body, includes=()):
    """A deck of the corner's header, the leaf cells, the bench harness and a bench body."""
    env = environment()
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {HARNESS}", body.strip(), ".end", ""]
    return "\n".join(lines)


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


def time_points(log):
    """ngspice's count of transient time points, summed over the rusage reports in a log."""
    counts = re.findall(r"^Transient timepoints = (\d+)", log, re.M)
    if not counts:
        raise BenchError("no transient time points reported in the log")
    return sum(int(count) for count in counts)


def analysis_seconds(log):
    """ngspice's own analysis time, summed over the rusage reports in a log.

    ngspice times an analysis by the clock, so a run that waits for a core counts the wait.
    """
    times = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    if not times:
        raise BenchError("no analysis time reported in the log")
    return sum(float(time) for time in times)


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def print_counts(logs):
    """ngspice's time points and analysis time, summed over the logs of a bench's runs."""
    print_figure("tran_points", sum(time_points(log) for log in logs), 0)
    print_figure("analysis_s", sum(analysis_seconds(log) for log in logs), 1)
