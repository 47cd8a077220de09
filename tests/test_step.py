import unittest

import numpy as np

from measure import MeasureError
from measure.step import step_error_pct, step_figures, step_less_drift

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


def pair(step, drift, before=5, offset=15e-12):
    """Reference edges and errors of a stepped run and the same run without the step, both with `drift`."""
    error_flat = offset + np.asarray(drift, dtype=float)
    size = error_flat.size
    ref_flat = 1e-6 + np.arange(size) * T_REF
    ref_stepped = ref_flat.copy()
    ref_stepped[before:] += step
    share = np.array([0.0] * before + RESPONSE + [0.0] * (size - before - len(RESPONSE)))
    return ref_stepped, error_flat - step * share, ref_flat, error_flat


# the start's tail: 40 ps at the first edge, decaying over 25 cycles toward a 110 ps offset
DRIFT = 110e-12 - 150e-12 * np.exp(-np.arange(20) / 25)


class StepLessDrift(unittest.TestCase):
    def test_drift_removed_exactly(self):
        time, response = step_less_drift(*pair(1e-9, DRIFT), 1e-9)
        expected = -1e-9 * np.array([0.0] * 5 + RESPONSE + [0.0] * 2)
        self.assertLess(np.max(np.abs(response - expected)), 1e-18)
        self.assertAlmostEqual(time[5], 0.0, delta=1e-18)
        self.assertAlmostEqual(time[8], 3 * T_REF, delta=1e-18)

    def test_figures_after_the_subtraction(self):
        figures = step_figures(*step_less_drift(*pair(1e-9, DRIFT), 1e-9))
        self.assertAlmostEqual(figures["peak_s"], 1.2e-9, delta=1e-15)
        self.assertAlmostEqual(figures["time_to_peak_s"], 3 * T_REF, delta=1e-15)
        self.assertAlmostEqual(figures["settle_s"], 6 * T_REF, delta=1e-15)

    def test_drift_moves_the_figures_without_it(self):
        # the stepped run alone reads the start's tail as part of the response
        ref_stepped, error_stepped, _, _ = pair(1e-9, -DRIFT)
        figures = step_figures(ref_stepped - ref_stepped[5], error_stepped)
        self.assertLess(figures["peak_s"], 1.19e-9)

    def test_early_step(self):
        time, response = step_less_drift(*pair(-1e-9, DRIFT), -1e-9)
        self.assertAlmostEqual(response[5], 1e-9, delta=1e-18)

    def test_drift_of_the_wrong_sign(self):
        ref_stepped, error_stepped, ref_flat, _ = pair(1e-9, DRIFT)
        error_flat = 15e-12 - DRIFT
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, ref_flat, error_flat, 1e-9)

    def test_drift_of_another_start(self):
        ref_stepped, error_stepped, ref_flat, error_flat = pair(1e-9, DRIFT)
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, ref_flat, error_flat + 30e-12, 1e-9)

    def test_swapped_runs(self):
        ref_stepped, error_stepped, ref_flat, error_flat = pair(1e-9, DRIFT)
        with self.assertRaises(MeasureError):
            step_less_drift(ref_flat, error_flat, ref_stepped, error_stepped, 1e-9)

    def test_step_of_the_wrong_size_or_sign(self):
        runs = pair(1e-9, DRIFT)
        for step in (0.5e-9, 2e-9, -1e-9):
            with self.assertRaises(MeasureError):
                step_less_drift(*runs[:4], step)

    def test_reference_moved_before_the_step(self):
        ref_stepped, error_stepped, ref_flat, error_flat = pair(1e-9, DRIFT)
        ref_stepped[2] += 0.1e-9
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, ref_flat, error_flat, 1e-9)

    def test_error_that_moved_before_the_stepped_edge(self):
        ref_stepped, error_stepped, ref_flat, error_flat = pair(1e-9, DRIFT)
        error_stepped[5] = error_flat[5] - 0.5e-9
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, ref_flat, error_flat, 1e-9)

    def test_no_step(self):
        _, _, ref_flat, error_flat = pair(1e-9, DRIFT)
        with self.assertRaises(MeasureError):
            step_less_drift(ref_flat, error_flat, ref_flat, error_flat, 1e-9)

    def test_missing_or_garbled_run(self):
        ref_stepped, error_stepped, ref_flat, error_flat = pair(1e-9, DRIFT)
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, None, None, 1e-9)
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, ref_flat[:-1], error_flat[:-1], 1e-9)
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, [], [], 1e-9)
        garbled = error_flat.copy()
        garbled[7] = np.nan
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, ref_flat, garbled, 1e-9)
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, ref_flat[::-1], error_flat, 1e-9)
        with self.assertRaises(MeasureError):
            step_less_drift(ref_stepped, error_stepped, ref_flat, error_flat, float("nan"))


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
