"""Unit tests for the model bench's own measurements."""

import importlib.util
import os
import tempfile
import unittest

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def write_wrdata(path, t, columns):
    with open(path, "w") as handle:
        for k in range(t.size):
            handle.write(" ".join(f"{t[k]:.12e} {column[k]:.12e}" for column in columns) + "\n")


class EchoTest(unittest.TestCase):

    def test_rows(self):
        log = "noise\ncore 0 0.1 -1e-3\ncore 1 0.2 -2e-3\nother 5\n"
        rows = model.echoes(log, "core", 3)
        self.assertEqual(rows.shape, (2, 3))
        self.assertAlmostEqual(rows[1, 2], -2e-3)

    def test_garbled(self):
        with self.assertRaises(model.bench.BenchError):
            model.echoes("core 0 0.1\n", "core", 3)

    def test_missing(self):
        with self.assertRaises(model.bench.BenchError):
            model.echoes("band 0 1 2 3\n", "core", 3)


class CrossingTest(unittest.TestCase):

    def test_falling_line(self):
        levels = [1.0, 1.5, 2.0]
        frequencies = [280e6 - 20e6 * (level - 1.0) for level in levels]
        self.assertAlmostEqual(model.crossing(levels, frequencies), 1.5, places=6)

    def test_order_of_points(self):
        levels = [2.0, 1.0, 1.5]
        frequencies = [260e6, 272e6, 269e6]
        self.assertAlmostEqual(model.crossing(levels, frequencies), 1.0 + 2e6 / 6e6, places=6)
        self.assertAlmostEqual(model.crossing(levels[::-1], frequencies[::-1]), 1.0 + 2e6 / 6e6, places=6)

    def test_past_the_end(self):
        self.assertAlmostEqual(model.crossing([1.0, 2.0], [290e6, 280e6]), 3.0, places=6)

    def test_rising_curve(self):
        with self.assertRaises(model.bench.BenchError):
            model.crossing([1.0, 2.0], [260e6, 280e6])


class RuleCodeTest(unittest.TestCase):
    """The logic's search and final compare, applied to frequencies at VTUNE 1.65 V."""

    def assert_code(self, counts, code):
        frequencies = np.array(counts) / model.COUNT_PER_HZ
        self.assertEqual(model.rule_code(frequencies)[0], code)

    def test_target_count(self):
        self.assertAlmostEqual(270e6 * model.COUNT_PER_HZ, 320.0, places=9)

    def test_counts_returned(self):
        counts = model.rule_code([275.653e6] * 8)[1]
        self.assertAlmostEqual(counts[3], 275.653e6 * model.COUNT_PER_HZ, places=9)

    def test_nearer_code_above(self):
        # band 4 reads 4.7 counts below 320 and band 3 6.6 above, so the compare moves to 4
        self.assert_code([369.0, 353.0, 338.8, 326.6, 315.3, 305.3, 296.1, 287.9], 4)

    def test_nearer_code_kept(self):
        self.assert_code([369.0, 353.0, 338.8, 324.6, 313.7, 305.3, 296.1, 287.9], 3)

    def test_tie_keeps_lower(self):
        self.assert_code([369.0, 353.0, 338.8, 326.0, 314.0, 305.3, 296.1, 287.9], 3)

    def test_every_band_above(self):
        self.assert_code([400.0, 390.0, 380.0, 370.0, 360.0, 350.0, 340.0, 330.0], 7)

    def test_every_band_below(self):
        self.assert_code([310.0, 300.0, 290.0, 280.0, 270.0, 260.0, 250.0, 240.0], 0)

    def test_at_target(self):
        self.assert_code([360.0, 350.0, 340.0, 330.0, 320.0, 310.0, 300.0, 290.0], 4)


class DescribeTest(unittest.TestCase):

    def run_core(self, conductance, capacitance, sign=1.0):
        omega = 2 * np.pi * model.PROBE_FREQUENCY
        period = 1 / model.PROBE_FREQUENCY
        t = np.arange(0, len(model.CORE_AMPLITUDES) * model.CORE_CYCLES * period, period / 100)
        stage = np.minimum((t / (model.CORE_CYCLES * period)).astype(int), len(model.CORE_AMPLITUDES) - 1)
        amplitude = model.CORE_AMPLITUDES[stage]
        vd = amplitude * np.sin(omega * t)
        into_core = conductance * vd + capacitance * amplitude * omega * np.cos(omega * t)
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "core.txt"), t, [2 + vd / 2, 2 - vd / 2, -sign * into_core])
            return model.describe(folder)

    def test_known_admittance(self):
        rows = self.run_core(-3e-3, 2e-12)
        omega = 2 * np.pi * model.PROBE_FREQUENCY
        np.testing.assert_allclose(rows[:, 1], -3e-3 * rows[:, 0], rtol=1e-2)
        np.testing.assert_allclose(rows[:, 2], omega * 2e-12 * rows[:, 0], rtol=1e-2)
        np.testing.assert_allclose(rows[:, 3], 2.0, rtol=1e-6)

    def test_source_current_sign(self):
        rows = self.run_core(-3e-3, 2e-12, sign=-1.0)
        self.assertTrue(np.all(rows[:, 1] > 0))

    def test_short_run(self):
        with tempfile.TemporaryDirectory() as folder:
            t = np.linspace(0, 10e-9, 50)
            write_wrdata(os.path.join(folder, "core.txt"), t, [t, t, t])
            with self.assertRaises(model.bench.BenchError):
                model.describe(folder)


class CalibrationTest(unittest.TestCase):

    def run_logic(self, done_at, code):
        t = np.linspace(0, 82e-6, 8201)
        high = 1.2
        settle = np.where(t < 19.5e-6, high, 0.0)
        done = np.where(t >= done_at, high, 0.0)
        bits = [np.full(t.size, high * ((code >> bit) & 1)) for bit in range(3)]
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "cal.txt"), t, bits + [settle, done, np.zeros(t.size)])
            return model.read_calibration(folder, high)

    def test_result(self):
        result = self.run_logic(78e-6, 3)
        self.assertEqual(result["code"], 3)
        self.assertEqual(result["fail"], 0)
        self.assertAlmostEqual(result["done_us"], 77.5, places=1)
        self.assertAlmostEqual(result["settle_us"], 19.0, places=1)

    def test_code_bits(self):
        self.assertEqual(self.run_logic(78e-6, 6)["code"], 6)
        self.assertEqual(self.run_logic(78e-6, 1)["code"], 1)

    def test_not_done(self):
        with self.assertRaises(model.bench.BenchError):
            self.run_logic(90e-6, 3)


if __name__ == "__main__":
    unittest.main()
