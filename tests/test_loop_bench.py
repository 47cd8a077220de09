import importlib.util
import pathlib
import sys
import unittest

import numpy as np

# loaded by path, since bench/ on sys.path would hide the model package behind bench/model.py
SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "bench" / "loop.py"
SPEC = importlib.util.spec_from_file_location("loop", SCRIPT)
loop = importlib.util.module_from_spec(SPEC)
sys.modules["loop"] = loop
SPEC.loader.exec_module(loop)

VDD = 1.8


def square(frequency, stop, delay=0.0, step=10e-12):
    time = np.arange(0, stop, step)
    return time, np.where(((time - delay) * frequency) % 1 < 0.5, VDD, 0.0)


def waves(f_ring, ratio, stop=56e-9):
    time, ring = square(f_ring, stop)
    _, fb = square(f_ring / ratio, stop, delay=6e-9)
    return {"time": time, "xdut.ckdiv": ring, "fb": fb}


class FbFrequency(unittest.TestCase):
    def test_ring_over_n(self):
        frequency = loop.fb_frequency(waves(0.25e9, 5), VDD, 5)
        self.assertAlmostEqual(frequency / 50e6, 1, delta=1e-3)
        frequency = loop.fb_frequency(waves(0.30e9, 6), VDD, 6)
        self.assertAlmostEqual(frequency / 50e6, 1, delta=1e-3)

    def test_wrong_ratio_fails(self):
        with self.assertRaises(loop.SimulationError):
            loop.fb_frequency(waves(0.25e9, 4), VDD, 5)

    def test_stopped_ring_fails(self):
        data = waves(0.25e9, 5)
        data["xdut.ckdiv"] = np.zeros_like(data["time"])
        with self.assertRaises(loop.SimulationError):
            loop.fb_frequency(data, VDD, 5)


class BandPick(unittest.TestCase):
    def pick(self, counts):
        search = loop.Loop.__new__(loop.Loop)
        search.counts = {}
        visited = []

        def count(band):
            visited.append(band)
            search.counts[band] = counts[band]
            return counts[band]

        search.count = count
        return search.pick_band(), visited

    def test_binary_search_keeps_nearest(self):
        # the counts at tt: 4 is kept, 6 dropped, 5 kept; of 5 and 6, band 6 is nearer 64
        counts = {0: 99, 1: 94, 2: 88, 3: 82, 4: 75.6, 5: 68.3, 6: 61.5, 7: 56}
        band, visited = self.pick(counts)
        self.assertEqual(visited[:3], [4, 6, 5])
        self.assertEqual(band, 6)

    def test_nearest_from_either_side(self):
        below = {0: 80, 1: 78, 2: 76, 3: 74, 4: 66.2, 5: 59.4, 6: 53.2, 7: 50}
        above = {0: 80, 1: 78, 2: 76, 3: 74, 4: 69.0, 5: 63.0, 6: 53.2, 7: 50}
        self.assertEqual(self.pick(below)[0], 4)
        self.assertEqual(self.pick(above)[0], 5)

    def test_tie_keeps_the_faster(self):
        counts = {0: 80, 1: 78, 2: 76, 3: 74, 4: 66, 5: 62, 6: 53, 7: 50}
        self.assertEqual(self.pick(counts)[0], 4)

    def test_slow_ring_ends_at_band_0(self):
        band, visited = self.pick({band: 40 - band for band in range(8)})
        self.assertEqual(visited[:3], [4, 2, 1])
        self.assertEqual(band, 0)

    def test_fast_ring_ends_at_band_7(self):
        band, visited = self.pick({band: 90 - band for band in range(8)})
        self.assertEqual(visited[:3], [4, 6, 7])
        self.assertEqual(band, 7)


if __name__ == "__main__":
    unittest.main()
