import os
import tempfile
import unittest

from measure import MeasureError
import numpy as np

from measure.bands import BandTable, cycles, read_points, resample

VCTRLS = (0.4, 0.6, 0.85, 1.1, 1.3)


def linear_band(band, f_mid, slope):
    return [(band, v, f_mid + slope * (v - 0.85)) for v in VCTRLS]


class Figures(unittest.TestCase):
    def setUp(self):
        # three bands of 100 MHz/V, 50 MHz apart at vmid, each spanning 90 MHz
        rows = []
        for band, f_mid in ((0, 0.40e9), (1, 0.35e9), (2, 0.30e9)):
            rows += linear_band(band, f_mid, 100e6)
        self.table = BandTable(rows, vmid=0.85)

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

    def test_band_search_reads_at_the_given_vmid(self):
        # 0.25 V lower, every band sits 25 MHz lower, so the split between bands 2 and 1 moves down by 25 MHz
        rows = [row for band, f_mid in ((0, 0.40e9), (1, 0.35e9), (2, 0.30e9)) for row in linear_band(band, f_mid, 100e6)]
        low = BandTable(rows, vmid=0.60)
        self.assertEqual(low.pick(0.302e9), 1)
        self.assertEqual(low.pick(0.298e9), 2)
        band, vctrl, _ = low.lock_vctrl(0.29e9)
        self.assertEqual(band, 2)
        self.assertAlmostEqual(vctrl, 0.75)

    def test_implausible_vmid(self):
        with self.assertRaises(MeasureError):
            BandTable(linear_band(0, 0.4e9, 100e6) + linear_band(1, 0.3e9, 100e6), vmid=0.0)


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
            table.vmid = 0.85
            self.assertAlmostEqual(table.overlap_min(), 100 * 20 / 90)

    def test_gap_gives_a_negative_overlap(self):
        rows = linear_band(0, 0.40e9, 100e6) + linear_band(1, 0.28e9, 100e6)
        self.assertAlmostEqual(BandTable(rows).overlap_min(), 100 * (90 - 120) / 90)

    def test_unreachable_target_lands_outside_the_window(self):
        table = BandTable(linear_band(0, 0.40e9, 100e6) + linear_band(1, 0.20e9, 100e6), vmid=0.85)
        band, vctrl, _ = table.lock_vctrl(0.30e9)
        self.assertEqual(band, 0)
        self.assertAlmostEqual(vctrl, 0.85 - 1.0)


def chirp(f0, slope, v0, ramp, duration, steps=200000):
    """A ring output whose frequency follows a control voltage ramped at ramp V/s from v0."""
    time = np.linspace(0, duration, steps)
    vctrl = v0 + ramp * time
    phase = 2 * np.pi * np.cumsum(f0 + slope * (vctrl - v0)) * (time[1] - time[0])
    return time, np.sin(phase), vctrl


class Cycles(unittest.TestCase):
    def test_frequency_and_control_of_a_ramp(self):
        # 0.3 GHz at 0.4 V rising 100 MHz/V; vctrl ramps 0.4 to 1.3 V in 300 ns
        time, wave, vctrl = chirp(0.3e9, 100e6, 0.4, 0.9 / 300e-9, 300e-9)
        mean, freq = cycles(time, wave, vctrl)
        self.assertGreater(mean.size, 90)
        np.testing.assert_allclose(freq, 0.3e9 + 100e6 * (mean - 0.4), rtol=2e-4)
        grid = np.array([0.5, 0.8, 1.1])
        np.testing.assert_allclose(resample(mean, freq, grid, 0.05), 0.3e9 + 100e6 * (grid - 0.4), rtol=2e-4)

    def test_falling_ramp_gives_the_same_curve(self):
        time, wave, vctrl = chirp(0.39e9, 100e6, 1.3, -0.9 / 300e-9, 300e-9)
        mean, freq = cycles(time, wave, vctrl)
        np.testing.assert_allclose(freq, 0.3e9 + 100e6 * (mean - 0.4), rtol=2e-4)

    def test_inverted_output_keeps_the_frequency(self):
        time, wave, vctrl = chirp(0.3e9, 0.0, 0.85, 0.0, 100e-9, 20000)
        _, freq = cycles(time, -wave, vctrl)
        np.testing.assert_allclose(freq, 0.3e9, rtol=1e-4)

    def test_stopped_ring(self):
        time = np.linspace(0, 100e-9, 1000)
        with self.assertRaises(MeasureError):
            cycles(time, np.full(time.size, 0.4), np.full(time.size, 0.85))

    def test_unequal_lengths(self):
        time = np.linspace(0, 100e-9, 1000)
        with self.assertRaises(MeasureError):
            cycles(time, np.sin(time * 1e9), time[:-1])

    def test_slow_band_widens_the_window(self):
        # 0.07 GHz rising 40 MHz/V on the osc bench's ramp: about 36 mV of control a cycle
        time, wave, vctrl = chirp(0.07e9, 40e6, 0.34, 1.11 / 435e-9, 435e-9)
        mean, freq = cycles(time, wave, vctrl)
        grid = np.array([0.45, 0.8, 1.2])
        with self.assertRaises(MeasureError):
            resample(mean, freq, grid, 0.01)
        expected = 0.07e9 + 40e6 * (grid - 0.34)
        np.testing.assert_allclose(resample(mean, freq, grid, 0.01, 0.04), expected, rtol=1e-3)

    def test_window_stops_at_the_widest(self):
        time, wave, vctrl = chirp(0.07e9, 40e6, 0.34, 1.11 / 435e-9, 435e-9)
        mean, freq = cycles(time, wave, vctrl)
        with self.assertRaises(MeasureError):
            resample(mean, freq, [0.8], 0.005, 0.015)

    def test_grid_outside_the_ramp(self):
        time, wave, vctrl = chirp(0.3e9, 100e6, 0.5, 0.6 / 300e-9, 300e-9)
        mean, freq = cycles(time, wave, vctrl)
        with self.assertRaises(MeasureError):
            resample(mean, freq, [0.4], 0.05)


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
