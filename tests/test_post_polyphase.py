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


def cmos(time, rise, duty, edge=60e-12):
    phase = ((time - rise) / PERIOD + edge / PERIOD / 2) % 1.0
    up = np.clip(phase * PERIOD / edge, 0, 1)
    down = np.clip((phase - duty) * PERIOD / edge, 0, 1)
    return VDD * (up - down)


def sweep(rise_per_code, fall_per_code, settle_kick=0.0):
    """Four outputs through every code: Q rises late by rise_per_code degrees a code and falls late by
    fall_per_code; settle_kick adds a delay that decays with half a period after each switch."""
    time = np.arange(0, TIMING["start"] + 63 * TIMING["dwell"], 2e-12)
    index = np.clip(np.floor((time - TIMING["start"]) / TIMING["dwell"]), -1, 62)
    code = np.where(index < 0, 0, index - 31)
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
        self.assertAlmostEqual(errors["rise"][31], 3.1, delta=0.01)
        self.assertAlmostEqual(errors["fall"][-31], -6.2, delta=0.01)
        self.assertAlmostEqual(errors["rise"][0], 0.0, delta=0.01)
        # Q's duty grows by 0.1 deg a code, so I minus Q reads -0.1/360 of the period a code
        self.assertAlmostEqual(duty[10], -100 * 1.0 / 360, delta=0.002)
        self.assertLess(max(drift.values()), 0.01)
        figures = post.trim_figures(errors, 31)
        self.assertAlmostEqual(figures["trim_up_deg"], 3.1, delta=0.01)
        self.assertAlmostEqual(figures["trim_down_deg"], -3.1, delta=0.01)
        self.assertAlmostEqual(figures["trim_step_max_deg"], 0.2, delta=0.01)

    def test_unsettled_code_shows_drift(self):
        # a 20 deg kick that decays with half a period is still 2.7 deg one period after the switch
        _, _, drift = post.sweep_errors(sweep(0.1, 0.1, settle_kick=20.0), TIMING, VDD / 2, "synthetic")
        self.assertGreater(max(drift.values()), 0.05)

    def test_short_record_raises(self):
        waves = sweep(0.1, 0.1)
        keep = waves["time"] < TIMING["start"] + 60 * TIMING["dwell"]
        with self.assertRaises(MeasureError):
            post.sweep_errors({name: wave[keep] for name, wave in waves.items()}, TIMING, VDD / 2, "synthetic")

    def test_missing_output_raises(self):
        waves = sweep(0.1, 0.1)
        del waves["q_n"]
        with self.assertRaises(MeasureError):
            post.sweep_errors(waves, TIMING, VDD / 2, "synthetic")


if __name__ == "__main__":
    unittest.main()
