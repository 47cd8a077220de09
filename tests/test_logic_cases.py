import importlib.util
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))

# loaded by path under its own name, since the reset bench has a run.py too
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "bench" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)


def ring(freqs, slope=180e6, curve=0.0):
    params = {"knob_ring_fscale": 1.0, "knob_vctrl_shift_v": 0.0, "bias_vmid_v": 0.85,
              "ring_fit_low_v": 0.5, "ring_fit_high_v": 1.1}
    for band, freq in enumerate(freqs):
        params[f"ring_f_b{band}_hz"] = freq
        params[f"ring_k_b{band}_hz_per_v"] = slope
        params[f"ring_c_b{band}_hz_per_v2"] = curve
    return params


class FarBand(unittest.TestCase):
    def test_farthest_lock_point_inside_the_window(self):
        # 250 MHz: band 0 locks 0.278 V below vmid, band 5 0.278 V above but past 1.1 V
        band, vctrl = logic_run.far_band(ring([300e6 - 20e6 * band for band in range(8)]), 5)
        self.assertEqual(band, 0)
        self.assertAlmostEqual(vctrl, 0.85 - 50 / 180, places=9)

    def test_farthest_lock_point_other_order(self):
        band, vctrl = logic_run.far_band(ring([160e6 + 20e6 * band for band in range(8)]), 5)
        self.assertEqual(band, 7)
        self.assertAlmostEqual(vctrl, 0.85 - 50 / 180, places=9)

    def test_curved_band(self):
        # f = 230 MHz + 100 MHz/V u + 40 MHz/V^2 u^2 / 2 reaches 250 MHz at u = 0.1915 V
        params = ring([230e6] + [250e6] * 7, slope=100e6, curve=40e6)
        band, vctrl = logic_run.far_band(params, 5)
        self.assertEqual(band, 0)
        self.assertAlmostEqual(vctrl - 0.85, (-100 + (100 ** 2 + 2 * 40 * 20) ** 0.5) / 40, places=9)

    def test_no_far_band_fails(self):
        with self.assertRaises(logic_run.BenchError):
            logic_run.far_band(ring([250e6] * 8), 5)

    def test_missing_parameter_fails(self):
        params = ring([300e6 - 20e6 * band for band in range(8)])
        del params["ring_k_b3_hz_per_v"]
        with self.assertRaises(logic_run.BenchError):
            logic_run.far_band(params, 5)


if __name__ == "__main__":
    unittest.main()
