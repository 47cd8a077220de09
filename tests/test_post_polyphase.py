import importlib.util
import os
import unittest

import numpy as np

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
spec = importlib.util.spec_from_file_location("post_polyphase", os.path.join(ROOT, "bench", "post_polyphase.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

PERIOD = 4e-9
VDD = 1.8
TIMING = {"period": PERIOD, "start": 4 * PERIOD, "dwell": 4 * PERIOD, "keep": 2.5 * PERIOD}
FULL = post.FULL_CODE
DWELLS = 2 * FULL + 1


def cmos(time, rise, duty, edge=60e-12):
    phase = ((time - rise) / PERIOD + edge / PERIOD / 2) % 1.0
    up = np.clip(phase * PERIOD / edge, 0, 1)
    down = np.clip((phase - duty) * PERIOD / edge, 0, 1)
    return VDD * (up - down)


def sweep(rise_per_code, fall_per_code, settle_kick=0.0):
    """Four outputs through every code: Q rises late by rise_per_code degrees a code and falls late by
    fall_per_code; settle_kick adds a delay that decays with half a period after each switch."""
    time = np.arange(0, TIMING["start"] + DWELLS * TIMING["dwell"], 2e-12)
    index = np.clip(np.floor((time - TIMING["start"]) / TIMING["dwell"]), -1, DWELLS - 1)
    code = np.where(index < 0, 0, index - FULL)
    since = time - TIMING["start"] - index * TIMING["dwell"]
    kick = settle_kick * np.exp(-since / (0.5 * PERIOD)) * (index >= 0)
    rise = (code * rise_per_code + kick) / 360 * PERIOD
    duty = 0.5 + code * (fall_per_code - rise_per_code) / 360
    waves = {
        "time": time,
        "i_p": cmos(time, 0.3e-9, 0.5),
        "i_n": cmos(time, 0.3e-9 + PERIOD / 2, 0.5),
        "q_p": cmos(time, 0.3e-9 + PERIOD / 4 + rise, duty),
        "q_n": cmos(time, 0.3e-9 + 3 * PERIOD / 4 + rise, duty),
    }
    return waves


class Timing(unittest.TestCase):
    def test_good_file(self):
        timing = post.read_timing(os.path.join(CASES, "sweep_timing_good.txt"))
        self.assertEqual(timing["dwell"], 1.6e-8)
        self.assertEqual(timing["keep"], 1e-8)

    def test_bad_files_raise(self):
        for name in ("sweep_timing_garbled.txt", "sweep_timing_no_dwell.txt", "sweep_timing_short_keep.txt",
                     "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                post.read_timing(os.path.join(CASES, name))


class Sweep(unittest.TestCase):
    def test_known_sweep(self):
        errors, duty, drift = post.sweep_errors(sweep(0.1, 0.2), TIMING, VDD / 2, "synthetic")
        self.assertEqual(FULL, 63)
        self.assertAlmostEqual(errors["rise"][63], 6.3, delta=0.01)
        self.assertAlmostEqual(errors["fall"][-63], -12.6, delta=0.01)
        self.assertAlmostEqual(errors["rise"][0], 0.0, delta=0.01)
        # Q's duty grows by 0.1 deg a code, so I minus Q reads -0.1/360 of the period a code
        self.assertAlmostEqual(duty[10], -100 * 1.0 / 360, delta=0.002)
        self.assertLess(max(drift.values()), 0.01)
        figures = post.trim_figures(errors, FULL)
        self.assertAlmostEqual(figures["trim_up_deg"], 6.3, delta=0.01)
        self.assertAlmostEqual(figures["trim_down_deg"], -6.3, delta=0.01)
        self.assertAlmostEqual(figures["trim_step_max_deg"], 0.2, delta=0.01)

    def test_unsettled_code_shows_drift(self):
        # a 20 deg kick that decays with half a period is still 2.7 deg one period after the switch
        _, _, drift = post.sweep_errors(sweep(0.1, 0.1, settle_kick=20.0), TIMING, VDD / 2, "synthetic")
        self.assertGreater(max(drift.values()), 0.05)

    def test_short_record_raises(self):
        waves = sweep(0.1, 0.1)
        keep = waves["time"] < TIMING["start"] + (DWELLS - 3) * TIMING["dwell"]
        with self.assertRaises(MeasureError):
            post.sweep_errors({name: wave[keep] for name, wave in waves.items()}, TIMING, VDD / 2, "synthetic")

    def test_missing_output_raises(self):
        waves = sweep(0.1, 0.1)
        del waves["q_n"]
        with self.assertRaises(MeasureError):
            post.sweep_errors(waves, TIMING, VDD / 2, "synthetic")


def input_sweep(i_amplitude, q_amplitude, small_code=None, small_amplitude=None):
    """hp_obuf's input pairs through every code: sines of the given differential amplitudes, the Q pair
    at small_amplitude during code small_code."""
    time = np.arange(0, TIMING["start"] + DWELLS * TIMING["dwell"] + PERIOD / 100, PERIOD / 200)
    index = np.floor((time - TIMING["start"]) / TIMING["dwell"])
    q_level = np.full(time.shape, q_amplitude)
    if small_code is not None:
        q_level[index == small_code + FULL] = small_amplitude
    angle = 2 * np.pi * time / PERIOD
    i_half = i_amplitude / 2 * np.sin(angle)
    q_half = q_level / 2 * np.sin(angle - np.pi / 2)
    return {"time": time, "poly_ip": 0.85 + i_half, "poly_in": 0.85 - i_half,
            "poly_qp": 0.85 + q_half, "poly_qn": 0.85 - q_half}


class InputSwing(unittest.TestCase):
    def test_known_swing(self):
        amplitude, slope = post.input_swing(input_sweep(0.12, 0.15), TIMING, "synthetic")
        self.assertAlmostEqual(amplitude, 0.12, delta=0.001)
        self.assertAlmostEqual(slope / (2 * np.pi / PERIOD * 0.12), 1, delta=0.01)

    def test_smallest_pair_and_code(self):
        for i_amplitude, q_amplitude in ((0.12, 0.15), (0.15, 0.12)):
            with self.subTest(i=i_amplitude, q=q_amplitude):
                amplitude, _ = post.input_swing(input_sweep(i_amplitude, q_amplitude), TIMING, "synthetic")
                self.assertAlmostEqual(amplitude, 0.12, delta=0.001)
        amplitude, slope = post.input_swing(input_sweep(0.12, 0.15, small_code=7, small_amplitude=0.06),
                                            TIMING, "synthetic")
        self.assertAlmostEqual(amplitude, 0.06, delta=0.001)
        self.assertAlmostEqual(slope / (2 * np.pi / PERIOD * 0.06), 1, delta=0.01)

    def test_missing_pair_raises(self):
        waves = input_sweep(0.12, 0.15)
        del waves["poly_qn"]
        with self.assertRaises(MeasureError):
            post.input_swing(waves, TIMING, "synthetic")

    def test_short_record_raises(self):
        waves = input_sweep(0.12, 0.15)
        keep = waves["time"] < TIMING["start"] + (DWELLS - 3) * TIMING["dwell"]
        with self.assertRaises(MeasureError):
            post.input_swing({name: wave[keep] for name, wave in waves.items()}, TIMING, "synthetic")

    def test_flat_pair_raises(self):
        waves = input_sweep(0.12, 0.15)
        waves["poly_ip"] = waves["poly_in"] + 0.05
        with self.assertRaises(MeasureError):
            post.input_swing(waves, TIMING, "synthetic")


if __name__ == "__main__":
    unittest.main()
