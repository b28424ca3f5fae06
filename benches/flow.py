"""Calibration logic through the stock flow, timed at the slow and fast corners."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from refosc import bench

ROOT = bench.ROOT
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
PLATFORM = "ihp-sg13g2"
DESIGN = "refosc_cal"
CORES = 2
TOOLS = ("make", "time", "yosys", "openroad", "klayout")
OUTER_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Time each corner with its own Liberty on the routed design. The kit's extraction rules hold
# one corner, so both read the flow's final SPEF. The SPEF is read again after the SDC,
# because OpenSTA times a load set after the SPEF wrongly until then.
RETIME = """\
read_db {odb}
define_corners {corners}
{liberty}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
foreach corner {{{corners}}} {{
    puts "slack $corner setup [sta::worst_slack -max -corner $corner]"
    puts "slack $corner hold [sta::worst_slack -min -corner $corner]"
}}
report_checks -path_delay min_max -format end -group_path_count 4
check_setup -verbose
"""


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise bench.BenchError(f"{path} is missing or empty")
    return path


def folders(work):
    tail = os.path.join(PLATFORM, DESIGN, "base")
    return {name: os.path.join(work, name, tail) for name in ("results", "logs", "reports")}


def run_flow(work):
    """The stock flow from synthesis to its final report, in one make call."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise bench.BenchError("FLOW_HOME does not point at the stock flow")
    arguments = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
        f"OPENROAD_EXE={shutil.which('openroad')}",
        f"YOSYS_EXE={shutil.which('yosys')}",
        "finish",
    ]
    log_path = os.path.join(work, "make.log")
    progress("synthesis")

    # Drop the settings of an outer make (make check), which would otherwise reach the flow's
    # own make as its command-line variables and job server.
    environment = {name: value for name, value in os.environ.items() if name not in OUTER_MAKE}

    # keep make's output and report each stage as it starts
    tail = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(arguments, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            tail = (tail + [line])[-20:]
            stage = re.match(r"Running \S+, stage (\S+)", line)
            if stage:
                progress(stage.group(1))
        process.wait()
    if process.returncode != 0:
        sys.stderr.writelines(tail)
        raise bench.BenchError(f"make exited {process.returncode}, see {log_path}")
    progress("flow done")


def route_violations(logs):
    """The detailed router's count after its last iteration (5_2_route.json)."""
    with open(need(os.path.join(logs, "5_2_route.json"))) as handle:
        metrics = json.load(handle)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise bench.BenchError(f"5_2_route.json has no {key}")
    return int(metrics[key])


def retime(work, paths):
    """Worst setup and hold slack of each corner from a fresh timing session."""
    platform = os.path.join(os.environ["FLOW_HOME"], "platforms", PLATFORM, "lib")
    liberty = "\n".join(f"read_liberty -corner {name} {need(os.path.join(platform, lib))}" for name, lib in CORNERS.items())
    script = RETIME.format(
        odb=need(os.path.join(paths["results"], "6_final.odb")),
        spef=need(os.path.join(paths["results"], "6_final.spef")),
        sdc=SDC,
        corners=" ".join(CORNERS),
        liberty=liberty,
    )
    script_path = os.path.join(work, "retime.tcl")
    with open(script_path, "w") as handle:
        handle.write(script)
    progress("timing the routed design at " + ", ".join(CORNERS))
    result = subprocess.run(
        ["openroad", "-exit", "-no_init", "-threads", "1", script_path],
        cwd=work, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    with open(os.path.join(work, "retime.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise bench.BenchError(f"openroad exited {result.returncode}, see {work}/retime.log")
    # refuse any error or warning, check_setup's among them
    for line in log.splitlines():
        if re.match(r"\[(ERROR|WARNING) |Error|Warning", line):
            raise bench.BenchError(f"timing session: {line.strip()}")

    # read one finite slack for each corner and check
    slacks = {}
    for corner, check, value in re.findall(r"^slack (\S+) (setup|hold) (\S+)$", log, re.M):
        number = float(value)
        if not math.isfinite(number) or abs(number) > 1e6:
            raise bench.BenchError(f"{check} slack at {corner} is {value}: nothing is timed")
        slacks[(corner, check)] = number
        progress(f"{corner} {check} slack {number:.3f} ns")
    wanted = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if set(slacks) != wanted:
        raise bench.BenchError(f"slack not read for {sorted(wanted - set(slacks))}, see {work}/retime.log")
    return slacks


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if not signoff_dir:
        raise bench.BenchError("SIGNOFF_DIR is not set")

    # check the tools
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise bench.BenchError("missing tools: " + ", ".join(missing))

    # The flow reads its variables with /usr/bin/python3 and with the python3 on the PATH.
    for python in ("/usr/bin/python3", "python3"):
        if subprocess.run([python, "-c", "import yaml"], capture_output=True).returncode != 0:
            raise bench.BenchError(f"the stock flow needs yaml in {python}")

    # start from an empty work folder
    work = os.path.join(os.path.abspath(signoff_dir), "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    paths = folders(work)

    # run the flow, then read its router metrics and time its result
    run_flow(work)
    violations = route_violations(paths["logs"])
    slacks = retime(work, paths)

    # print the slacks from retime.log and the violations from 5_2_route.json
    bench.print_figure("setup_slack_ns", min(slacks[corner, "setup"] for corner in CORNERS), 3)
    bench.print_figure("hold_slack_ns", min(slacks[corner, "hold"] for corner in CORNERS), 3)
    bench.print_figure("route_violations", violations, 0)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"CPU time {usage.ru_utime:.0f} s user, {usage.ru_stime:.0f} s system")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
