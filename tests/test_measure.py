"""Unit tests for the waveform measurements."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from refosc.measure import (  # noqa: E402
    MeasureError, crossings, cycle_mean, envelope, fit_slope, frequency, leeson,
    read_wrdata, settling_error, startup_time, time_average, whole_cycle_average, worst)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
F_OSC = 270e6


def uneven_time(stop, low, high, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(2 * stop / (low + high)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def oscillation(amplitude, stop=300e-9, seed=11):
    t = uneven_time(stop, 5e-12, 25e-12, seed)
    return t, amplitude(t) * np.sin(2 * np.pi * F_OSC * t)


class ReaderTest(unittest.TestCase):

    def test_good_file(self):
        data = read_wrdata(os.path.join(CASES, "wrdata_good.txt"), ["vdiff", "vtune"])
        self.assertEqual(sorted(data), ["time", "vdiff", "vtune"])
        np.testing.assert_array_equal(data["time"], [0.0, 1e-10, 2.5e-10, 4e-10, 6e-10])
        np.testing.assert_array_equal(data["vdiff"], [0.0, 0.25, 0.5, -0.25, -0.5])
        np.testing.assert_array_equal(data["vtune"], [1.65, 1.64, 1.63, 1.62, 1.61])

    def test_temporary_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "single.txt")
            with open(path, "w") as handle:
                handle.write(" 0.0 1.0\n 1e-9 -1.0\n\n 2e-9 0.5\n")
            data = read_wrdata(path, ["v"])
        np.testing.assert_array_equal(data["time"], [0.0, 1e-9, 2e-9])
        np.testing.assert_array_equal(data["v"], [1.0, -1.0, 0.5])

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "no such file"):
                read_wrdata(os.path.join(folder, "absent.txt"), ["v"])

    def test_empty_file(self):
        with self.assertRaisesRegex(MeasureError, "no data"):
            read_wrdata(os.path.join(CASES, "wrdata_empty.txt"), ["vdiff", "vtune"])

    def test_garbled_line(self):
        with self.assertRaisesRegex(MeasureError, r":3: cannot read as numbers"):
            read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["vdiff", "vtune"])

    def test_short_row(self):
        with self.assertRaisesRegex(MeasureError, r":2: 3 columns, expected 4"):
            read_wrdata(os.path.join(CASES, "wrdata_columns.txt"), ["vdiff", "vtune"])

    def test_names_against_columns(self):
        with self.assertRaisesRegex(MeasureError, r":1: 4 columns, expected 6"):
            read_wrdata(os.path.join(CASES, "wrdata_good.txt"), ["vdiff", "vtune", "vdd"])
        with self.assertRaisesRegex(MeasureError, r":1: 4 columns, expected 2"):
            read_wrdata(os.path.join(CASES, "wrdata_good.txt"), ["vdiff"])

    def test_time_mismatch(self):
        with self.assertRaisesRegex(MeasureError, "time column of 'vtune' differs"):
            read_wrdata(os.path.join(CASES, "wrdata_time_mismatch.txt"), ["vdiff", "vtune"])

    def test_time_repeat(self):
        with self.assertRaisesRegex(MeasureError, "not strictly increasing"):
            read_wrdata(os.path.join(CASES, "wrdata_time_repeat.txt"), ["vdiff", "vtune"])

    def test_bad_names(self):
        path = os.path.join(CASES, "wrdata_good.txt")
        for names in ([], ["v", "v"], ["time", "v"], ["v", ""]):
            with self.subTest(names=names):
                with self.assertRaises(MeasureError):
                    read_wrdata(path, names)


class CrossingTest(unittest.TestCase):

    def test_frequency_uneven_sampling(self):
        t = uneven_time(100e-9, 5e-12, 25e-12, seed=3)
        v = 0.8 * np.sin(2 * np.pi * F_OSC * t + 0.3)
        measured = frequency(t, v, 5e-9, 95e-9)
        self.assertLess(abs(measured / F_OSC - 1), 1e-5)

    def test_rise_and_fall_edges(self):
        # build a 10 ns trapezoid, high for 30 %
        period = 10e-9
        corners_t = np.array([0.0, 1.0, 3.0, 4.0, 10.0]) * 1e-9
        corners_v = np.array([-1.0, 1.0, 1.0, -1.0, -1.0])
        t = uneven_time(5 * period, 20e-12, 80e-12, seed=5)
        v = np.interp(t % period, corners_t, corners_v)

        rise = crossings(t, v, 0.0, "rise")
        fall = crossings(t, v, 0.0, "fall")
        np.testing.assert_allclose(rise, (0.5 + 10 * np.arange(rise.size)) * 1e-9, rtol=0, atol=1e-15)
        np.testing.assert_allclose(fall, (3.5 + 10 * np.arange(fall.size)) * 1e-9, rtol=0, atol=1e-15)
        self.assertGreaterEqual(rise.size, 4)
        self.assertAlmostEqual(frequency(t, v, 0.0, t[-1]) / 100e6, 1.0, places=9)

    def test_level(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 2.0, 0.0, 2.0])
        np.testing.assert_allclose(crossings(t, v, 0.5, "rise"), [0.25, 2.25])
        np.testing.assert_allclose(crossings(t, v, 0.5, "fall"), [1.75])

    def test_bad_edge(self):
        t = np.linspace(0, 1, 5)
        with self.assertRaisesRegex(MeasureError, "edge"):
            crossings(t, np.sin(t), 0.0, "both")

    def test_too_few_crossings(self):
        t = np.linspace(0, 10e-9, 1000)
        v = np.sin(2 * np.pi * F_OSC * t)
        with self.assertRaisesRegex(MeasureError, "at least 3"):
            frequency(t, v, 0.0, 5e-9)

    def test_bad_waveform(self):
        with self.assertRaisesRegex(MeasureError, "strictly increasing"):
            crossings([0.0, 2.0, 1.0], [1.0, -1.0, 1.0])
        with self.assertRaisesRegex(MeasureError, "samples"):
            crossings([0.0, 1.0], [1.0, -1.0, 1.0])


class AverageTest(unittest.TestCase):

    def test_ramp_dense_near_start(self):
        t = 10.0 * np.linspace(0.0, 1.0, 12) ** 3
        x = t.copy()
        self.assertLess(np.mean(x), 4.0)
        self.assertAlmostEqual(time_average(t, x, 0.0, 10.0), 5.0, places=12)
        self.assertAlmostEqual(time_average(t, x, 2.5, 7.25), 4.875, places=12)

    def test_step_dense_while_high(self):
        # sample 1 densely on [0, 1], then 0 sparsely on [2, 10]
        t = np.concatenate((np.linspace(0.0, 1.0, 101), np.linspace(2.0, 10.0, 5)))
        x = np.concatenate((np.ones(101), np.zeros(5)))
        self.assertGreater(np.mean(x), 0.9)
        self.assertAlmostEqual(time_average(t, x, 0.0, 10.0), 0.15, places=12)

    def test_window_errors(self):
        t = np.linspace(0.0, 1.0, 11)
        with self.assertRaisesRegex(MeasureError, "empty window"):
            time_average(t, t, 0.5, 0.5)
        with self.assertRaisesRegex(MeasureError, "outside"):
            time_average(t, t, 0.5, 1.5)
        with self.assertRaisesRegex(MeasureError, "outside"):
            time_average(t, t, -0.1, 0.5)

    def test_cycle_mean(self):
        t = np.array([0.0, 0.5, 4.0, 8.0])
        np.testing.assert_allclose(cycle_mean(t, t, [1.0, 3.0, 6.0]), [2.0, 4.5])
        with self.assertRaises(MeasureError):
            cycle_mean(t, t, [3.0, 1.0])
        with self.assertRaises(MeasureError):
            cycle_mean(t, t, [1.0, 9.0])

    def test_whole_cycle_average(self):
        # a 1 V offset under a 2 V sine; a window of 10.3 cycles biases a plain mean
        t = np.linspace(0.0, 12e-9, 12001)
        carrier = np.sin(2 * np.pi * 1e9 * t)
        x = 1.0 + 2.0 * carrier
        self.assertGreater(abs(time_average(t, x, 0.5e-9, 10.8e-9) - 1.0), 0.02)
        self.assertAlmostEqual(whole_cycle_average(t, x, carrier, 0.5e-9, 10.8e-9), 1.0, places=5)
        with self.assertRaisesRegex(MeasureError, "no whole cycle"):
            whole_cycle_average(t, x, carrier, 0.1e-9, 0.9e-9)

    def test_settling_error(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        x = np.array([1.0, 1.05, 0.9, 1.01, 1.0])
        self.assertAlmostEqual(settling_error(t, x, 1.0, 0.5, 4.0), 0.1, places=12)
        self.assertAlmostEqual(settling_error(t, x, 1.0, 2.5, 4.0), 0.045, places=12)
        self.assertAlmostEqual(settling_error(t, x, 0.9, 3.0, 4.0), 0.11, places=12)


class StartupTest(unittest.TestCase):
    TAU = 20e-9
    WINDOW = 50e-9

    def test_envelope_constant(self):
        t, v = oscillation(lambda t: np.full_like(t, 1.2))
        centres, amplitudes = envelope(t, v)
        self.assertGreater(amplitudes.size, 70)
        np.testing.assert_allclose(amplitudes, 1.2, rtol=1e-3)
        np.testing.assert_allclose(np.diff(centres), 1 / F_OSC, rtol=1e-4)

    def test_envelope_flat_signal(self):
        t = np.linspace(0.0, 1e-6, 100)
        centres, amplitudes = envelope(t, np.full_like(t, 0.3))
        self.assertEqual(centres.size, 0)
        self.assertEqual(amplitudes.size, 0)

    def test_growing(self):
        t, v = oscillation(lambda t: 2.0 * (1 - np.exp(-t / self.TAU)))
        t90, final, counted = startup_time(t, v, self.WINDOW)
        self.assertTrue(counted)
        self.assertAlmostEqual(final, 2.0, delta=0.01)
        self.assertLess(abs(t90 - self.TAU * math.log(10)), 1 / F_OSC)

    def test_growing_below_minimum(self):
        t, v = oscillation(lambda t: 2.0 * (1 - np.exp(-t / self.TAU)))
        run, final, counted = startup_time(t, v, self.WINDOW, min_amplitude=2.5)
        self.assertFalse(counted)
        self.assertEqual(run, t[-1] - t[0])

    def test_small_constant(self):
        t, v = oscillation(lambda t: np.full_like(t, 0.5))
        run, final, counted = startup_time(t, v, self.WINDOW)
        self.assertFalse(counted)
        self.assertEqual(run, t[-1] - t[0])
        self.assertAlmostEqual(final, 0.5, delta=0.005)

    def test_large_constant(self):
        t, v = oscillation(lambda t: np.full_like(t, 2.0))
        run, final, counted = startup_time(t, v, self.WINDOW)
        self.assertFalse(counted)
        self.assertEqual(run, t[-1] - t[0])

    def test_decaying(self):
        t, v = oscillation(lambda t: 2.0 * np.exp(-t / self.TAU))
        run, final, counted = startup_time(t, v, self.WINDOW)
        self.assertFalse(counted)
        self.assertEqual(run, t[-1] - t[0])
        self.assertLess(final, 0.01)

    def test_decaying_to_plateau(self):
        t, v = oscillation(lambda t: 2.0 + 2.0 * np.exp(-t / self.TAU))
        run, final, counted = startup_time(t, v, self.WINDOW)
        self.assertFalse(counted)
        self.assertEqual(run, t[-1] - t[0])

    def test_still_growing(self):
        t, v = oscillation(lambda t: 2.3 * (1 - np.exp(-t / 150e-9)))
        run, final, counted = startup_time(t, v, self.WINDOW)
        self.assertFalse(counted)
        self.assertEqual(run, t[-1] - t[0])
        self.assertGreater(final, 1.5)
        self.assertLess(final, 2.1)

    def test_bad_arguments(self):
        t, v = oscillation(lambda t: np.full_like(t, 1.0), stop=20e-9)
        for options in ({"final_window": 0.0}, {"final_window": 30e-9},
                        {"final_window": 5e-9, "threshold": 1.5},
                        {"final_window": 5e-9, "flatness": -0.1}):
            with self.subTest(options=options):
                with self.assertRaises(MeasureError):
                    startup_time(t, v, **options)


class WorstTest(unittest.TestCase):

    def test_both_orders(self):
        self.assertEqual(worst([1, 3]), 3.0)
        self.assertEqual(worst([3, 1]), 3.0)
        self.assertEqual(worst([1, 3], key="min"), 1.0)
        self.assertEqual(worst([3, 1], key="min"), 1.0)
        self.assertEqual(worst([-2.0, -5.0], key="max"), -2.0)

    def test_errors(self):
        with self.assertRaisesRegex(MeasureError, "no values"):
            worst([])
        with self.assertRaisesRegex(MeasureError, "NaN"):
            worst([1.0, float("nan")])
        with self.assertRaisesRegex(MeasureError, "key"):
            worst([1.0], key="mean")


class LeesonTest(unittest.TestCase):
    TANK = dict(f0=270e6, fm=1e6, amplitude=1.0, rp=500.0, ql=10.0, noise_factor=2.0,
                flicker_corner=100e3, temperature_k=300.0)

    def test_tank_terms(self):
        # Psig = 1.0**2 / (2 * 500) = 1e-3 W
        # 2 F k T = 2 * 2 * 1.380649e-23 * 300 = 1.6567788e-20 J
        # (f0 / (2 QL fm))**2 = (270e6 / 20e6)**2 = 13.5**2 = 182.25
        # white = 1.6567788e-20 / 1e-3 * 182.25 = 3.0194794e-15 -> -145.2007 dBc/Hz
        # with flicker: 3.0194794e-15 * (1 + 0.1) = 3.3214273e-15 -> -144.7868 dBc/Hz
        terms = leeson(modulation=[], **self.TANK)
        self.assertEqual(sorted(terms), ["leeson", "leeson_white", "total"])
        self.assertAlmostEqual(terms["leeson_white"], -145.2007, places=3)
        self.assertAlmostEqual(terms["leeson"], -144.7868, places=3)
        self.assertAlmostEqual(terms["total"], terms["leeson"], places=12)

    def test_modulation_term(self):
        # vtune: K = 10 MHz/V, S = 1e-16 V^2/Hz (10 nV/rtHz)
        # K^2 S / (2 fm^2) = 1e14 * 1e-16 / 2e12 = 5e-15 -> -143.0103 dBc/Hz
        # total = 3.3214273e-15 + 5e-15 = 8.3214273e-15 -> -140.7980 dBc/Hz
        terms = leeson(modulation=[("vtune", 10e6, 1e-16)], **self.TANK)
        self.assertAlmostEqual(terms["vtune"], -143.0103, places=3)
        self.assertAlmostEqual(terms["total"], -140.7980, places=3)

        # negative gain squares away
        terms = leeson(modulation=[("vtune", -10e6, 1e-16)], **self.TANK)
        self.assertAlmostEqual(terms["vtune"], -143.0103, places=3)

    def test_errors(self):
        for name in ("f0", "fm", "amplitude", "rp", "ql", "noise_factor", "temperature_k"):
            with self.subTest(name=name):
                with self.assertRaisesRegex(MeasureError, name):
                    leeson(modulation=[], **dict(self.TANK, **{name: -1.0}))
        with self.assertRaises(MeasureError):
            leeson(modulation=[], **dict(self.TANK, flicker_corner=-1.0))
        for entry in (("vtune", 10e6), ("vtune", 10e6, 0.0), ("total", 10e6, 1e-16)):
            with self.subTest(entry=entry):
                with self.assertRaises(MeasureError):
                    leeson(modulation=[entry], **self.TANK)


class SlopeTest(unittest.TestCase):

    def test_central_difference(self):
        x = np.array([0.0, 0.5, 1.5, 2.0, 3.5])
        y = x ** 2
        self.assertAlmostEqual(fit_slope(x, y, 1.5), 0.5 + 2.0, places=12)
        self.assertAlmostEqual(fit_slope(x, y, 1.0), 0.5 + 1.5, places=12)
        self.assertAlmostEqual(fit_slope(x, -3.0 * x, 2.0), -3.0, places=12)

    def test_descending_sweep(self):
        x = np.array([3.3, 2.2, 1.1, 0.0])
        self.assertAlmostEqual(fit_slope(x, 40e6 * x + 200e6, 1.65), 40e6, delta=1e-3)

    def test_ends_and_outside(self):
        x = np.array([0.0, 1.0, 3.0])
        y = np.array([0.0, 2.0, 3.0])
        self.assertAlmostEqual(fit_slope(x, y, 0.0), 2.0, places=12)
        self.assertAlmostEqual(fit_slope(x, y, 3.0), 0.5, places=12)
        with self.assertRaisesRegex(MeasureError, "outside"):
            fit_slope(x, y, 3.1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
