import unittest

import numpy as np

from measure import MeasureError
from measure.swing import crossing_slopes, differential_amplitude, smallest_crossing_slope

PERIOD = 5e-9
STEP = PERIOD / 200


def sine_pair(amplitude, cycles=3, common=0.85):
    time = np.arange(0, cycles * PERIOD, STEP)
    half = amplitude / 2 * np.sin(2 * np.pi * time / PERIOD + 0.3)
    return time, common + half, common - half


def triangle_pair(rise_slope, fall_slope, amplitude=0.1, cycles=3):
    """plus - minus climbs at rise_slope and falls at fall_slope (V/s) between -amplitude and +amplitude."""
    rise_time = 2 * amplitude / rise_slope
    fall_time = 2 * amplitude / fall_slope
    time = np.arange(0, cycles * (rise_time + fall_time), (rise_time + fall_time) / 400)
    phase = time % (rise_time + fall_time)
    difference = np.where(phase < rise_time, -amplitude + rise_slope * phase,
                          amplitude - fall_slope * (phase - rise_time))
    return time, 0.85 + difference / 2, 0.85 - difference / 2


class KnownAnswer(unittest.TestCase):
    def test_sine_amplitude(self):
        time, plus, minus = sine_pair(0.12)
        self.assertAlmostEqual(differential_amplitude(time, plus, minus), 0.12, delta=0.001)

    def test_sine_slope(self):
        time, plus, minus = sine_pair(0.12)
        expected = 2 * np.pi / PERIOD * 0.12
        self.assertAlmostEqual(smallest_crossing_slope(time, plus, minus) / expected, 1, delta=0.005)

    def test_sign_follows_direction(self):
        time, plus, minus = sine_pair(0.12)
        slopes = crossing_slopes(time, plus, minus)
        rising_first = slopes[0] > 0
        self.assertTrue(np.all((slopes[::2] > 0) == rising_first))
        self.assertTrue(np.all((slopes[1::2] > 0) != rising_first))
        swapped = crossing_slopes(time, minus, plus)
        np.testing.assert_allclose(swapped, -slopes, rtol=1e-9)

    def test_smallest_in_both_orders(self):
        for rise, fall in ((1e8, 3e8), (3e8, 1e8)):
            with self.subTest(rise=rise, fall=fall):
                time, plus, minus = triangle_pair(rise, fall)
                self.assertAlmostEqual(smallest_crossing_slope(time, plus, minus) / 1e8, 1, delta=0.01)

    def test_common_mode_ignored(self):
        time, plus, minus = sine_pair(0.12)
        shifted = differential_amplitude(time, plus + 0.3, minus + 0.3)
        self.assertAlmostEqual(shifted, 0.12, delta=0.001)


class BadInput(unittest.TestCase):
    def test_no_crossing(self):
        time, plus, minus = sine_pair(0.12)
        for function in (differential_amplitude, smallest_crossing_slope):
            with self.subTest(function=function.__name__), self.assertRaises(MeasureError):
                function(time, plus + 0.2, minus)

    def test_not_finite(self):
        time, plus, minus = sine_pair(0.12)
        plus[10] = np.nan
        with self.assertRaises(MeasureError):
            differential_amplitude(time, plus, minus)

    def test_unequal_lengths(self):
        time, plus, minus = sine_pair(0.12)
        with self.assertRaises(MeasureError):
            smallest_crossing_slope(time, plus, minus[:-1])

    def test_time_not_increasing(self):
        time, plus, minus = sine_pair(0.12)
        time[5] = time[4]
        with self.assertRaises(MeasureError):
            smallest_crossing_slope(time, plus, minus)

    def test_too_short(self):
        with self.assertRaises(MeasureError):
            differential_amplitude([0.0, 1e-12], [1.0, 0.0], [0.0, 1.0])


if __name__ == "__main__":
    unittest.main()
