import unittest

import numpy as np

from measure import MeasureError
from measure.edges import between, crossings, frequency


class Crossings(unittest.TestCase):
    def setUp(self):
        # 1 GHz sine sampled coarsely: interpolation error must stay well under a picosecond
        self.time = np.arange(0, 5e-9, 5e-12)
        self.value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * self.time)

    def test_rising_edges_of_a_sine(self):
        edges = crossings(self.time, self.value, 0.9, "rise")
        expected = np.arange(1, 5) * 1e-9
        np.testing.assert_allclose(edges, expected, atol=0.2e-12)

    def test_falling_edges_are_half_a_period_later(self):
        edges = crossings(self.time, self.value, 0.9, "fall")
        np.testing.assert_allclose(edges, np.arange(0, 5) * 1e-9 + 0.5e-9, atol=0.2e-12)

    def test_ramp_interpolation(self):
        edges = crossings([0.0, 1.0, 2.0], [0.0, 0.0, 4.0], 1.0)
        self.assertAlmostEqual(edges[0], 1.25)

    def test_level_sets_the_time(self):
        # sin = -0.5 a twelfth of a period before the zero crossing, +0.5 a twelfth after it
        early = crossings(self.time, self.value, 0.45, "rise")
        late = crossings(self.time, self.value, 1.35, "rise")
        np.testing.assert_allclose(early, np.arange(1, 6) * 1e-9 - 1e-9 / 12, atol=0.2e-12)
        np.testing.assert_allclose(late, np.arange(0, 5) * 1e-9 + 1e-9 / 12, atol=0.2e-12)

    def test_bad_input(self):
        with self.assertRaises(MeasureError):
            crossings([0.0], [1.0], 0.5)
        with self.assertRaises(MeasureError):
            crossings([0.0, 1.0], [1.0, 0.0, 1.0], 0.5)
        with self.assertRaises(MeasureError):
            crossings([0.0, 1.0], [1.0, 0.0], 0.5, "up")


class Frequency(unittest.TestCase):
    def test_known_clock(self):
        self.assertAlmostEqual(frequency([0.0, 4e-9, 8e-9, 12e-9]) / 250e6, 1.0)

    def test_one_edge_fails(self):
        with self.assertRaises(MeasureError):
            frequency([1e-9])

    def test_between(self):
        np.testing.assert_array_equal(between([1, 2, 3, 4], 2, 3), [2, 3])


if __name__ == "__main__":
    unittest.main()
