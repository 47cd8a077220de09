import unittest

import numpy as np

from measure import MeasureError
from measure.startup import flags_up, localparam, window_frequency


class FlagsUp(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-6, 10001)

    def flag(self, at):
        return np.where(self.time >= at, 1.8, 0.0)

    def test_the_later_flag_sets_the_time_in_either_order(self):
        early, late = self.flag(3e-6), self.flag(7e-6)
        self.assertAlmostEqual(flags_up(self.time, {"a": early, "b": late}, 0.9), 7e-6, delta=2e-9)
        self.assertAlmostEqual(flags_up(self.time, {"a": late, "b": early}, 0.9), 7e-6, delta=2e-9)

    def test_a_glitch_counts_from_the_last_rise(self):
        wave = self.flag(2e-6)
        wave[(self.time > 4e-6) & (self.time < 5e-6)] = 0.0
        self.assertAlmostEqual(flags_up(self.time, {"a": wave}, 0.9), 5e-6, delta=2e-9)

    def test_a_flag_low_at_the_end_fails(self):
        with self.assertRaises(MeasureError):
            flags_up(self.time, {"a": self.flag(2e-6), "b": np.zeros_like(self.time)}, 0.9)

    def test_missing_or_mismatched_flags_fail(self):
        with self.assertRaises(MeasureError):
            flags_up(self.time, {}, 0.9)
        with self.assertRaises(MeasureError):
            flags_up(self.time, {"a": self.flag(2e-6)[:-1]}, 0.9)


class WindowFrequency(unittest.TestCase):
    def test_a_clock_that_speeds_up_reads_its_speed_in_each_window(self):
        # 40 MHz for 5 us, then 50 MHz
        edges = np.concatenate([np.arange(0, 5e-6, 25e-9), 5e-6 + np.arange(0, 5e-6, 20e-9)])
        self.assertAlmostEqual(window_frequency(edges, 1e-6, 1.28e-6), 40e6, delta=1e3)
        self.assertAlmostEqual(window_frequency(edges, 6e-6, 1.28e-6), 50e6, delta=1e3)

    def test_a_window_with_too_few_edges_fails(self):
        edges = np.arange(0, 5e-6, 20e-9)
        with self.assertRaises(MeasureError):
            window_frequency(edges, 6e-6, 1.28e-6)
        with self.assertRaises(MeasureError):
            window_frequency(edges, 1e-6, 0.0)


class Localparam(unittest.TestCase):
    def test_sized_and_plain_values(self):
        text = "localparam logic [10:0] WAIT = 11'd1500;\n  localparam int OTHER = 64;\n"
        self.assertEqual(localparam(text, "WAIT"), 1500)
        self.assertEqual(localparam(text, "OTHER"), 64)

    def test_missing_or_repeated_name_fails(self):
        with self.assertRaises(MeasureError):
            localparam("localparam int A = 1;", "B")
        with self.assertRaises(MeasureError):
            localparam("localparam int A = 1;\nlocalparam int A = 2;", "A")
        with self.assertRaises(MeasureError):
            localparam("localparam int A = 'hx;", "A")


if __name__ == "__main__":
    unittest.main()
