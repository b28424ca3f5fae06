"""Calibration logic testbench and reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))
import table  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "logic")
RTL = os.path.join(ROOT, "rtl", "refosc_cal.sv")
TABLE = os.path.join(BENCH, "osc_table.svh")
TESTBENCHES = {
    "tb_refosc_cal": [os.path.join(BENCH, "tb_refosc_cal.sv"), os.path.join(BENCH, "osc_model.sv"), RTL],
    "tb_reset": [os.path.join(BENCH, "tb_reset.sv"), RTL],
}
FIGURES = {
    "tb_refosc_cal": {"failures": int, "cal_cycles": int, "reset_to_done_us": float},
    "tb_reset": {"reset_unknowns": int},
}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class LogicError(Exception):
    pass


def read_figures(text, kinds):
    """Figures printed as 'name = value', each exactly once and of its own kind."""
    figures = {}
    for name, kind in kinds.items():
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise LogicError(f"{name}: printed {len(found)} times, expected once")
        if not re.fullmatch(r"\d+" if kind is int else NUMBER, found[0]):
            raise LogicError(f"{name}: cannot read {found[0]!r}")
        figures[name] = kind(found[0])
    return figures


def count_lines(text, word):
    """Lines of a testbench's report that begin with a verdict word."""
    return sum(1 for line in text.splitlines() if line.startswith(word + " "))


def run(folder, name, sources):
    """Compile one testbench, run it, and return its stdout and stderr."""
    image = os.path.join(folder, f"{name}.vvp")
    compile_command = ["iverilog", "-g2012", "-I", BENCH, "-o", image] + sources
    result = subprocess.run(compile_command, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.compile.log"), "w") as handle:
        handle.write(" ".join(compile_command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name}: iverilog exited {result.returncode}, see {folder}/{name}.compile.log")
    print(f"{name}: compiled", file=sys.stderr, flush=True)

    # stream the testbench's progress while keeping its report
    report = []
    with open(os.path.join(folder, f"{name}.out"), "w") as output:
        process = subprocess.Popen(["vvp", "-n", image], cwd=folder, stdout=output, stderr=subprocess.PIPE, text=True)
        for line in process.stderr:
            report.append(line)
            print(line, end="", file=sys.stderr, flush=True)
        status = process.wait()
    errors = "".join(report)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(errors)
    if status != 0:
        raise LogicError(f"{name}: vvp exited {status}, see {folder}/{name}.log")
    with open(os.path.join(folder, f"{name}.out")) as handle:
        return handle.read(), errors


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("SIGNOFF_DIR is unset, so there is no run folder")
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise LogicError("not on the PATH: " + ", ".join(missing))
    os.makedirs(folder, exist_ok=True)

    # refuse a frequency table that no longer matches the JSON that it names
    with open(TABLE) as handle:
        text = handle.read()
    source = table.source_of(text)
    if text != table.render(table.read(os.path.join(ROOT, source)), source):
        raise LogicError(f"{os.path.relpath(TABLE, ROOT)} differs from {source}; rerun {table.SCRIPT}")

    figures = {}
    for name, sources in TESTBENCHES.items():
        output, report = run(folder, name, sources)
        figures.update(read_figures(output, FIGURES[name]))

        # every failure counted must have its own line
        if name == "tb_refosc_cal":
            fails = count_lines(report, "FAIL")
            if fails != figures["failures"]:
                raise LogicError(f"{name}: {fails} FAIL lines against failures = {figures['failures']}")
            if fails + count_lines(report, "PASS") == 0:
                raise LogicError(f"{name}: no check reported")

    for name in ("failures", "reset_unknowns", "cal_cycles", "reset_to_done_us"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, table.TableError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
