"""The model's frequency of every band at VTUNE 1.65 V, from the model bench's run at each corner."""

import json
import os
import re
import sys

CORNERS = ("typ", "slow", "fast")
LINE = re.compile(r"^band (\d) at 1\.65 V: model ([\d.]+) MHz", re.M)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: model_freq.py SIGNOFF_RUN_FOLDER OUTPUT_JSON")
    folder, output = sys.argv[1:]
    table = {"source": f"the model bench's command.log at each corner in {folder}"}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "model", corner, "command.log")
        try:
            text = open(path).read()
        except OSError as error:
            sys.exit(f"model_freq: {error}")
        found = {int(code): float(value) for code, value in LINE.findall(text)}
        if sorted(found) != list(range(8)):
            sys.exit(f"model_freq: {path} does not give all eight bands")
        table[corner] = [found[code] for code in range(8)]
        print(f"model_freq: {corner} read", file=sys.stderr)
    with open(output, "w") as handle:
        json.dump(table, handle, indent=2)
        handle.write("\n")


if __name__ == "__main__":
    main()
