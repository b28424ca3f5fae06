"""Largest device voltages of each group, steady and across fast VTUNE moves."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from refosc import bench

# the harness's device under test, and the levels that join the leaf cells
TOP = "Xdut tankp tankn outp outn vtune band0 band1 band2 settle iref vdd vddl 0 refosc"
LEVELS = ["spice/refosc.sp", "spice/refosc_core.sp"]
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
CELLS = {"refosc_gm": "gm pair", "refosc_tail": "tail", "refosc_buffer": "buffer"}
GROUPS = ["gm pair", "tail", "buffer", "bank switches", "settle switches", "varactors", "level shifters"]

# VTUNE held at 0.3 V, stepped to 3.0 V in 10 ns with the gates left where they were, settled
# there, then stepped back; SETTLE is high while the gates settle (seconds, volts). Readings
# start once the bench's kick has grown into the oscillation, because start-up from the
# supply ramp is the startup bench's case.
READ_FROM = 0.5e-6
SCHEDULE = "pwl(0 0.3 1.0u 0.3 1.01u 3.0 2.1u 3.0 2.11u 0.3)"
SETTLE = "pwl(0 {vddl} 0.9u {vddl} 0.902u 0 1.5u 0 1.502u {vddl} 2.0u {vddl} 2.002u 0)"
STOP = 2.6e-6
BANDS = (0, 7)


def subcircuits(texts):
    """Every .subckt of the given netlists: name to (ports, body lines)."""
    found = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                current = fields[1].lower()
                found[current] = (ports, [])
            elif fields[0].lower() == ".ends":
                current = None
            elif current and fields[0][0] in "xX":
                found[current][1].append(fields)
    return found


def devices(definitions, fields, path, nets, cell):
    """MOS devices under one instance, with their nets named as ngspice names them."""
    positional = [field for field in fields[1:] if "=" not in field]
    model = positional[-1].lower()
    local = [net.lower() for net in positional[:-1]]
    if model in MOS:
        yield f"{path}.{fields[0].lower()}", model, [nets(net) for net in local], cell
        return
    if model not in definitions:
        return
    ports, body = definitions[model]
    if len(ports) != len(local):
        raise bench.BenchError(f"{path}: {len(local)} nets for the {len(ports)} ports of {model}")
    mapping = {port.lower(): nets(net) for port, net in zip(ports, local)}
    here = f"{path}.{fields[0].lower()}" if path else fields[0].lower()

    def inner(net):
        return "0" if net == "0" else mapping.get(net, f"{here}.{net}")

    for line in body:
        yield from devices(definitions, line, here, inner, cell or (model if model in CELLS or model == "refosc_tank" else None))


def group(model, nets, cell, path):
    """The device group of one MOS device."""
    if cell in CELLS:
        return CELLS[cell]
    drain, gate, source, _ = nets
    if model.endswith("pmos") and drain == source == "vtune":
        return "varactors"
    if "settle_h" in gate:
        return "settle switches"
    if model.endswith("nmos") and re.search(r"\.en\d$", gate) and "levelshift" not in path:
        return "bank switches"
    return "level shifters"


def stress_deck(code, measures):
    lines = "\n".join(measures)
    return f"""
.param code = {code}
.param vtune = "{SCHEDULE}"
VS s 0 {SETTLE}
IKICK tankp tankn pwl(0 0 1n 50u 2n 0)
.control
set num_threads=1
tran 10p {STOP:.4e} 0 150p
{lines}
rusage time tranpoints
.endc
"""


def main():
    env = bench.environment()
    folder = env["dir"]

    # find every MOS device and the nets of its terminals
    texts = [open(env["netlist"]).read()] + [open(os.path.join(bench.ROOT, level)).read() for level in LEVELS]
    definitions = subcircuits(texts)
    found = list(devices(definitions, TOP.split(), "", lambda net: net.lower(), None))
    if not found:
        raise bench.BenchError("no MOS devices found under the harness's device under test")

    # measure each terminal pair's largest magnitude over the run
    def node(net):
        return "0" if net == "0" else f"v({net})"

    measures, index = [], []
    for number, (path, model, nets, cell) in enumerate(found):
        drain, gate, source, _ = nets
        name = group(model, nets, cell, path)
        for kind, first, second in (("vgs", gate, source), ("vgd", gate, drain), ("vds", drain, source)):
            if first == second:
                continue
            label = f"s{number}_{kind}"
            measures.append(f"let {label} = vecmax(abs({node(first)} - {node(second)}) * (time gt {READ_FROM:.3e}))")
            measures.append(f'echo "{label} = $&{label}"')
            index.append((label, name, kind, path))
    decks = {f"band{code}": bench.deck(f"stress band {code}", stress_deck(code, measures)) for code in BANDS}
    logs = bench.run_all(folder, decks)

    # keep the largest of each group and kind
    largest = {}
    for band, log in logs.items():
        values = dict(re.findall(r"^(s\d+_v\w\w) = (\S+)$", log, re.M))
        for label, name, kind, path in index:
            if label not in values:
                raise bench.BenchError(f"{band}: {label} ({path} {kind}) missing from the log")
            value = float(values[label])
            if value > largest.get((name, kind), (-1.0, ""))[0]:
                largest[(name, kind)] = (value, f"{path} in {band}")
    for name in GROUPS:
        if not any(key[0] == name for key in largest):
            raise bench.BenchError(f"no device found for the group {name}")

    for (name, kind), (value, where) in sorted(largest.items()):
        print(f"{name} {kind}: {value:.3f} V at {where}", file=sys.stderr)
        bench.print_figure(f"{name.replace(' ', '_')}_{kind}_v", value, 3)
    worst = max(largest.items(), key=lambda item: item[1][0])
    print(f"largest: {worst[0][0]} {worst[0][1]} {worst[1][0]:.3f} V at {worst[1][1]}", file=sys.stderr)
    bench.print_figure("max_v", worst[1][0], 3)
    bench.print_counts(logs.values())


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
