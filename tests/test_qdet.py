import unittest

import numpy as np

from measure import MeasureError
from measure.qdet import find_step, q_lags, ripple, settling


def clock(time, period, delay):
    """0 to 1.8 V clock with 50 % duty and fast edges, rising through 0.9 V at delay + k * period."""
    return 1.8 * np.clip(0.5 + 10 * np.sin(2 * np.pi * (time - delay) / period), 0, 1)


class QLags(unittest.TestCase):
    def test_quadrature_reads_90_deg(self):
        period = 4e-9
        time = np.arange(0, 40e-9, 1e-12)
        _, _, lags, measured = q_lags(time, clock(time, period, 0.3e-9), clock(time, period, 1.3e-9), 0.9)
        self.assertAlmostEqual(measured, period, delta=0.1e-12)
        np.testing.assert_allclose(lags, 90.0, atol=0.01)

    def test_late_q_reads_above_90_deg(self):
        period = 4e-9
        time = np.arange(0, 40e-9, 1e-12)
        _, _, lags, _ = q_lags(time, clock(time, period, 0.3e-9), clock(time, period, 1.4e-9), 0.9)
        np.testing.assert_allclose(lags, 99.0, atol=0.01)

    def test_no_edges_raise(self):
        time = np.arange(0, 10e-9, 1e-12)
        with self.assertRaises(MeasureError):
            q_lags(time, np.zeros_like(time), np.zeros_like(time), 0.9)


class FindStep(unittest.TestCase):
    def test_step_later(self):
        edges = np.arange(10) * 4e-9
        lags = np.array([90.0] * 6 + [93.0] * 4)
        time, step = find_step(edges, lags)
        self.assertEqual(time, edges[6])
        self.assertAlmostEqual(step, 3.0)

    def test_step_earlier_is_negative(self):
        edges = np.arange(10) * 4e-9
        lags = np.array([90.0] * 3 + [87.0] * 7)
        time, step = find_step(edges, lags)
        self.assertEqual(time, edges[3])
        self.assertAlmostEqual(step, -3.0)

    def test_no_step_raises(self):
        with self.assertRaises(MeasureError):
            find_step(np.arange(10.0), np.full(10, 90.0))


class Settling(unittest.TestCase):
    def setUp(self):
        # first-order settling, 20 ns time constant, 3 deg step at 21.5 mV/deg, sampled every 0.1 ns
        self.tau = 20e-9
        self.t_step = 200e-9
        self.times = np.arange(0, 600e-9, 0.1e-9)
        self.gain = 21.5e-3
        rise = 1 - np.exp(-np.clip(self.times - self.t_step, 0, None) / self.tau)
        self.samples = 0.002 + 3 * self.gain * rise

    def test_exponential_settles_at_tau_ln30(self):
        settle, gain = settling(self.times, self.samples, self.t_step, 3.0)
        self.assertAlmostEqual(settle, self.tau * np.log(30), delta=0.2e-9)
        self.assertAlmostEqual(gain, self.gain, delta=1e-6)

    def test_falling_step_gives_the_same_time_and_a_negative_gain(self):
        settle, gain = settling(self.times, -self.samples, self.t_step, 3.0)
        self.assertAlmostEqual(settle, self.tau * np.log(30), delta=0.2e-9)
        self.assertAlmostEqual(gain, -self.gain, delta=1e-6)

    def test_wider_band_settles_sooner(self):
        narrow, _ = settling(self.times, self.samples, self.t_step, 3.0, band_deg=0.1)
        wide, _ = settling(self.times, self.samples, self.t_step, 3.0, band_deg=0.3)
        self.assertAlmostEqual(narrow - wide, self.tau * np.log(3), delta=0.2e-9)

    def test_late_excursion_counts(self):
        samples = self.samples.copy()
        late = np.argmin(np.abs(self.times - 500e-9))
        samples[late] += 0.5 * self.gain
        settle, _ = settling(self.times, samples, self.t_step, 3.0)
        self.assertAlmostEqual(settle, self.times[late + 1] - self.t_step, delta=1e-12)

    def test_unsettled_run_raises(self):
        # once a 4 ns period, ending 3 time constants after the step
        coarse = np.arange(self.times.size) % 40 == 0
        short = coarse & (self.times < 260e-9)
        with self.assertRaises(MeasureError):
            settling(self.times[short], self.samples[short], self.t_step, 3.0)
        settled = coarse & (self.times < 400e-9)
        settle, _ = settling(self.times[settled], self.samples[settled], self.t_step, 3.0)
        self.assertAlmostEqual(settle, 68e-9, delta=4e-9)

    def test_mismatched_input_raises(self):
        with self.assertRaises(MeasureError):
            settling(self.times, self.samples[:-1], self.t_step, 3.0)


class Ripple(unittest.TestCase):
    def test_sine_peak_in_degrees(self):
        time = np.arange(0, 20e-9, 1e-12)
        wave = 0.7 + 1e-3 * np.sin(2 * np.pi * 0.5e9 * time)
        self.assertAlmostEqual(ripple(time, wave, 0, 20e-9, 20e-3), 0.05, delta=1e-4)

    def test_larger_side_wins_either_way(self):
        time = np.arange(0, 10e-9, 1e-12)
        # a 1 ns pulse of 2 mV on a 10 ns window: the deviation is 1.8 mV up and 0.2 mV down
        wave = np.where((time > 4e-9) & (time <= 5e-9), 2e-3, 0.0)
        self.assertAlmostEqual(ripple(time, wave, 0, 10e-9, 1e-3), 1.8, delta=0.01)
        self.assertAlmostEqual(ripple(time, -wave, 0, 10e-9, 1e-3), 1.8, delta=0.01)

    def test_empty_window_raises(self):
        time = np.arange(0, 10e-9, 1e-12)
        with self.assertRaises(MeasureError):
            ripple(time, np.zeros_like(time), 20e-9, 30e-9, 1e-3)


if __name__ == "__main__":
    unittest.main()
