# Parallel device merge for extracted netlists

import argparse
import os
import re
import sys
from decimal import Decimal, InvalidOperation

# Kit MOS devices whose drain (first terminal) and source (third) may be exchanged
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION_PAIRS = (("ad", "as"), ("pd", "ps"))

# Kit resistors whose chains of identical segments may be joined: sheet resistance, head
# resistance at each end (ohm m) and the width correction, at the typical corner
RESISTORS = {"rhigh": (1360, 80e-6, -0.04e-6), "rppd": (260, 35e-6, 0.006e-6)}
HEAD_SHARE = 0.02

# Couplings under 1 fF go to ground at both ends. Hundreds of them between inner nets made
# the sparse factorisation of a transient ten times slower for a 0.01% change of frequency.
COUPLING_FLOOR = Decimal("1e-15")
GROUNDS = ("VSS", "0")

SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class MergeError(Exception):
    pass


class Instance:

    def __init__(self, line, number):
        self.line = line
        tokens = line.split()
        split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        positional = tokens[1:split]
        if len(positional) < 2:
            raise MergeError(f"line {number}: instance {tokens[0]} has no nets or no device")
        self.name = tokens[0]
        self.nets = positional[:-1]
        self.model = positional[-1]
        self.params = {}
        for token in tokens[split:]:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise MergeError(f"line {number}: cannot read parameter '{token}' of {self.name}")
            if key.lower() in self.params:
                raise MergeError(f"line {number}: parameter {key} given twice on {self.name}")
            self.params[key.lower()] = (key, value)
        self.count = Decimal(1)
        if "m" in self.params:
            self.count = number_value(self.params.pop("m")[1])
            if self.count is None or self.count <= 0 or self.count != self.count.to_integral_value():
                raise MergeError(f"line {number}: m of {self.name} is not a positive whole number")

    def key(self):
        # Orient a MOS device both ways and take the smaller key, so that swapped fingers meet
        keys = [self.oriented_key(False)]
        if self.reversible():
            keys.append(self.oriented_key(True))
        return min(keys)

    def reversible(self):
        # The kit's MOS subcircuits recompute all four junction values when as is zero, and
        # then make source and drain unlike for an even ng, so only given areas may swap.
        if self.model.lower() not in MOS_MODELS or len(self.nets) != 4:
            return False
        areas = [number_value(self.params.get(name, (name, "0"))[1]) for name in ("as", "ad")]
        return all(area is not None and area > 0 for area in areas)

    def oriented_key(self, swapped):
        nets = list(self.nets)
        values = {name: canonical(value) for name, (_, value) in self.params.items()}
        if swapped:
            nets[0], nets[2] = nets[2], nets[0]
            for drain, source in JUNCTION_PAIRS:
                values[drain], values[source] = values.get(source), values.get(drain)
            values = {name: value for name, value in values.items() if value is not None}
        return (self.model.lower(), tuple(nets), tuple(sorted(values.items())))

    def text(self, count):
        if count == 1:
            return " ".join(self.line.split())
        params = [f"{key}={value}" for key, value in self.params.values()]
        return " ".join([self.name, *self.nets, self.model, *params, f"m={count}"])


def number_value(text):
    match = NUMBER.match(text)
    if not match:
        return None
    mantissa, suffix = match.groups()
    try:
        value = Decimal(mantissa)
    except InvalidOperation:
        return None
    if suffix is None:
        return value
    if suffix.lower() == "mil":
        return value * Decimal("25.4e-6")
    return value.scaleb(SUFFIXES[suffix.lower()])


def canonical(text):
    value = number_value(text)
    return text if value is None else str(value.normalize())


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1].startswith("*"):
                raise MergeError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def merge(text):
    """Return the merged netlist and a count of devices in and instances out by model."""
    lines = logical_lines(text)

    # Find the one subcircuit
    starts = [i for i, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, (_, line) in enumerate(lines) if line.lower().startswith(".ends")]
    if not starts:
        raise MergeError("no .subckt in the netlist")
    if len(starts) > 1 or len(ends) > 1:
        raise MergeError("more than one subcircuit; expected one flat cell")
    if not ends or ends[0] < starts[0]:
        raise MergeError("the .subckt has no .ends")
    if len(lines[starts[0]][1].split()) < 2:
        raise MergeError(f"line {lines[starts[0]][0]}: .subckt without a name")
    begin, end = starts[0], ends[0]

    # Read the body, grouping instances by model, nets and parameters
    groups = {}
    terminals = {}
    body = []
    grounded = {}
    ports = lines[begin][1].split()[2:]
    ground = next((name for name in GROUNDS if name in ports), "0")
    for number, line in lines[begin + 1:end]:
        if not line or line.startswith("*") or line.startswith("."):
            body.append(line)
        elif line[0] in "xX":
            instance = Instance(line, number)
            expected = terminals.setdefault(instance.model.lower(), len(instance.nets))
            if len(instance.nets) != expected:
                raise MergeError(f"line {number}: {instance.name} has {len(instance.nets)} nets, "
                                 f"other {instance.model} instances have {expected}")
            group = groups.setdefault(instance.key(), [])
            if not group:
                body.append(group)
            group.append(instance)
        elif line[0] in "cC" and small_coupling(line, number):
            for net in line.split()[1:3]:
                grounded[net] = grounded.get(net, Decimal(0)) + number_value(line.split()[3])
        elif re.match(r"[a-wyzA-WYZ]\S*(\s+\S+){2,}$", line):
            body.append(line)
        else:
            raise MergeError(f"line {number}: cannot read '{line}'")
    if not groups:
        raise MergeError("no device instances in the subcircuit")

    # Write one instance a group, with the first member's name and orientation
    tally = {}
    merged = []
    for entry in body:
        if isinstance(entry, list):
            count = sum(instance.count for instance in entry)
            merged.append(entry[0].text(int(count)))
            devices, instances = tally.get(entry[0].model, (0, 0))
            tally[entry[0].model] = (devices + int(count), instances + 1)
        else:
            merged.append(entry)
    for index, (net, value) in enumerate(grounded.items()):
        merged.append(f"Cground{index} {net} {ground} {value.normalize():e}")
    merged, joined = series_merged(merged, set(ports), ground)
    head = [line for _, line in lines[:begin + 1]]
    tail = [line for _, line in lines[end:]]
    devices = sum(devices for devices, _ in tally.values())
    note = f"* parallel devices merged: {devices} devices in {len(groups)} instances"
    if grounded:
        note += f"; couplings under 1 fF moved to ground on {len(grounded)} nets"
    if joined:
        note += f"; {joined} resistor segments joined into their chains"
    return "\n".join(head[:-1] + [note, head[-1]] + merged + tail) + "\n", tally


def series_merged(lines, ports, ground):
    """Join chains of equal resistor segments whose inner nodes reach nothing but capacitors.

    A chain is joined only where the heads it drops are under 2% of its resistance, because
    the joined length must stay the drawn length. Each inner node's capacitors move half to
    each end."""
    resistors, uses = {}, {}
    for index, line in enumerate(lines):
        fields = line.split() if isinstance(line, str) else []
        if not fields:
            continue
        if fields[0][0] in "xX" and len(fields) >= 5 and fields[4].lower() in RESISTORS:
            params = dict(field.lower().split("=", 1) for field in fields[5:] if "=" in field)
            if params.get("m", "1") == "1" and canonical(params.get("b", "0")) == "0":
                resistors[index] = (fields, params)
        for net in fields[1:3] if fields[0][0] in "xXcC" else []:
            uses.setdefault(net, []).append(index)
    kind = {index: (fields[4].lower(), fields[3], canonical(params["w"])) for index, (fields, params) in resistors.items()}

    # find inner nodes: two segments of one kind and otherwise capacitors only
    inner = {}
    for net, users in uses.items():
        if net in ports or net in GROUNDS or net == ground:
            continue
        segments = [index for index in users if index in resistors]
        others = [index for index in users if index not in resistors]
        if len(segments) == 2 and segments[0] != segments[1] and kind[segments[0]] == kind[segments[1]] \
                and all(lines[index].split()[0][0] in "cC" for index in others):
            inner[net] = segments
    if not inner:
        return lines, 0

    # walk each chain from an end segment
    merged_away, replacement, moved = set(), {}, {}
    for start in resistors:
        if start in merged_away or start in replacement:
            continue
        ends = [net for net in resistors[start][0][1:3] if net not in inner]
        if len(ends) != 1:
            continue
        chain, nets, current, entry = [start], [ends[0]], start, ends[0]
        while True:
            fields = resistors[current][0]
            exit_net = fields[2] if fields[1] == entry else fields[1]
            nets.append(exit_net)
            if exit_net not in inner:
                break
            current = next(index for index in inner[exit_net] if index != current)
            chain.append(current)
            entry = exit_net
        if len(chain) < 2:
            continue
        model, bulk, _ = kind[start]
        sheet, head, offset = RESISTORS[model]
        width = float(number_value(resistors[start][1]["w"]))
        length = sum(float(number_value(resistors[index][1]["l"])) for index in chain)
        body = sheet * length / (width + offset)
        if (len(chain) - 1) * 2 * head / width > HEAD_SHARE * body:
            continue
        first = resistors[start][0]
        replacement[start] = f"{first[0]} {nets[0]} {nets[-1]} {bulk} {first[4]} w={resistors[start][1]['w']} l={length * 1e6:.6g}u"
        merged_away.update(chain[1:])
        for net in nets[1:-1]:
            moved[net] = (nets[0], nets[-1])

    # rewrite, moving the inner nodes' capacitors to the chain's ends
    result, joined = [], 0
    for index, line in enumerate(lines):
        if index in merged_away:
            joined += 1
            continue
        if index in replacement:
            result.append(replacement[index])
            continue
        fields = line.split() if isinstance(line, str) else []
        if fields and fields[0][0] in "cC" and (fields[1] in moved or fields[2] in moved):
            sides = [[(end, Decimal("0.5")) for end in moved[net]] if net in moved else [(net, Decimal(1))]
                     for net in fields[1:3]]
            value = number_value(fields[3])
            for count, ((a, share_a), (b, share_b)) in enumerate((x, y) for x in sides[0] for y in sides[1]):
                if a != b:
                    result.append(f"{fields[0]}_{count} {a} {b} {(value * share_a * share_b).normalize():e}")
            continue
        result.append(line)
    return result, joined


def small_coupling(line, number):
    """True for a capacitor between two signal nets that is below the coupling floor."""
    fields = line.split()
    if len(fields) < 4:
        raise MergeError(f"line {number}: capacitor {fields[0]} has no value")
    value = number_value(fields[3])
    if value is None:
        raise MergeError(f"line {number}: cannot read the value of {fields[0]}")
    return value < COUPLING_FLOOR and not set(fields[1:3]) & set(GROUNDS)


# Write beside the target and rename, so that a failed run leaves no partial netlist for make
def write_atomic(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    temporary = f"{path}.part"
    with open(temporary, "w") as output:
        output.write(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel devices of a flat extracted netlist.")
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("output", help="merged netlist to write")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, tally = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1

    write_atomic(args.output, merged)
    for model, (devices, instances) in sorted(tally.items()):
        print(f"merge: {args.netlist}: {model}, {devices} devices in {instances} instances")
    print(f"merge: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
