import os
import tempfile
import unittest

from measure import MeasureError
from measure.ac_quad import figures, iq_error, largest, pair_errors, read_phases, spacing_errors, wrap


def ideal(shift=0.0):
    """Four outputs in quadrature and their differences, each lagging by 90 deg, turned by shift."""
    return {"ip": 10.0 + shift, "qp": -80.0 + shift, "in": -170.0 + shift, "qn": 100.0 + shift,
            "i": 10.0 + shift, "q": -80.0 + shift}


class AcQuadTest(unittest.TestCase):
    def test_wrap(self):
        self.assertAlmostEqual(wrap(270.0), -90.0)
        self.assertAlmostEqual(wrap(-190.0), 170.0)
        self.assertAlmostEqual(wrap(90.0), 90.0)

    def test_ideal_outputs_read_zero(self):
        for shift in (0.0, 175.0, -300.0):
            phases = ideal(shift)
            self.assertTrue(all(abs(value) < 1e-9 for value in spacing_errors(phases).values()))
            self.assertTrue(all(abs(value) < 1e-9 for value in pair_errors(phases).values()))
            self.assertAlmostEqual(iq_error(phases), 0.0)

    def test_late_qn_lengthens_one_spacing_and_shortens_the_next(self):
        phases = ideal()
        phases["qn"] -= 0.3
        spacing = spacing_errors(phases)
        self.assertAlmostEqual(spacing["in_qn"], 0.3)
        self.assertAlmostEqual(spacing["qn_ip"], -0.3)
        self.assertAlmostEqual(spacing["ip_qp"], 0.0)
        self.assertAlmostEqual(pair_errors(phases)["q"], 0.3)
        self.assertAlmostEqual(pair_errors(phases)["i"], 0.0)

    def test_late_q_is_a_positive_error(self):
        phases = ideal()
        phases["q"] -= 2.0
        self.assertAlmostEqual(iq_error(phases), 2.0)

    def test_largest_keeps_its_sign_in_either_order(self):
        self.assertEqual(largest({"a": 0.2, "b": -0.5}), -0.5)
        self.assertEqual(largest({"b": -0.5, "a": 0.2}), -0.5)
        self.assertEqual(largest({"a": -0.1, "b": 0.4}), 0.4)

    def test_figures_of_three_codes(self):
        up, down = ideal(), ideal()
        up["q"] -= 4.5
        down["q"] += 4.0
        result = figures({0: ideal(), 31: up, -31: down}, 31)
        self.assertAlmostEqual(result["reach_up_deg"], 4.5)
        self.assertAlmostEqual(result["reach_down_deg"], 4.0)
        self.assertAlmostEqual(result["iq_error_code0_deg"], 0.0)
        with self.assertRaises(MeasureError):
            figures({0: ideal(), 31: up}, 31)

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "poly_ac.txt")
            with open(path, "w") as stream:
                stream.write(text)
            return read_phases(path)

    def test_reads_a_table(self):
        table = self.read("0 10 -80 -170 100 10 -80\n31 10 -80 -170 100 10 -84.5\n")
        self.assertEqual(sorted(table), [0, 31])
        self.assertEqual(table[31]["q"], -84.5)

    def test_garbled_or_missing_tables_fail(self):
        for text in ("", "0 10 -80 -170 100 10\n", "0 10 -80 x 100 10 -80\n", "0 10 -80 -170 100 10 nan\n",
                     "0 1 2 3 4 5 6\n0 1 2 3 4 5 6\n", "0.5 1 2 3 4 5 6\n"):
            with self.assertRaises(MeasureError):
                self.read(text)
        with self.assertRaises(MeasureError):
            read_phases("/nonexistent/poly_ac.txt")


if __name__ == "__main__":
    unittest.main()
