import unittest

import numpy as np

from measure import MeasureError
from measure.loop import edge_errors, lock_figures

T_REF = 20e-9


def run(errors, out_period=4e-9):
    ref = np.arange(len(errors)) * T_REF + 1e-9
    fb = ref + np.asarray(errors)
    out = np.arange(0, ref[-1] + 10e-9, out_period)
    return ref, fb, out


def relaxing_run(start_error, periods, n_div=5):
    """Reference, feedback and output edges for a feedback clock with the given periods.

    The output runs at n_div times the feedback, with n_div evenly spaced edges in each feedback period.
    """
    periods = np.asarray(periods, dtype=float)
    ref = np.arange(periods.size + 1) * T_REF + 1e-9
    fb = ref[0] + start_error + np.concatenate(([0.0], np.cumsum(periods)))
    out = (fb[:-1, None] + periods[:, None] * np.arange(n_div) / n_div).ravel()
    return ref, fb, out


class LockFigures(unittest.TestCase):
    def test_settling_run(self):
        # 2.6 ns late at the start, settling to 15 ps late with +-5 ps of ripple
        errors = list(np.linspace(2.6e-9, 0.2e-9, 30)) + [15e-12 + 5e-12 * (-1) ** k for k in range(20)]
        figures = lock_figures(*run(errors), n_div=5, f_ref=1 / T_REF)
        self.assertAlmostEqual(figures["start_error_ns"], 2.6, places=6)
        self.assertAlmostEqual(figures["static_offset_ps"], 15, places=3)
        self.assertAlmostEqual(figures["hold_error_ps"], 5, places=3)
        self.assertLess(figures["freq_error_ppm"], 0.01)

    def test_early_feedback_gives_positive_figures(self):
        errors = [-3e-9] * 10 + [-20e-12] * 20
        figures = lock_figures(*run(errors), n_div=5, f_ref=1 / T_REF)
        self.assertAlmostEqual(figures["start_error_ns"], 3.0, places=6)
        self.assertAlmostEqual(figures["static_offset_ps"], 20, places=3)

    def test_worst_deviation_either_sign(self):
        for first, second in ((8e-12, -3e-12), (-8e-12, 3e-12)):
            errors = [1e-9] * 5 + [0.0] * 18 + [first, second]
            figures = lock_figures(*run(errors), n_div=5, f_ref=1 / T_REF, window=20)
            mean = (first + second) / 20
            self.assertAlmostEqual(figures["hold_error_ps"], abs(first - mean) * 1e12, places=3)

    def test_frequency_error(self):
        errors = [0.0] * 25
        fast = lock_figures(*run(errors, out_period=4e-9 / (1 + 50e-6)), n_div=5, f_ref=1 / T_REF)
        slow = lock_figures(*run(errors, out_period=4e-9 / (1 - 80e-6)), n_div=5, f_ref=1 / T_REF)
        self.assertAlmostEqual(fast["freq_error_ppm"], 50, delta=0.5)
        self.assertAlmostEqual(slow["freq_error_ppm"], 80, delta=0.5)

    def test_frequency_settles_before_window(self):
        # fb 2.6 ns late and fast, its period relaxing with a 6-cycle time constant to a steady
        # 30 ppm fast, which holds from 25 cycles before the end
        cycles, steady_from, tau = 70, 45, 6.0
        steady = T_REF / (1 + 30e-6)
        slip = T_REF - steady
        ratio = np.exp(-1 / tau)

        # amplitude for a mean error of +15 ps over the last 20 edges, from the geometric sum
        window = np.arange(cycles - 19, cycles + 1)
        drift = -slip * window.mean()
        amplitude = (15e-12 - 2.6e-9 - drift) * (1 - ratio) / (1 - ratio**steady_from)
        periods = steady + np.where(np.arange(cycles) < steady_from, amplitude * ratio ** np.arange(cycles), 0.0)

        figures = lock_figures(*relaxing_run(2.6e-9, periods), n_div=5, f_ref=1 / T_REF)
        self.assertAlmostEqual(figures["start_error_ns"], 2.6, places=6)
        self.assertAlmostEqual(figures["static_offset_ps"], 15, places=2)
        self.assertAlmostEqual(figures["hold_error_ps"], 9.5 * slip * 1e12, places=2)
        self.assertAlmostEqual(figures["freq_error_ppm"], 30, delta=0.3)

    def test_frequency_still_settling_in_window(self):
        # the period relaxes with a 15-cycle time constant and is still short by 1.0 to 3.6 % of
        # its first step over the last 20 cycles, about 300 ppm fast on average
        cycles, tau = 70, 15.0
        ratio = np.exp(-1 / tau)
        amplitude = -294e-12
        periods = T_REF + amplitude * ratio ** np.arange(cycles)

        figures = lock_figures(*relaxing_run(2.6e-9, periods), n_div=5, f_ref=1 / T_REF)
        window = periods[cycles - 20:]
        expected_ppm = (T_REF / window.mean() - 1) * 1e6
        self.assertGreater(expected_ppm, 200)
        self.assertAlmostEqual(figures["freq_error_ppm"], expected_ppm, delta=0.02 * expected_ppm)
        self.assertGreater(figures["freq_error_ppm"], 100)

    def test_nearest_feedback_edge(self):
        ref = [0.0, 20e-9, 40e-9]
        fb = [-1e-9, 19e-9, 42e-9]
        np.testing.assert_allclose(edge_errors(ref, fb), [-1e-9, -1e-9, 2e-9])

    def test_too_short(self):
        with self.assertRaises(MeasureError):
            lock_figures(*run([0.0] * 10), n_div=5, f_ref=1 / T_REF)
        with self.assertRaises(MeasureError):
            edge_errors([0.0, 1.0], [])


if __name__ == "__main__":
    unittest.main()
