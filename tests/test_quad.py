import pathlib
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure.quad import (centred_ripple, code_pins, dtrim_pins, edge_shift, predicted_threshold, read_search_log, search_cycles, settled_levels,
                          signed_code, threshold_code, trip_level, window_mean, fitted_threshold, SeveralCrossings)

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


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


class CentredRipple(unittest.TestCase):
    def test_ripple_on_a_drift(self):
        # 2 mV of ripple at the period, on a ramp of 1 mV a period: the ramp cancels
        period = 4e-9
        time = np.linspace(0, 10 * period, 4001)
        wave = 0.7 + 1e-3 * time / period + 2e-3 * np.cos(2 * np.pi * time / period)
        self.assertAlmostEqual(centred_ripple(time, wave, 5 * period, period), 2e-3, delta=2e-6)
        self.assertAlmostEqual(centred_ripple(time, wave, 5.5 * period, period), -2e-3, delta=2e-6)

    def test_outside_record_raises(self):
        time = np.linspace(0, 4e-9, 101)
        with self.assertRaises(MeasureError):
            centred_ripple(time, time, 3.5e-9, 2e-9)


class TrimPins(unittest.TestCase):
    def test_signed_codes(self):
        self.assertEqual(signed_code(5), (0, 5))
        self.assertEqual(signed_code(-12), (12, 0))
        self.assertEqual(signed_code(0), (0, 0))

    def test_pins(self):
        pins = code_pins(-22)
        self.assertEqual([pins[f"ti{bit}"] for bit in range(5, -1, -1)], [0, 1, 0, 1, 1, 0])
        self.assertEqual([pins[f"tq{bit}"] for bit in range(5, -1, -1)], [0, 0, 0, 0, 0, 0])
        pins = code_pins(19)
        self.assertEqual([pins[f"tq{bit}"] for bit in range(5, -1, -1)], [0, 1, 0, 0, 1, 1])
        self.assertEqual(sum(pins[f"ti{bit}"] for bit in range(6)), 0)

    def test_sixth_bit(self):
        pins = code_pins(-45)
        self.assertEqual([pins[f"ti{bit}"] for bit in range(5, -1, -1)], [1, 0, 1, 1, 0, 1])
        self.assertEqual(sum(pins[f"tq{bit}"] for bit in range(6)), 0)
        pins = code_pins(63)
        self.assertEqual([pins[f"tq{bit}"] for bit in range(5, -1, -1)], [1] * 6)
        self.assertEqual(signed_code(-63), (63, 0))

    def test_out_of_range_raises(self):
        for code in (64, -64, 2.5, "3"):
            with self.assertRaises(MeasureError):
                signed_code(code)


class HalfPeriodPins(unittest.TestCase):
    def test_sign_and_magnitude(self):
        pins = dtrim_pins(-5, "di")
        self.assertEqual(pins["di7"], 1)
        self.assertEqual([pins[f"di{bit}"] for bit in range(6, -1, -1)], [0, 0, 0, 0, 1, 0, 1])
        pins = dtrim_pins(100, "dq")
        self.assertEqual(pins["dq7"], 0)
        self.assertEqual(sum(pins[f"dq{bit}"] << bit for bit in range(7)), 100)
        self.assertEqual(sum(dtrim_pins(0, "di").values()), 0)

    def test_out_of_range_raises(self):
        for code in (128, -128, 1.5, "x"):
            with self.assertRaises(MeasureError):
                dtrim_pins(code, "di")


class TripLevel(unittest.TestCase):
    def test_bracket_either_order(self):
        points = [(-4e-3, 0), (4e-3, 1), (0.0, 0), (2e-3, 1), (1e-3, 0)]
        trip, polarity, width = trip_level(points)
        self.assertAlmostEqual(trip, 1.5e-3)
        self.assertEqual(polarity, 1)
        self.assertAlmostEqual(width, 1e-3)
        trip, polarity, _ = trip_level([(level, 1 - dec) for level, dec in reversed(points)])
        self.assertAlmostEqual(trip, 1.5e-3)
        self.assertEqual(polarity, 0)

    def test_no_change_raises(self):
        with self.assertRaises(MeasureError):
            trip_level([(-1e-3, 1), (1e-3, 1)])

    def test_two_changes_raise(self):
        with self.assertRaises(MeasureError):
            trip_level([(-2e-3, 0), (0.0, 1), (2e-3, 0)])

    def test_garbled_raises(self):
        with self.assertRaises(MeasureError):
            trip_level([(-1e-3, 0), (float("nan"), 1)])
        with self.assertRaises(MeasureError):
            trip_level([(-1e-3, 0), (1e-3, 2)])
        with self.assertRaises(MeasureError):
            trip_level([(-1e-3,), (1e-3, 1)])


class ThresholdCode(unittest.TestCase):
    def test_rising_and_falling_levels(self):
        # 4 mV a code: a trip of 5.2 mV on a level of 4 mV at code 1 sits at 1.3
        self.assertAlmostEqual(threshold_code([0, 1, 2], [0.0, 4e-3, 8e-3], 5.2e-3), 1.3)
        self.assertAlmostEqual(threshold_code([2, 1, 0], [-8e-3, -4e-3, 0.0], -5.2e-3), 1.3)

    def test_between_unequal_steps(self):
        self.assertAlmostEqual(threshold_code([4, 5, 7, 8], [1.0, 2.0, 3.0, 5.0], 4.0), 7.5)

    def test_trip_outside_raises(self):
        with self.assertRaises(MeasureError):
            threshold_code([0, 1], [0.0, 4e-3], 5e-3)
        with self.assertRaises(MeasureError):
            threshold_code([0, 1], [0.0, 4e-3], -1e-3)

    def test_two_crossings_raise(self):
        with self.assertRaises(MeasureError):
            threshold_code([0, 1, 2], [0.0, 4e-3, 1e-3], 2e-3)
        with self.assertRaises(MeasureError):
            threshold_code([0, 1, 2, 3], [5e-3, 1e-3, 3e-3, 0.0], 2e-3)
        # the level touches the trip at two codes
        with self.assertRaises(MeasureError):
            threshold_code([0, 1, 2, 3], [0.0, 2e-3, 2e-3, 4e-3], 2e-3)

    def test_turn_back_away_from_the_crossing(self):
        # a step back between codes 2 and 3, above the trip: the crossing between 0 and 1 stands,
        # read in either order of the codes
        self.assertAlmostEqual(threshold_code([0, 1, 2, 3], [0.0, 4e-3, 6e-3, 5e-3], 1e-3), 0.25)
        self.assertAlmostEqual(threshold_code([3, 2, 1, 0], [5e-3, 6e-3, 4e-3, 0.0], 1e-3), 0.25)
        # falling, with the step back below the trip
        self.assertAlmostEqual(threshold_code([0, 1, 2, 3], [8e-3, 4e-3, -2e-3, -1e-3], 1e-3), 1.5)

    def test_trip_on_a_read_level(self):
        self.assertAlmostEqual(threshold_code([0, 1, 2], [0.0, 2e-3, 4e-3], 2e-3), 1.0)

    def test_garbled_raises(self):
        with self.assertRaises(MeasureError):
            threshold_code([0, 0], [0.0, 1.0], 0.5)
        with self.assertRaises(MeasureError):
            threshold_code([0], [0.0], 0.0)
        with self.assertRaises(MeasureError):
            threshold_code([0, 1], [0.0, float("inf")], 0.5)


class FittedThreshold(unittest.TestCase):
    def test_line_through_a_step_back(self):
        # 1, 3, 2, 4 mV at codes 0 to 3: the line is 1.3 + 0.8 * code mV, which crosses 2.5 mV at 1.5
        self.assertAlmostEqual(fitted_threshold([0, 1, 2, 3], [1e-3, 3e-3, 2e-3, 4e-3], 2.5e-3), 1.5)
        self.assertAlmostEqual(fitted_threshold([3, 2, 1, 0], [4e-3, 2e-3, 3e-3, 1e-3], 2.5e-3), 1.5)
        # falling: the same mirrored
        self.assertAlmostEqual(fitted_threshold([0, 1, 2, 3], [-1e-3, -3e-3, -2e-3, -4e-3], -2.5e-3), 1.5)
        # a trip 0.8 mV higher sits one code further
        self.assertAlmostEqual(fitted_threshold([0, 1, 2, 3], [1e-3, 3e-3, 2e-3, 4e-3], 3.3e-3), 2.5)

    def test_several_crossings_are_their_own_error(self):
        with self.assertRaises(SeveralCrossings):
            threshold_code([0, 1, 2, 3], [1e-3, 3e-3, 2e-3, 4e-3], 2.5e-3)

    def test_outside_or_garbled_raises(self):
        with self.assertRaises(MeasureError):
            fitted_threshold([0, 1, 2], [1e-3, 3e-3, 2e-3], 9e-3)
        with self.assertRaises(MeasureError):
            fitted_threshold([0, 1, 2], [2e-3, 2e-3, 2e-3], 2e-3)
        with self.assertRaises(MeasureError):
            fitted_threshold([0, 0, 1], [1e-3, 2e-3, 3e-3], 2e-3)
        with self.assertRaises(MeasureError):
            fitted_threshold([0, 1], [1e-3, float("nan")], 2e-3)


class PredictedThreshold(unittest.TestCase):
    def test_parabola(self):
        codes = [-16, 0, 16]
        levels = [0.004 * code + 2e-5 * code ** 2 for code in codes]
        self.assertAlmostEqual(predicted_threshold(codes, levels, 0.0202), 4.9285, places=3)

    def test_line_of_two(self):
        self.assertAlmostEqual(predicted_threshold([0, 16], [-0.01, 0.054], 0.0), 2.5)

    def test_clipped(self):
        self.assertEqual(predicted_threshold([0, 16], [0.0, 0.064], 1.0), 63)
        self.assertEqual(predicted_threshold([0, 16], [0.0, -0.064], 1.0), -63)
        self.assertEqual(predicted_threshold([0, 32], [0.0, 0.064], 1.0, limit=127), 127)
        self.assertAlmostEqual(predicted_threshold([0, 32], [0.0, 0.064], 0.1, limit=127), 50.0)

    def test_flat_or_garbled_raises(self):
        with self.assertRaises(MeasureError):
            predicted_threshold([0, 16], [0.01, 0.01], 0.0)
        with self.assertRaises(MeasureError):
            predicted_threshold([0, 16], [0.01, float("nan")], 0.0)


class SettledLevels(unittest.TestCase):
    @staticmethod
    def segment(level, loading, poles):
        # the gate's mean follows its pole through the loading: gate = (level + loading * pole) / (1 + loading)
        poles = np.asarray(poles, dtype=float)
        return (level + loading * poles) / (1 + loading), poles

    def test_fitted_loading(self):
        segments = [self.segment(0.004, 0.5, [-0.2, -0.12, -0.07]), self.segment(-0.06, 0.5, [0.03, -0.01, -0.03])]
        levels, loading = settled_levels(segments)
        self.assertAlmostEqual(loading, 0.5, places=6)
        self.assertAlmostEqual(levels[0], 0.004, places=6)
        self.assertAlmostEqual(levels[1], -0.06, places=6)

    def test_given_loading(self):
        segments = [self.segment(0.002, 0.45, [0.004, 0.003, 0.0025])]
        levels, loading = settled_levels(segments, 0.45)
        self.assertAlmostEqual(levels[0], 0.002, places=9)
        # a loading taken as half the true one leaves part of the pole's lag in the level
        wrong, _ = settled_levels(segments, 0.225)
        self.assertGreater(abs(wrong[0] - 0.002), 1e-4)

    def test_pole_settled_needs_no_loading(self):
        levels, _ = settled_levels([(np.full(3, 0.7), np.full(3, 0.7))], 0.5)
        self.assertAlmostEqual(levels[0], 0.7)

    def test_unfittable_raises(self):
        with self.assertRaises(MeasureError):
            settled_levels([(np.full(3, 0.7), np.full(3, 0.7)), (np.full(3, 0.6), np.full(3, 0.6))])
        with self.assertRaises(MeasureError):
            settled_levels([self.segment(0.0, 0.5, [0.1, 0.05])])

    def test_garbled_raises(self):
        with self.assertRaises(MeasureError):
            settled_levels([(np.array([0.1, np.nan, 0.2]), np.array([0.1, 0.1, 0.1]))], 0.5)
        with self.assertRaises(MeasureError):
            settled_levels([(np.array([0.1, 0.2]), np.array([0.1]))], 0.5)
        with self.assertRaises(MeasureError):
            settled_levels([], 0.5)
        with self.assertRaises(MeasureError):
            settled_levels([self.segment(0.0, 0.5, [0.1, 0.05, 0.0])], -0.3)


class SearchLog(unittest.TestCase):
    # quad_search_7bit.log is the quad_search wrapper's log at thresholds of -40.6 and -36.3 codes, past
    # the former end of -31
    def test_finished_searches(self):
        log = read_search_log(CASES / "quad_search_7bit.log")
        self.assertEqual(log["decisions"], 7)
        self.assertEqual(log["results"], {1: -41, 2: -37})
        self.assertEqual(log["kept"], -39)
        self.assertEqual(log["fail"], 0)
        self.assertEqual(log["trials"][:3], [(1, 0, 1), (1, -32, 1), (1, -48, 0)])
        self.assertEqual(len(log["trials"]), 14)

    def test_decision_count(self):
        with self.assertRaises(MeasureError):
            read_search_log(CASES / "quad_search_7bit.log", decisions=8)
        self.assertEqual(read_search_log(CASES / "quad_search_7bit.log", decisions=7)["kept"], -39)

    def test_unfinished_garbled_or_missing_raise(self):
        for name in ("quad_search_unfinished.log", "quad_search_garbled.log", "quad_search_no_decisions.log",
                     "no_such.log"):
            with self.assertRaises(MeasureError):
                read_search_log(CASES / name)

    def test_half_period_search(self):
        log = read_search_log(CASES / "quad_half_done.log")
        self.assertEqual(log["decisions"], 8)
        self.assertEqual(log["results"], {1: -41, 2: -38})
        self.assertEqual(log["kept"], -39)
        self.assertEqual(len(log["trials"]), 16)

    def test_decision_count_enforced(self):
        lines = (CASES / "quad_half_done.log").read_text().splitlines()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "log"
            for text in (["decisions 6"] + lines[1:], ["decisions 7"] + lines[1:], lines[1:] + lines[:1],
                         ["decisions 8"] + (CASES / "quad_search_7bit.log").read_text().splitlines()[1:]):
                path.write_text("\n".join(text) + "\n")
                with self.assertRaises(MeasureError):
                    read_search_log(path)


class SearchCycles(unittest.TestCase):
    TABLES = """  function automatic logic [39:0] wait_table(input int bits);
    case (bits)
      7:       return {5'd0, 5'd13, 5'd12, 5'd10, 5'd8, 5'd6, 5'd5, 5'd4};
      8:       return {5'd15, 5'd13, 5'd11, 5'd9, 5'd8, 5'd6, 5'd4, 5'd2};
      default: return '0;
    endcase
"""

    def test_known_tables(self):
        # 7 bits: waits of 58 and two cycles a decision, twice, and the start
        self.assertEqual(search_cycles(self.TABLES, 7), 2 * (58 + 14) + 1)
        self.assertEqual(search_cycles(self.TABLES, 8), 2 * (68 + 16) + 1)

    def test_unused_entry_and_one_wait(self):
        unused = self.TABLES.replace("{5'd0, 5'd13", "{5'd9, 5'd13")
        self.assertEqual(search_cycles(unused, 7), 145)
        longer = self.TABLES.replace("5'd5, 5'd4}", "5'd5, 5'd7}")
        self.assertEqual(search_cycles(longer, 7), 151)
        self.assertEqual(search_cycles(longer, 8), 169)

    def test_product_source(self):
        text = (ROOT / "rtl" / "hp_trim_sar.sv").read_text()
        self.assertEqual((search_cycles(text, 7), search_cycles(text, 8)), (145, 169))

    def test_missing_or_garbled_raise(self):
        for text, bits in ((self.TABLES, 6), ("", 7), (self.TABLES.replace("5'd12, ", ""), 7),
                           (self.TABLES.replace("5'd12", "5'dx"), 7), (self.TABLES.replace("5'd12", "12"), 7)):
            with self.assertRaises(MeasureError):
                search_cycles(text, bits)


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


if __name__ == "__main__":
    unittest.main()


class BeyondEndTest(unittest.TestCase):
    def test_past_the_low_end(self):
        # levels falling with the code, all below the trip, nearest at -31
        from measure.quad import beyond_end
        self.assertEqual(beyond_end([-31, -26, -25, 0], [1.7e-3, -8.7e-3, -10.8e-3, -68e-3], 3e-3, 31), -31)

    def test_past_the_high_end_either_order(self):
        from measure.quad import beyond_end
        codes, levels = [0, 16, 31], [-50e-3, -10e-3, -2e-3]
        self.assertEqual(beyond_end(codes, levels, 1e-3, 31), 31)
        self.assertEqual(beyond_end(codes[::-1], levels[::-1], 1e-3, 31), 31)

    def test_nearest_not_at_the_range_end(self):
        from measure.quad import beyond_end
        # all above the trip, nearest at -28, but -31 not read: more reads needed
        self.assertIsNone(beyond_end([-28, -27, 0, 16], [15e-3, 18e-3, 82e-3, 128e-3], 3.4e-3, 31))

    def test_a_crossing_gives_none(self):
        from measure.quad import beyond_end
        self.assertIsNone(beyond_end([-31, 0, 31], [-5e-3, 1e-3, 9e-3], 0.0, 31))

    def test_nearest_in_the_middle_gives_none(self):
        from measure.quad import beyond_end
        self.assertIsNone(beyond_end([-31, 0, 31], [5e-3, 1e-3, 6e-3], 0.0, 31))

    def test_garbled_input_fails(self):
        from measure.quad import beyond_end
        with self.assertRaises(MeasureError):
            beyond_end([-31], [1e-3], 0.0, 31)
        with self.assertRaises(MeasureError):
            beyond_end([-31, 0], [1e-3, float("nan")], 0.0, 31)
        with self.assertRaises(MeasureError):
            beyond_end([0, 0], [1e-3, 2e-3], 0.0, 31)


class RunawayEndTest(unittest.TestCase):
    def test_each_swap_and_side(self):
        from measure.quad import runaway_end
        codes = [-31, 0, 31]
        below = [-5e-3, -1e-3, -4e-3]
        above = [5e-3, 1e-3, 4e-3]
        # polarity 1: dec 1 above the trip; every read below gives dec 0
        self.assertEqual(runaway_end(codes, below, 0.0, 1, 0, 31), 31)
        self.assertEqual(runaway_end(codes, below, 0.0, 1, 1, 31), -31)
        self.assertEqual(runaway_end(codes, above, 0.0, 1, 0, 31), -31)
        self.assertEqual(runaway_end(codes, above, 0.0, 1, 1, 31), 31)
        self.assertEqual(runaway_end(codes, above, 0.0, 0, 0, 31), 31)

    def test_order_of_reads(self):
        from measure.quad import runaway_end
        self.assertEqual(runaway_end([31, 0, -31], [4e-3, 1e-3, 5e-3], 0.0, 1, 0, 31), -31)

    def test_crossing_or_missing_end_gives_none(self):
        from measure.quad import runaway_end
        self.assertIsNone(runaway_end([-31, 0, 31], [-5e-3, 1e-3, 4e-3], 0.0, 1, 0, 31))
        self.assertIsNone(runaway_end([-30, 0, 31], [5e-3, 1e-3, 4e-3], 0.0, 1, 0, 31))

    def test_garbled_input_fails(self):
        from measure.quad import runaway_end
        with self.assertRaises(MeasureError):
            runaway_end([-31, 31], [1e-3, float("nan")], 0.0, 1, 0, 31)
        with self.assertRaises(MeasureError):
            runaway_end([-31, 31], [1e-3, 2e-3], 0.0, 2, 0, 31)
