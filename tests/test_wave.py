import pathlib
import unittest

from measure import MeasureError
from measure.wave import column, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


class ReadWrdata(unittest.TestCase):
    def test_columns_by_name(self):
        waves = read_wrdata(CASES / "wrdata_two_nodes.dat")
        self.assertEqual(list(waves["time"]), [0.0, 1e-9, 2e-9])
        self.assertEqual(list(waves["a"]), [0.0, 1.0, 0.5])
        self.assertIs(waves["a"], waves["v(a)"])
        self.assertAlmostEqual(waves["i(vdd)"][2], 3e-3)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_wrdata(CASES / "no_such_file.dat")

    def test_garbled_number(self):
        with self.assertRaises(MeasureError):
            read_wrdata(CASES / "wrdata_garbled.dat")

    def test_short_row(self):
        with self.assertRaises(MeasureError):
            read_wrdata(CASES / "wrdata_short_row.dat")

    def test_repeated_time_keeps_last(self):
        waves = read_wrdata(CASES / "wrdata_repeated_time.dat")
        self.assertEqual(list(waves["time"]), [0.0, 1e-9, 2e-9])
        self.assertEqual(list(waves["a"]), [0.0, 2.0, 3.0])

    def test_time_backwards(self):
        with self.assertRaises(MeasureError):
            read_wrdata(CASES / "wrdata_backwards.dat")

    def test_missing_column(self):
        waves = read_wrdata(CASES / "wrdata_two_nodes.dat")
        with self.assertRaises(MeasureError):
            column(waves, "v(b)")


if __name__ == "__main__":
    unittest.main()
