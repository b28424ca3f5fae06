"""Unit tests for the deck assembly and run logs."""

import os
import sys
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from refosc import bench  # noqa: E402

ENVIRONMENT = {
    "SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/header.sp", "SIGNOFF_NETLIST": "/run/cells.spice",
    "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "typ",
}


class DeckTest(unittest.TestCase):

    def test_order(self):
        with mock.patch.dict(os.environ, ENVIRONMENT):
            text = bench.deck("tune band 3", "\n.param code = 3\n", ["/run/opened.sp"])
        lines = text.splitlines()
        self.assertEqual(lines, [
            "* tune band 3", ".include /run/header.sp", ".include /run/cells.spice",
            ".include /run/opened.sp", f".include {bench.HARNESS}", ".param code = 3", ".end"])

    def test_harness_exists(self):
        self.assertTrue(os.path.isfile(bench.HARNESS))

    def test_outside_signoff(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(bench.BenchError):
                bench.deck("tune band 3", "")


class TimePointsTest(unittest.TestCase):

    def test_sum_of_runs(self):
        log = "No. of Data Rows : 208\nTransient timepoints = 208\nTransient timepoints = 308\n"
        self.assertEqual(bench.time_points(log), 516)

    def test_missing(self):
        with self.assertRaises(bench.BenchError):
            bench.time_points("No. of Data Rows : 208\n")


class AnalysisSecondsTest(unittest.TestCase):

    def test_sum_of_runs(self):
        log = "Total analysis time (seconds) = 0.701731\nTransient timepoints = 200008\nTotal analysis time (seconds) = 1.41926\n"
        self.assertAlmostEqual(bench.analysis_seconds(log), 2.120991)

    def test_missing(self):
        with self.assertRaises(bench.BenchError):
            bench.analysis_seconds("Transient timepoints = 208\n")


if __name__ == "__main__":
    unittest.main()
