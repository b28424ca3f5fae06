"""Crossing corner table."""

import os
import re
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "python"))
from refosc import runs
SCRIPT = "benches/crossings/table.py"
FIGURES = re.compile(r"^(\w+) (\w+): (\w+=.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (\S+)(?: (\S+))? \((.*)\) at (\S+)$")
MORE = re.compile(r" and \d+ more$")


class TableError(runs.RunError):
    pass


def load(path):
    """A configuration with its includes, lists joined and corners merged by name."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    includes = config.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {"spec": [], "corner": [], "cell": [], "bench": [], "library": {}}
    for part in [load(include) for include in includes] + [config]:
        for key in ("spec", "cell", "bench"):
            merged[key] += part.get(key, [])
        merged["library"].update(part.get("library", {}))
        for corner in part.get("corner", []):
            known = next((item for item in merged["corner"] if item["name"] == corner["name"]), None)
            if known is None:
                merged["corner"].append(dict(corner))
            else:
                known.update(corner)
    return merged


def read_run(path):
    """Command, bench figures, judged rows, exit status and printed text of one run's log."""
    log = runs.read_log(path)
    words, options = log["words"], log["options"]
    run = {
        "command": log["command"],
        "config": words[2],
        "bench": words[3],
        "corner": options.get("--corner"),
        "samples": options.get("--samples"),
        "exit": log["exit"],
        "printed": log["printed"],
        "figures": {},
        "rows": {},
    }
    if run["corner"] is None:
        raise TableError(f"{path}: the command names no corner")

    # pick out the bench's figures and signoff's verdict on each row
    for line in run["printed"]:
        figures = FIGURES.match(line)
        if figures and figures.group(1) == run["bench"] and figures.group(2) == run["corner"]:
            # signoff shortens a long line of figures with "and N more"
            for pair in MORE.sub("", figures.group(3)).split(", "):
                name, _, value = pair.partition("=")
                run["figures"][name] = value
        row = ROW.match(line)
        if row and row.group(6) == run["corner"]:
            run["rows"][row.group(1)] = {"status": row.group(2), "value": row.group(3), "unit": row.group(4) or ""}
    return run


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = (f"{spec[key]:g}" if key in spec else None for key in ("min", "max"))
    if low and high:
        text = f"{low} to {high}{unit}"
    elif low:
        text = f"at least {low}{unit}"
    else:
        text = f"at most {high}{unit}"
    if spec.get("stretch"):
        text += " (stretch)"
    if spec.get("corners"):
        text += f", bound at {' and '.join(spec['corners'])} only"
    return text


def entries(run, config):
    """One entry for each row that the run's bench feeds: row, figure, limit and status."""
    fed = [spec for spec in config["spec"] if spec["figure"].split(".")[0] == run["bench"]]
    if not fed:
        raise TableError(f"{run['command']}: no row of {run['config']} reads the {run['bench']} bench")
    found = []
    for spec in fed:
        figure_name = spec["figure"].split(".", 1)[1]
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        judged = run["rows"].get(spec["name"])
        figure = f"{run['figures'][figure_name]}{unit}" if figure_name in run["figures"] else "not printed"
        if judged:
            figure = f"{judged['value']}{' ' + judged['unit'] if judged['unit'] else ''}"
            status = judged["status"]
        elif spec.get("samples") and run["samples"] == "0":
            status = "not judged, a mismatch row left out by --samples 0"
        else:
            status = "failed to run"
        found.append({"row": spec["name"], "figure": figure, "limit": limit_text(spec), "status": status})
    return found


def source_text(config):
    extracted = [cell["name"] for cell in config["cell"] if cell.get("extracted")]
    schematic = [name for name in config["library"].get("cells", []) if name not in extracted]
    text = "extracted " + join(extracted)
    if schematic:
        text += ", schematic " + join(schematic)
    return text


def join(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def line_block(items, indent):
    """Cell lines of a list-table, one line of a line block per item."""
    pad = " " * indent
    return "\n".join(("" if k == 0 else pad) + f"| {item}" for k, item in enumerate(items))


def corner_table(corners):
    lines = [
        ".. list-table:: Crossing corners",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - MOS",
        "     - VDD",
        "     - VDDL",
        "     - Temperature",
        "     - Resistors and capacitors",
    ]
    for corner in corners:
        res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
        passives = {"typ": "typical"}.get(res, res) if res == cap else f"resistors {res}, capacitors {cap}"
        lines += [
            f"   * - {corner['name']}",
            f"     - {corner['process']}",
            f"     - {corner['vdd']} V",
            f"     - {corner.get('params', {}).get('vddl', '')} V",
            f"     - {corner['temp']} C",
            f"     - {passives}",
        ]
    return lines


def result_table(results):
    lines = [
        ".. list-table:: Figures at the crossing corners",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Netlists",
        "     - Row",
        "     - Figure",
        "     - Limit",
        "     - Status",
        "     - Command",
    ]
    for run, source, found in results:
        lines += [
            f"   * - {run['corner']}",
            f"     - {run['bench']}",
            f"     - {source}",
            f"     - {line_block([item['row'] for item in found], 7)}",
            f"     - {line_block([item['figure'] for item in found], 7)}",
            f"     - {line_block([item['limit'] for item in found], 7)}",
            f"     - {line_block([item['status'] for item in found], 7)}",
            f"     - ``{run['command']}``",
        ]
    return lines


def missed_table(results):
    lines = [
        ".. list-table:: Rows missed or not run at a crossing corner",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Row",
        "     - Figure",
        "     - Limit",
        "     - Status",
    ]
    count = 0
    for run, _, found in results:
        for item in found:
            if item["status"].startswith("met") or item["status"].startswith("not judged"):
                continue
            count += 1
            lines += [
                f"   * - {run['corner']}",
                f"     - {run['bench']}",
                f"     - {item['row']}",
                f"     - {item['figure']}",
                f"     - {item['limit']}",
                f"     - {item['status']}",
            ]
    return (lines if count else []), count


def failure_text(results):
    """What each run that failed printed, as literal blocks."""
    lines = []
    for run, _, found in results:
        if not any(item["status"] == "failed to run" for item in found):
            continue
        lines += ["", f"``{run['command']}`` exited with status {run['exit']} and printed:", "", "::", ""]
        lines += [f"   {line}" for line in run["printed"]] or ["   (nothing)"]
    return lines


def document(results, corners):
    missed, count = missed_table(results)
    failures = failure_text(results)
    text = [
        f".. Generated by {SCRIPT} from the runs of make crossings. Do not edit.",
        "",
        "Crossing corners",
        "================",
        "",
        f"This page is generated by ``{SCRIPT}`` from the runs of ``make crossings``.",
        "The figures come from the extracted layout of refosc_gm, refosc_tail and refosc_tank with",
        "the schematic of refosc_buffer, which is what ``signoff/refosc.toml`` simulates. The gm, tail",
        "and tank benches simulate the extracted layout of their own cell alone. These runs are outside",
        "CI, and each figure comes from the run of the command in its row.",
        "",
        "The crossings pair the ends of the supply and temperature ranges and the process corners in",
        "ways that the CI corners do not. VDDL moves with VDD, as it does in the CI corners.",
        "",
    ]
    text += corner_table(corners)
    text += [
        "",
        "Each row's limit is the one of its configuration. signoff prints the rows of the whole",
        "oscillator as met or missed on the schematic, because refosc_buffer is still a schematic.",
        "The osc bench runs with ``--samples 0``, so its mismatch rows are shown with the figure of",
        "the run without mismatch and are not judged. The tune bench runs at x1 and x2 only, and the",
        "pn bench is not run at the crossings.",
        "",
    ]
    text += result_table(results)
    text += ["", "Misses", "------", ""]
    if count:
        text += [f"{count} rows are missed or did not run at a crossing corner.", ""] + missed
    else:
        text += ["Every judged row is met at every crossing corner."]
    if failures:
        text += ["", "Runs that failed", "----------------"] + failures
    return "\n".join(text) + "\n", count


def main():
    if len(sys.argv) < 3:
        raise TableError(f"usage: python3 {SCRIPT} OUTPUT.rst LOG...")
    output, logs = sys.argv[1], sys.argv[2:]

    # read every run and the configuration that it names
    configs, results, corners = {}, [], []
    for path in logs:
        run = read_run(path)
        print(f"table: read {path}", flush=True)
        if run["config"] not in configs:
            configs[run["config"]] = load(run["config"])
        config = configs[run["config"]]
        corner = next((item for item in config["corner"] if item["name"] == run["corner"]), None)
        if corner is None:
            raise TableError(f"{path}: corner {run['corner']} is not in {run['config']}")
        if corner not in corners:
            corners.append(corner)
        results.append((run, source_text(config), entries(run, config)))

    # order by crossing, keeping the benches in the order given
    results.sort(key=lambda result: result[0]["corner"])
    corners.sort(key=lambda item: item["name"])

    text, count = document(results, corners)
    with open(output, "w") as handle:
        handle.write(text)
    print(f"table: wrote {output}, {len(results)} runs, {count} rows missed or not run", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"table: {error}", file=sys.stderr)
        sys.exit(1)
