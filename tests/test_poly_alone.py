import importlib.util
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure.iq import differential_edge_errors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("post_poly_alone", os.path.join(ROOT, "bench", "post_poly_alone.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

PERIOD = 4e-9
TIMING = {"period": PERIOD, "start": 4 * PERIOD, "dwell": 6 * PERIOD, "keep": 3 * PERIOD}
FULL = post.FULL_CODE


def _level(time, rise, fall, edge):
    """0 to 1 square of one period with linear edges of the given length centred on rise and fall."""
    since = (time - rise) % PERIOD
    high = (fall - rise) % PERIOD
    return (np.clip(since / edge + 0.5, 0, 1) - np.clip((since - high) / edge + 0.5, 0, 1)
            + np.clip((since - PERIOD) / edge + 0.5, 0, 1))


def pair(time, q_rise_deg, q_fall_deg):
    """I and Q differential signals; Q's rising crossing lags a quarter period by q_rise_deg, its falling by
    q_fall_deg."""
    i_rise, i_fall = 0.3e-9, 0.3e-9 + PERIOD / 2
    q_rise = i_rise + PERIOD / 4 + q_rise_deg / 360 * PERIOD
    q_fall = i_fall + PERIOD / 4 + q_fall_deg / 360 * PERIOD
    return 0.1 * (2 * _level(time, i_rise, i_fall, 200e-12) - 1), 0.1 * (2 * _level(time, q_rise, q_fall, 200e-12) - 1)


def run(per_code):
    """poly_codes waves of the three codes, {code: (q rise error, q fall error)} in degrees."""
    time = np.arange(0, TIMING["start"] + 3 * TIMING["dwell"] + PERIOD / 10, 2e-12)
    index = np.clip(np.floor((time - TIMING["start"]) / TIMING["dwell"]), 0, 2).astype(int)
    codes = np.array(post.CODES)[index]
    waves = {"time": time}
    i_diff = np.zeros_like(time)
    q_diff = np.zeros_like(time)
    for code, (rise, fall) in per_code.items():
        i_code, q_code = pair(time, rise, fall)
        i_diff = np.where(codes == code, i_code, i_diff)
        q_diff = np.where(codes == code, q_code, q_diff)
    waves["poly_ip"] = 0.9 + i_diff / 2
    waves["poly_in"] = 0.9 - i_diff / 2
    waves["poly_qp"] = 0.9 + q_diff / 2
    waves["poly_qn"] = 0.9 - q_diff / 2
    return waves


class DifferentialErrors(unittest.TestCase):
    def test_known_answer(self):
        time = np.arange(0, 5 * PERIOD, 2e-12)
        i_diff, q_diff = pair(time, 3.0, -1.5)
        found = differential_edge_errors(time, i_diff, q_diff)
        self.assertAlmostEqual(found["rise"], 3.0, delta=0.05)
        self.assertAlmostEqual(found["fall"], -1.5, delta=0.05)

    def test_swapped_pair_reads_the_other_sign(self):
        time = np.arange(0, 5 * PERIOD, 2e-12)
        i_diff, q_diff = pair(time, 2.0, 2.0)
        found = differential_edge_errors(time, i_diff, -q_diff)
        self.assertAlmostEqual(found["rise"], 2.0 - 180.0, delta=0.05)

    def test_garbled_input_fails(self):
        time = np.arange(0, 5 * PERIOD, 2e-12)
        i_diff, q_diff = pair(time, 1.0, 1.0)
        bad = q_diff.copy()
        bad[100] = np.nan
        with self.assertRaises(MeasureError):
            differential_edge_errors(time, i_diff, bad)
        with self.assertRaises(MeasureError):
            differential_edge_errors(time, i_diff, np.full_like(time, 0.05))
        with self.assertRaises(MeasureError):
            differential_edge_errors(time[:10], i_diff[:10], q_diff[:10])


class Margin(unittest.TestCase):
    def test_known_answer_q_side_smaller(self):
        errors, drift = post.code_errors(run({-FULL: (-6.0, -5.0), 0: (-1.0, -1.0), FULL: (4.0, 3.0)}), TIMING, "case")
        figures = post.trim_margin(errors)
        self.assertAlmostEqual(figures["reach_q_deg"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["reach_i_deg"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["trim_margin_deg"], 3.0, delta=0.05)
        self.assertLess(max(drift.values()), 0.05)

    def test_known_answer_i_side_smaller(self):
        errors, _ = post.code_errors(run({-FULL: (-2.0, -2.5), 0: (0.5, 0.5), FULL: (6.0, 7.0)}), TIMING, "case")
        figures = post.trim_margin(errors)
        self.assertAlmostEqual(figures["trim_margin_deg"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["reach_q_deg"], 6.0, delta=0.05)

    def test_wrong_way_reads_negative(self):
        errors, _ = post.code_errors(run({-FULL: (5.0, 5.0), 0: (0.0, 0.0), FULL: (-5.0, -5.0)}), TIMING, "case")
        self.assertAlmostEqual(post.trim_margin(errors)["trim_margin_deg"], -5.0, delta=0.05)

    def test_operating_point(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            good = "Note: True gmin stepping completed\n\nInitial Transient Solution\n----\nvdd 1.8\n"
            fallback = ("Warning: source stepping failed\nNote: Transient op started\n"
                        "Note: Transient op finished successfully\n\nInitial Transient Solution\n")
            with open(path, "w") as stream:
                stream.write(good)
            post.operating_point_found(path)
            for text in (fallback, "garbled\x00 text\n", ""):
                with open(path, "w") as stream:
                    stream.write(text)
                with self.subTest(text=text[:20]), self.assertRaises(MeasureError):
                    post.operating_point_found(path)
            with self.assertRaises(MeasureError):
                post.operating_point_found(os.path.join(folder, "no_such.log"))

    def test_missing_or_garbled_input_fails(self):
        waves = run({-FULL: (-5.0, -5.0), 0: (0.0, 0.0), FULL: (5.0, 5.0)})
        short = {name: values[: values.size // 2] for name, values in waves.items()}
        with self.assertRaises(MeasureError):
            post.code_errors(short, TIMING, "case")
        missing = dict(waves)
        del missing["poly_qn"]
        with self.assertRaises(MeasureError):
            post.code_errors(missing, TIMING, "case")
        with self.assertRaises(MeasureError):
            post.trim_margin({FULL: {"rise": 1.0, "fall": 1.0}})
        with self.assertRaises(MeasureError):
            post.trim_margin({FULL: {"rise": 1.0, "fall": np.nan}, -FULL: {"rise": -1.0, "fall": -1.0}})


if __name__ == "__main__":
    unittest.main()
