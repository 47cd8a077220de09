import unittest

import numpy as np

from measure import MeasureError
from measure.tie import paired_tie_pp, tie, tie_pp, worst_tie_pp

PERIOD = 4e-9
RIPPLE = 50e-9


def clock(count, amplitude=0.0, skew=0.0, start=1e-9):
    """Edges of a 0.25 GHz clock, phase-modulated by a 20 MHz sine of the given peak, with a frequency offset."""
    ideal = start + np.arange(count) * PERIOD * (1 + skew)
    return ideal + amplitude * np.sin(2 * np.pi * ideal / RIPPLE)


class Tie(unittest.TestCase):
    def test_ideal_clock_has_no_error(self):
        np.testing.assert_allclose(tie(clock(40, skew=1e-3)), 0.0, atol=1e-16)

    def test_sine_modulation_peak_to_peak(self):
        # 1.5 ps peak of 20 MHz: 3 ps peak-to-peak over whole ripple periods, sampled every 4 ns
        edges = clock(100, amplitude=1.5e-12)
        self.assertAlmostEqual(tie_pp(edges, 0.0, RIPPLE) * 1e12, 3.0, delta=0.1)

    def test_frequency_offset_is_fitted_out(self):
        edges = clock(100, amplitude=0.5e-12, skew=2e-3)
        self.assertAlmostEqual(tie_pp(edges, 0.0, RIPPLE) * 1e12, 1.0, delta=0.05)

    def test_larger_modulation_reads_larger(self):
        small = tie_pp(clock(100, amplitude=0.5e-12), 0.0, RIPPLE)
        large = tie_pp(clock(100, amplitude=2.0e-12), 0.0, RIPPLE)
        self.assertAlmostEqual(large / small, 4.0, delta=0.1)

    def test_worst_of_several_clocks_either_order(self):
        quiet, noisy = clock(100, amplitude=0.5e-12), clock(100, amplitude=2.0e-12)
        for order in ((quiet, noisy), (noisy, quiet)):
            self.assertAlmostEqual(worst_tie_pp(order, 0.0, RIPPLE) * 1e12, 4.0, delta=0.1)

    def test_no_clock_raises(self):
        with self.assertRaises(MeasureError):
            worst_tie_pp([], 0.0, RIPPLE)

    def test_start_drops_early_edges(self):
        edges = clock(100, amplitude=0.5e-12)
        edges[:5] += 20e-12
        self.assertAlmostEqual(tie_pp(edges, 25e-9, RIPPLE) * 1e12, 1.0, delta=0.05)

    def test_missing_edge_raises(self):
        edges = np.delete(clock(40), 17)
        with self.assertRaises(MeasureError):
            tie(edges)

    def test_short_record_raises(self):
        with self.assertRaises(MeasureError):
            tie_pp(clock(10), 0.0, RIPPLE)

    def test_garbled_edges_raise(self):
        edges = clock(40)
        edges[8] = np.nan
        with self.assertRaises(MeasureError):
            tie(edges)
        with self.assertRaises(MeasureError):
            tie(edges[::-1])


if __name__ == "__main__":
    unittest.main()


class PairedTie(unittest.TestCase):
    def test_same_run_has_no_error(self):
        edges = clock(100, amplitude=1e-12)
        self.assertEqual(paired_tie_pp(edges, edges, 0.0, RIPPLE), 0.0)

    def test_modulation_against_clean_run(self):
        # 1.5 ps peak of 20 MHz on top of a shared drift: 3 ps peak-to-peak, the drift cancelled
        clean = clock(100, skew=2e-3)
        drift = 4e-12 * np.exp(-clean / 100e-9)
        disturbed = clean + drift + 1.5e-12 * np.sin(2 * np.pi * clean / RIPPLE)
        self.assertAlmostEqual(paired_tie_pp(disturbed, clean + drift, 0.0, RIPPLE) * 1e12, 3.0, delta=0.1)

    def test_constant_delay_drops_out(self):
        clean = clock(100)
        self.assertAlmostEqual(paired_tie_pp(clean + 30e-12, clean, 0.0, RIPPLE), 0.0, delta=1e-18)

    def test_drift_is_not_counted(self):
        # the same drift against an ideal clock reads about 4 ps
        clean = clock(100)
        drifting = clean + 4e-12 * np.exp(-clean / 100e-9)
        self.assertAlmostEqual(paired_tie_pp(drifting, drifting, 0.0, RIPPLE), 0.0)
        self.assertGreater(tie_pp(drifting, 0.0, RIPPLE) * 1e12, 1.0)

    def test_missing_clean_edge_raises(self):
        clean = clock(100)
        with self.assertRaises(MeasureError):
            paired_tie_pp(clean, np.delete(clean, 50), 0.0, RIPPLE)

    def test_short_record_raises(self):
        clean = clock(10)
        with self.assertRaises(MeasureError):
            paired_tie_pp(clean, clean, 0.0, RIPPLE)

    def test_garbled_edges_raise(self):
        clean = clock(100)
        garbled = clean.copy()
        garbled[5] = np.nan
        with self.assertRaises(MeasureError):
            paired_tie_pp(garbled, clean, 0.0, RIPPLE)

