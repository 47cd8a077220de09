import unittest

import numpy as np

from measure import MeasureError
from measure.iq import iq_error_deg, trim_figures

FREQUENCY = 0.25e9
PERIOD = 1 / FREQUENCY


def square(time, delay, duty=0.5):
    """Differential square wave, +1 from delay for duty of the period, with 40 ps linear edges."""
    phase = ((time - delay) / PERIOD) % 1.0
    edge = 40e-12 / PERIOD
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - duty) / edge, 0, 1)
    return 2 * (rising - falling) - 1


class IqError(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 6 * PERIOD, 2e-12)

    def test_sine_in_exact_quadrature(self):
        i_diff = np.sin(2 * np.pi * FREQUENCY * self.time)
        q_diff = np.sin(2 * np.pi * FREQUENCY * self.time - np.pi / 2)
        self.assertAlmostEqual(iq_error_deg(self.time, i_diff, q_diff), 0.0, delta=0.02)

    def test_late_q_is_positive(self):
        i_diff = np.sin(2 * np.pi * FREQUENCY * self.time)
        q_diff = np.sin(2 * np.pi * FREQUENCY * self.time - np.radians(93.0))
        self.assertAlmostEqual(iq_error_deg(self.time, i_diff, q_diff), 3.0, delta=0.02)

    def test_early_q_is_negative(self):
        i_diff = np.sin(2 * np.pi * FREQUENCY * self.time)
        q_diff = np.sin(2 * np.pi * FREQUENCY * self.time - np.radians(88.5))
        self.assertAlmostEqual(iq_error_deg(self.time, i_diff, q_diff), -1.5, delta=0.02)

    def test_swapped_pair_reads_half_a_turn(self):
        i_diff = np.sin(2 * np.pi * FREQUENCY * self.time)
        q_diff = np.sin(2 * np.pi * FREQUENCY * self.time - np.pi / 2)
        self.assertAlmostEqual(iq_error_deg(self.time, q_diff, i_diff), 180.0, delta=0.02)

    def test_rising_edges_only(self):
        # Q is 11 ps late (0.99 deg) on its rising edge, and its duty cycle differs, so a falling edge reads otherwise
        i_diff = square(self.time, 0.3e-9, duty=0.5)
        q_diff = square(self.time, 0.3e-9 + PERIOD / 4 + 11e-12, duty=0.4)
        self.assertAlmostEqual(iq_error_deg(self.time, i_diff, q_diff), 0.99, delta=0.01)

    def test_flat_q_raises(self):
        i_diff = np.sin(2 * np.pi * FREQUENCY * self.time)
        with self.assertRaises(MeasureError):
            iq_error_deg(self.time, i_diff, np.full_like(self.time, -1.0))

    def test_short_record_raises(self):
        time = np.arange(0, 0.8 * PERIOD, 2e-12)
        with self.assertRaises(MeasureError):
            iq_error_deg(time, np.sin(2 * np.pi * FREQUENCY * time), np.cos(2 * np.pi * FREQUENCY * time))

    def test_unsteady_clock_raises(self):
        chirp = np.sin(2 * np.pi * FREQUENCY * self.time * (1 + self.time / PERIOD / 10))
        with self.assertRaises(MeasureError):
            iq_error_deg(self.time, chirp, chirp)


class TrimFigures(unittest.TestCase):
    def sweep(self, up=0.2, down=0.15):
        return {code: 1.0 + (up * code if code >= 0 else down * code) for code in range(-31, 32)}

    def test_linear_sweep(self):
        figures = trim_figures(self.sweep())
        self.assertAlmostEqual(figures["trim_up_deg"], 6.2)
        self.assertAlmostEqual(figures["trim_down_deg"], -4.65)
        self.assertAlmostEqual(figures["trim_step_max_deg"], 0.2)
        self.assertAlmostEqual(figures["iq_error_code0_deg"], 1.0)

    def test_largest_step_on_either_side(self):
        errors = self.sweep()
        errors[-10] -= 0.4
        self.assertAlmostEqual(trim_figures(errors)["trim_step_max_deg"], 0.55)
        errors = self.sweep(up=0.1, down=0.3)
        self.assertAlmostEqual(trim_figures(errors)["trim_step_max_deg"], 0.3)

    def test_missing_code_raises(self):
        errors = self.sweep()
        del errors[17]
        with self.assertRaises(MeasureError):
            trim_figures(errors)

    def test_not_a_number_raises(self):
        errors = self.sweep()
        errors[3] = float("nan")
        with self.assertRaises(MeasureError):
            trim_figures(errors)


if __name__ == "__main__":
    unittest.main()
