"""Edge patterns: known edges read back, interpolation, shifts and the replayed sources."""

import unittest

import numpy as np

from measure import MeasureError
from measure.iq import sampling_instants
from measure.replay import edge_pattern, interpolate, pattern_waves, replay_points

VDD = 1.8
PERIOD = 4e-9


def square(time, rise, fall, ramp):
    """A clock with full-swing linear ramps centred on rise and fall (seconds into each period)."""
    phase = time % PERIOD
    to_rise = ((phase - rise + PERIOD / 2) % PERIOD) - PERIOD / 2
    to_fall = ((phase - fall + PERIOD / 2) % PERIOD) - PERIOD / 2
    near_rise = np.abs(to_rise) < np.abs(to_fall)
    share = np.where(near_rise, 0.5 + to_rise / ramp, 0.5 - to_fall / ramp)
    return VDD * np.clip(share, 0.0, 1.0)


def pattern(rise, fall, ramp=100e-12):
    return {"rise": rise, "fall": fall, "rise_ramp": ramp, "fall_ramp": ramp}


class EdgePatternTest(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 10 * PERIOD, 1e-12)

    def test_known_edges(self):
        waves = {"a": square(self.time, 1.0e-9, 3.1e-9, 100e-12), "b": square(self.time, 3.5e-9, 1.6e-9, 200e-12)}
        result = edge_pattern(self.time, waves, VDD, PERIOD, PERIOD, 9 * PERIOD)
        self.assertAlmostEqual(result["a"]["rise"], 1.0e-9, delta=2e-13)
        self.assertAlmostEqual(result["a"]["fall"], 3.1e-9, delta=2e-13)
        self.assertAlmostEqual(result["b"]["rise"], 3.5e-9, delta=2e-13)
        self.assertAlmostEqual(result["b"]["fall"], 1.6e-9, delta=2e-13)
        self.assertAlmostEqual(result["a"]["rise_ramp"], 100e-12, delta=3e-12)
        self.assertAlmostEqual(result["b"]["fall_ramp"], 200e-12, delta=3e-12)

    def test_edge_near_the_period_boundary(self):
        waves = {"a": square(self.time, 3.99e-9, 2.0e-9, 100e-12)}
        result = edge_pattern(self.time, waves, VDD, PERIOD, PERIOD, 9 * PERIOD)
        self.assertAlmostEqual(result["a"]["rise"], 3.99e-9, delta=2e-13)

    def test_flat_or_short_input_fails(self):
        with self.assertRaises(MeasureError):
            edge_pattern(self.time, {"a": np.zeros_like(self.time)}, VDD, PERIOD, PERIOD, 9 * PERIOD)
        with self.assertRaises(MeasureError):
            edge_pattern(self.time, {"a": square(self.time, 1e-9, 3e-9, 1e-10)[:-5]}, VDD, PERIOD, PERIOD, 9 * PERIOD)
        with self.assertRaises(MeasureError):
            edge_pattern(self.time, {"a": square(self.time, 1e-9, 3e-9, 1e-10)}, VDD, PERIOD, PERIOD, 1.5e-9)


class InterpolateTest(unittest.TestCase):
    def test_between_and_across_the_boundary(self):
        patterns = {0: {"a": pattern(3.9e-9, 2.0e-9, 100e-12)}, 10: {"a": pattern(0.1e-9, 1.0e-9, 200e-12)}}
        middle = interpolate(patterns, 5, PERIOD)["a"]
        self.assertLess(min(middle["rise"], PERIOD - middle["rise"]), 1e-15)
        self.assertAlmostEqual(middle["fall"], 1.5e-9, delta=1e-15)
        self.assertAlmostEqual(middle["rise_ramp"], 150e-12, delta=1e-15)
        quarter = interpolate(patterns, 2.5, PERIOD)["a"]
        self.assertAlmostEqual(quarter["fall"], 1.75e-9, delta=1e-15)

    def test_outside_the_codes_fails(self):
        patterns = {0: {"a": pattern(1e-9, 3e-9)}, 4: {"a": pattern(1.1e-9, 3e-9)}}
        with self.assertRaises(MeasureError):
            interpolate(patterns, 4.5, PERIOD)
        with self.assertRaises(MeasureError):
            interpolate({0: patterns[0]}, 0, PERIOD)


class ReplayTest(unittest.TestCase):
    def test_round_trip(self):
        first = {"a": pattern(1.0e-9, 3.0e-9, 120e-12)}
        second = {"a": pattern(1.2e-9, 2.7e-9, 120e-12)}
        points = replay_points([(0, 5 * PERIOD, first), (5 * PERIOD, 10 * PERIOD, second)], "a", VDD, PERIOD)
        times, levels = zip(*points)
        time = np.arange(0, 10 * PERIOD, 1e-12)
        wave = np.interp(time, times, levels)
        early = edge_pattern(time, {"a": wave}, VDD, PERIOD, PERIOD, 5 * PERIOD - 0.1e-9)["a"]
        late = edge_pattern(time, {"a": wave}, VDD, PERIOD, 6 * PERIOD, 10 * PERIOD - 0.1e-9)["a"]
        self.assertAlmostEqual(early["rise"], 1.0e-9, delta=1e-13)
        self.assertAlmostEqual(late["rise"], 1.2e-9, delta=1e-13)
        self.assertAlmostEqual(late["fall"], 2.7e-9, delta=1e-13)
        self.assertAlmostEqual(late["rise_ramp"], 120e-12, delta=2e-12)

    def test_start_level_follows_the_pattern(self):
        high_first = replay_points([(0, 2 * PERIOD, {"a": pattern(3e-9, 1e-9)})], "a", VDD, PERIOD)
        low_first = replay_points([(0, 2 * PERIOD, {"a": pattern(1e-9, 3e-9)})], "a", VDD, PERIOD)
        self.assertEqual(high_first[0][1], VDD)
        self.assertEqual(low_first[0][1], 0.0)

    def test_change_of_pattern_keeps_edges_alternating(self):
        segments = [(0, 1.2e-9, {"a": pattern(1.0e-9, 3.0e-9)}), (1.2e-9, 4 * PERIOD, {"a": pattern(1.5e-9, 3.0e-9)})]
        points = replay_points(segments, "a", VDD, PERIOD)
        levels = [level for _, level in points]
        rises = sum(1 for before, after in zip(levels, levels[1:]) if after > before)
        falls = sum(1 for before, after in zip(levels, levels[1:]) if after < before)
        self.assertLessEqual(abs(rises - falls), 1)
        self.assertEqual(rises, 4)

    def test_edge_moving_across_the_change(self):
        before = {"a": pattern(0.016e-9, 2.0e-9)}
        after = {"a": pattern(3.99e-9, 2.1e-9)}
        points = replay_points([(0, 10 * PERIOD, before), (10 * PERIOD, 15 * PERIOD, after)], "a", VDD, PERIOD)
        times, levels = zip(*points)
        time = np.arange(0, 15 * PERIOD, 1e-12)
        wave = np.interp(time, times, levels)
        late = edge_pattern(time, {"a": wave}, VDD, PERIOD, 11 * PERIOD + 0.1e-9, 15 * PERIOD - 0.1e-9)["a"]
        self.assertAlmostEqual(late["rise"], 3.99e-9, delta=1e-13)
        self.assertAlmostEqual(late["fall"], 2.1e-9, delta=1e-13)

    def test_narrow_pulse_fails(self):
        with self.assertRaises(MeasureError):
            replay_points([(0, 4 * PERIOD, {"a": pattern(1.0e-9, 1.1e-9)})], "a", VDD, PERIOD)


class PatternWavesTest(unittest.TestCase):
    def test_pair_spacing_of_a_pattern(self):
        quarter = PERIOD / 4
        late = 20e-12
        pattern = {"i_p": {"rise": 0.5e-9, "fall": 0.5e-9 + 2 * quarter, "rise_ramp": 1e-10, "fall_ramp": 1e-10},
                   "i_n": {"rise": 0.5e-9 + 2 * quarter + late, "fall": 0.5e-9 + late, "rise_ramp": 1e-10, "fall_ramp": 1e-10},
                   "q_p": {"rise": 0.5e-9 + quarter, "fall": 0.5e-9 + 3 * quarter, "rise_ramp": 1e-10, "fall_ramp": 1e-10},
                   "q_n": {"rise": 0.5e-9 + 3 * quarter, "fall": 0.5e-9 + quarter, "rise_ramp": 1e-10, "fall_ramp": 1e-10}}
        time, waves = pattern_waves(pattern, list(pattern), VDD, PERIOD)
        figures = sampling_instants(time, waves["i_p"], waves["i_n"], waves["q_p"], waves["q_n"], VDD / 2)
        self.assertAlmostEqual(figures["rise"]["pair"]["i"], 360 * late / PERIOD, delta=0.01)
        self.assertAlmostEqual(figures["rise"]["pair"]["q"], 0.0, delta=0.01)


if __name__ == "__main__":
    unittest.main()
