import unittest

import numpy as np

from measure import MeasureError
from measure.step import step_error_pct, step_figures

T_REF = 20e-9

# remaining share of the step at each edge from the stepped one on: overshoot of 20 % at the fourth edge,
# last outside 5 % at the sixth
RESPONSE = [1.0, 0.6, 0.1, -0.2, -0.12, -0.06, 0.04, 0.02, 0.0, -0.01, 0.0, 0.0, 0.0]


def run(step, offset=15e-12, before=5):
    """Edge errors: the offset, then the stepped reference, whose error starts at -step and decays."""
    error = [offset] * before + [offset - step * share for share in RESPONSE]
    time = (np.arange(len(error)) - before) * T_REF
    return time, np.array(error)


class StepFigures(unittest.TestCase):
    def test_known_response(self):
        figures = step_figures(*run(1e-9))
        self.assertAlmostEqual(figures["peak_s"], 1.2e-9, delta=1e-15)
        self.assertAlmostEqual(figures["time_to_peak_s"], 3 * T_REF, delta=1e-15)
        self.assertAlmostEqual(figures["settle_s"], 6 * T_REF, delta=1e-15)

    def test_sign_of_the_step(self):
        late = step_figures(*run(1e-9))
        early = step_figures(*run(-1e-9))
        for name in late:
            self.assertAlmostEqual(late[name], early[name], delta=1e-15)

    def test_size_of_the_step(self):
        self.assertAlmostEqual(step_figures(*run(2e-9))["peak_s"], 2.4e-9, delta=1e-15)

    def test_time_origin_is_the_stepped_edge(self):
        time, error = run(1e-9)
        figures = step_figures(time + 1e-6, error)
        self.assertAlmostEqual(figures["time_to_peak_s"], 3 * T_REF, delta=1e-15)

    def test_unsettled_fails(self):
        time, error = run(1e-9)
        with self.assertRaises(MeasureError):
            step_figures(time[:10], error[:10])

    def test_settles_to_its_final_offset(self):
        # the error before the step is still 0.1 ns from where the loop ends
        time, error = run(1e-9)
        error[:5] -= 0.1e-9
        error[4] += 0.1e-9
        figures = step_figures(time, error)
        self.assertAlmostEqual(figures["settle_s"], 6 * T_REF, delta=1e-15)
        self.assertAlmostEqual(figures["peak_s"], 1.2e-9, delta=1e-15)

    def test_garbled(self):
        time, error = run(1e-9)
        with self.assertRaises(MeasureError):
            step_figures(time, error[:-1])
        error[3] = np.nan
        with self.assertRaises(MeasureError):
            step_figures(time, error)
        with self.assertRaises(MeasureError):
            step_figures([], [])

    def test_no_step(self):
        with self.assertRaises(MeasureError):
            step_figures(np.arange(20) * T_REF, 1e-12 * np.sin(np.arange(20)))

    def test_no_offset_before_step(self):
        with self.assertRaises(MeasureError):
            step_figures(*run(1e-9, before=1))


class StepError(unittest.TestCase):
    transistor = {"peak_s": 1.2e-9, "time_to_peak_s": 60e-9, "settle_s": 120e-9}

    def test_largest_relative_difference(self):
        model = {"peak_s": 1.32e-9, "time_to_peak_s": 66e-9, "settle_s": 90e-9}
        self.assertAlmostEqual(step_error_pct(model, self.transistor), 25.0, places=6)

    def test_worst_in_either_place(self):
        small = {"peak_s": 1.2e-9, "time_to_peak_s": 63e-9, "settle_s": 156e-9}
        other = {"peak_s": 1.56e-9, "time_to_peak_s": 63e-9, "settle_s": 120e-9}
        self.assertAlmostEqual(step_error_pct(small, self.transistor), 30.0, places=6)
        self.assertAlmostEqual(step_error_pct(other, self.transistor), 30.0, places=6)

    def test_relative_to_the_transistors(self):
        model = {"peak_s": 2.4e-9, "time_to_peak_s": 60e-9, "settle_s": 120e-9}
        self.assertAlmostEqual(step_error_pct(model, self.transistor), 100.0, places=6)
        self.assertAlmostEqual(step_error_pct(self.transistor, model), 50.0, places=6)

    def test_missing_figure(self):
        with self.assertRaises(MeasureError):
            step_error_pct({"peak_s": 1e-9}, self.transistor)
        with self.assertRaises(MeasureError):
            step_error_pct(self.transistor, {**self.transistor, "settle_s": float("nan")})


if __name__ == "__main__":
    unittest.main()
