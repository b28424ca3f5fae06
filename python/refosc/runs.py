"""Logs and folders of the signoff runs that the make targets outside CI keep."""

import os
import re
import shlex

EXIT = re.compile(r"^exit status (\d+)$")


class RunError(Exception):
    pass


def read_log(path):
    """Command, its words and options, exit status and printed lines of one kept run log.

    A make target writes the signoff sim command on the first line and its exit status on
    the last, so a log without either is a run that was not made or did not finish.
    """
    if not os.path.exists(path):
        raise RunError(f"{path}: missing, so its run was not made")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 2 or not lines[0].startswith("signoff sim "):
        raise RunError(f"{path}: no signoff sim command on its first line")
    status = EXIT.match(lines[-1])
    if not status:
        raise RunError(f"{path}: no exit status on its last line, so its run did not finish")
    words = shlex.split(lines[0])
    options = {words[k]: words[k + 1] for k in range(len(words) - 1) if words[k].startswith("--")}
    return {"command": lines[0], "words": words, "options": options, "exit": int(status.group(1)),
            "printed": lines[1:-1]}


def netlist_kinds(folder):
    """Cells that a run simulated from their layout and from their schematic, by name."""
    if not os.path.isdir(folder):
        raise RunError(f"{folder}: missing")
    names = sorted(name[:-len(".spice")] for name in os.listdir(folder) if name.endswith(".spice"))
    if not names:
        raise RunError(f"{folder}: holds no netlist")
    schematic = [name[:-len(".schematic")] for name in names if name.endswith(".schematic")]
    extracted = [name for name in names if not name.endswith(".schematic")]
    return extracted, schematic
