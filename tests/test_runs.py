"""Unit tests for reading the run logs and netlist folders of the make targets outside CI."""

import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "python"))
from refosc import runs

CASES = os.path.join(ROOT, "tests", "cases")


class LogTest(unittest.TestCase):

    def test_good_log(self):
        log = runs.read_log(os.path.join(CASES, "runlog_good.log"))
        self.assertEqual(log["exit"], 1)
        self.assertEqual(log["options"]["--corner"], "vdd3v0")
        self.assertEqual(log["options"]["--out"], "build/signoff/pushing_vdd3v0")
        self.assertEqual(log["words"][3], "osc")
        self.assertEqual(log["printed"], ["osc vdd3v0: freq_mhz=267.83"])

    def test_unfinished_run(self):
        with self.assertRaises(runs.RunError):
            runs.read_log(os.path.join(CASES, "runlog_unfinished.log"))

    def test_no_command(self):
        with self.assertRaises(runs.RunError):
            runs.read_log(os.path.join(CASES, "runlog_no_command.log"))

    def test_missing_log(self):
        with self.assertRaises(runs.RunError):
            runs.read_log(os.path.join(CASES, "runlog_none.log"))


class NetlistTest(unittest.TestCase):

    def test_kinds(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("refosc_tank.spice", "refosc_buffer.schematic.spice", "refosc_gm.spice", "notes.txt"):
                open(os.path.join(folder, name), "w").close()
            self.assertEqual(runs.netlist_kinds(folder), (["refosc_gm", "refosc_tank"], ["refosc_buffer"]))

    def test_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(runs.RunError):
                runs.netlist_kinds(folder)

    def test_missing_folder(self):
        with self.assertRaises(runs.RunError):
            runs.netlist_kinds(os.path.join(CASES, "no_such_folder"))


if __name__ == "__main__":
    unittest.main()
