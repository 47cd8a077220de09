import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))

from icarus import BenchError, checks, figures  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


class CaseChecks(unittest.TestCase):
    def test_pass_and_fail_lines(self):
        results = checks(text("logic_case_good.txt"), "cold_n5")
        self.assertEqual([name for name, _, _ in results], ["lock", "frequency", "model_assertions"])
        self.assertEqual([ok for _, ok, _ in results], [True, False, True])
        self.assertIn("250 expected", results[1][2])

    def test_unfinished_case_fails(self):
        with self.assertRaises(BenchError):
            checks(text("logic_case_unfinished.txt"), "cold_n5")

    def test_count_disagreeing_with_lines_fails(self):
        with self.assertRaises(BenchError):
            checks(text("logic_case_miscounted.txt"), "cold_n5")

    def test_garbled_check_fails(self):
        with self.assertRaises(BenchError):
            checks(text("logic_case_garbled.txt"), "cold_n5")

    def test_other_case_fails(self):
        with self.assertRaises(BenchError):
            checks(text("logic_case_good.txt"), "cold_n4")

    def test_empty_output_fails(self):
        with self.assertRaises(BenchError):
            checks("", "cold_n5")


class Figures(unittest.TestCase):
    def test_named_figures(self):
        found = figures(text("reset_figures.txt"), ["unknown_outputs", "checked_bits"])
        self.assertEqual(found, {"unknown_outputs": 1.0, "checked_bits": 34.0})

    def test_missing_figure_fails(self):
        with self.assertRaises(BenchError):
            figures(text("reset_figures.txt"), ["unknown_outputs", "reset_cycles"])

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(BenchError):
            figures(text("reset_figures_twice.txt"), ["unknown_outputs", "checked_bits"])


if __name__ == "__main__":
    unittest.main()
