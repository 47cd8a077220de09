import pathlib
import unittest

import numpy as np

from measure import MeasureError
from measure.quad import edge_shift, live_decisions, planned_null, reach, read_sar_log, trial_codes, window_mean

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class PlannedNull(unittest.TestCase):
    def test_line_through_three_codes(self):
        codes = [0, 16, -16]
        errors = [0.18 * (code - 5.3) for code in codes]
        self.assertAlmostEqual(planned_null(codes, errors), 5.3, places=6)

    def test_parabola_root_nearest_the_middle(self):
        codes = np.array([16, -16, 0])
        errors = 0.002 * codes ** 2 + 0.15 * codes - 0.5
        root = (-0.15 + np.sqrt(0.15 ** 2 + 4 * 0.002 * 0.5)) / (2 * 0.002)
        self.assertAlmostEqual(planned_null(codes, errors), root, places=6)

    def test_negative_null(self):
        codes = [-16, 0, 16]
        self.assertAlmostEqual(planned_null(codes, [0.2 * (code + 7.5) for code in codes]), -7.5, places=6)

    def test_two_codes_give_a_line(self):
        self.assertAlmostEqual(planned_null([0, 16], [-1.0, 2.2]), 5.0, places=6)

    def test_clipped_beyond_the_range(self):
        self.assertEqual(planned_null([-16, 0, 16], [3.0, 5.0, 7.0]), -31.5)

    def test_falling_error_raises(self):
        with self.assertRaises(MeasureError):
            planned_null([-16, 0, 16], [1.0, 0.0, -1.0])

    def test_bad_inputs_raise(self):
        for codes, errors in (([0], [1.0]), ([0, 16, -16], [0.0, float("nan"), -1.0]), ([0, 0, 16], [0, 1, 2]),
                              ([0, 16], [1.0])):
            with self.assertRaises(MeasureError):
                planned_null(codes, errors)


class TrialCodes(unittest.TestCase):
    def test_search_to_a_null(self):
        trials, result = trial_codes(5.3, 6)
        self.assertEqual(trials, [0, 16, 8, 4, 6, 5])
        self.assertEqual(result, 5)

    def test_partial_search_and_reach(self):
        trials, code = trial_codes(5.3, 4)
        self.assertEqual(trials, [0, 16, 8, 4])
        self.assertEqual(code, 6)
        self.assertEqual(reach(5.3, 4), (4, 7))
        self.assertEqual(reach(5.3, 0), (-31, 31))

    def test_ends_clamp(self):
        self.assertEqual(trial_codes(-40, 6)[1], -31)
        self.assertEqual(trial_codes(40, 6)[1], 31)
        self.assertEqual(trial_codes(-9.6, 6)[1], -10)

    def test_bad_count_raises(self):
        with self.assertRaises(MeasureError):
            trial_codes(0.0, 7)


class WindowMean(unittest.TestCase):
    def test_square_wave_duty(self):
        time = np.linspace(0, 8e-9, 8001)
        wave = np.where((time % 4e-9) < 1e-9, 1.8, 0.0)
        self.assertAlmostEqual(window_mean(time, wave, 0.0, 8e-9), 0.45, delta=0.005)

    def test_sine_over_whole_periods(self):
        time = np.linspace(0, 10e-9, 2001)
        wave = 0.7 + 0.1 * np.sin(2 * np.pi * time / 4e-9)
        self.assertAlmostEqual(window_mean(time, wave, 1e-9, 9e-9), 0.7, places=5)

    def test_window_outside_raises(self):
        time = np.linspace(0, 10e-9, 101)
        with self.assertRaises(MeasureError):
            window_mean(time, time, 5e-9, 12e-9)
        with self.assertRaises(MeasureError):
            window_mean(time, time, 6e-9, 5e-9)


class SarLog(unittest.TestCase):
    def test_first_search(self):
        events = read_sar_log(CASES / "quad_sar_search1.log")
        self.assertEqual(events["live"], (0, 4, 0.172))
        self.assertEqual(len(events["strobes"]), 3)
        self.assertEqual(live_decisions(events, 0), [0, 1, 0])

    def test_second_search(self):
        events = read_sar_log(CASES / "quad_sar_search2.log")
        self.assertEqual(events["done"], (5, 0, 1, 342.0))
        self.assertEqual(live_decisions(events, 1), [1, 0, 1])

    def test_unfinished_search_raises(self):
        events = read_sar_log(CASES / "quad_sar_search2.log")
        with self.assertRaises(MeasureError):
            live_decisions(events, 0)

    def test_garbled_or_missing_raises(self):
        with self.assertRaises(MeasureError):
            read_sar_log(CASES / "quad_sar_garbled.log")
        with self.assertRaises(MeasureError):
            read_sar_log(CASES / "no_such.log")


if __name__ == "__main__":
    unittest.main()


class EdgeShift(unittest.TestCase):
    def square(self, time, delay):
        return 1.8 * np.clip(0.5 + 10 * np.sin(2 * np.pi * (time - delay) / 4e-9), 0, 1)

    def test_known_delay_both_orders(self):
        time = np.arange(0, 20e-9, 0.5e-12)
        plain, late = self.square(time, 0.2e-9), self.square(time, 0.208e-9)
        self.assertAlmostEqual(edge_shift(time, plain, time, late, 0.9, 2e-9, 18e-9) * 1e12, 8.0, delta=0.05)
        self.assertAlmostEqual(edge_shift(time, late, time, plain, 0.9, 2e-9, 18e-9) * 1e12, -8.0, delta=0.05)

    def test_unpaired_edges_raise(self):
        time = np.arange(0, 20e-9, 0.5e-12)
        with self.assertRaises(MeasureError):
            edge_shift(time, self.square(time, 0.2e-9), time, self.square(time, 1.7e-9), 0.9, 2e-9, 18e-9)
        with self.assertRaises(MeasureError):
            edge_shift(time, self.square(time, 0.2e-9), time, np.zeros_like(time), 0.9, 2e-9, 18e-9)
