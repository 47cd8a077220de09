import os
import tempfile
import unittest

from measure import MeasureError
from measure.bands import BandTable, read_points

VCTRLS = (0.4, 0.6, 0.85, 1.1, 1.3)


def linear_band(band, f_mid, slope):
    return [(band, v, f_mid + slope * (v - 0.85)) for v in VCTRLS]


class Figures(unittest.TestCase):
    def setUp(self):
        # three bands of 100 MHz/V, 50 MHz apart at vmid, each spanning 90 MHz
        rows = []
        for band, f_mid in ((0, 0.40e9), (1, 0.35e9), (2, 0.30e9)):
            rows += linear_band(band, f_mid, 100e6)
        self.table = BandTable(rows)

    def test_range(self):
        self.assertAlmostEqual(self.table.fmin(), 0.30e9 - 45e6)
        self.assertAlmostEqual(self.table.fmax(), 0.40e9 + 45e6)

    def test_overlap_of_equal_steps(self):
        # top of the lower band minus bottom of the upper band: 45 + 45 - 50 = 40 of 90 MHz
        for lower, upper, pct in self.table.overlaps():
            self.assertAlmostEqual(pct, 100 * 40 / 90)
        self.assertEqual([(lower, upper) for lower, upper, _ in self.table.overlaps()], [(2, 1), (1, 0)])

    def test_lock_point_and_gain(self):
        band, vctrl, slope = self.table.lock_vctrl(0.32e9)
        self.assertEqual(band, 2)
        self.assertAlmostEqual(vctrl, 0.85 + 0.02e9 / 100e6)
        self.assertAlmostEqual(slope, 100e6)
        self.assertAlmostEqual(self.table.kvco(0.37e9), 100e6)

    def test_band_search_takes_the_nearest_at_vmid(self):
        self.assertEqual(self.table.pick(0.324e9), 2)
        self.assertEqual(self.table.pick(0.326e9), 1)


class Worst(unittest.TestCase):
    def overlaps_for(self, codes):
        # the middle step is larger, so that pair overlaps less: 90-70 = 20 of 90 against 40 of 90
        rows = []
        for code, f_mid in zip(codes, (0.23e9, 0.30e9, 0.35e9)):
            rows += linear_band(code, f_mid, 100e6)
        return BandTable(rows)

    def test_least_overlap_in_either_code_order(self):
        for codes in ((2, 1, 0), (0, 1, 2)):
            table = self.overlaps_for(codes)
            self.assertAlmostEqual(table.overlap_min(), 100 * 20 / 90)

    def test_gap_gives_a_negative_overlap(self):
        rows = linear_band(0, 0.40e9, 100e6) + linear_band(1, 0.28e9, 100e6)
        self.assertAlmostEqual(BandTable(rows).overlap_min(), 100 * (90 - 120) / 90)

    def test_unreachable_target_lands_outside_the_window(self):
        table = BandTable(linear_band(0, 0.40e9, 100e6) + linear_band(1, 0.20e9, 100e6))
        band, vctrl, _ = table.lock_vctrl(0.30e9)
        self.assertEqual(band, 0)
        self.assertAlmostEqual(vctrl, 0.85 - 1.0)


class BadInput(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_the_deck_format(self):
        path = self.write("0 0.4 4E+08\n0 1.3 5E+08\n1 0.4 3E+08\n1 1.3 4.2E+08\n")
        table = read_points(path)
        self.assertAlmostEqual(table.fmax(), 5e8)
        self.assertAlmostEqual(table.overlap_min(), 100 * (4.2 - 4) / 1.2)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            read_points("/nonexistent/osc_points.txt")

    def test_empty_file(self):
        with self.assertRaises(MeasureError):
            read_points(self.write(""))

    def test_garbled_line(self):
        with self.assertRaises(MeasureError):
            read_points(self.write("0 0.4 4E+08\n0 1.3 five\n"))

    def test_short_line(self):
        with self.assertRaises(MeasureError):
            read_points(self.write("0 0.4 4E+08\n0 1.3\n"))

    def test_zero_frequency_from_a_failed_measure(self):
        with self.assertRaises(MeasureError):
            BandTable(linear_band(0, 0.4e9, 100e6) + [(1, 0.4, 0.0), (1, 1.3, 3e8)])

    def test_single_band(self):
        with self.assertRaises(MeasureError):
            BandTable(linear_band(0, 0.4e9, 100e6))

    def test_falling_band(self):
        table = BandTable(linear_band(0, 0.40e9, 100e6) + linear_band(1, 0.30e9, -100e6))
        with self.assertRaises(MeasureError):
            table.lock_vctrl(0.30e9)


if __name__ == "__main__":
    unittest.main()
