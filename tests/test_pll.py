import math
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure.pll import (chain_ripple_pp, following, lock_point, loop_figures, open_loop, phasor, pick_band,
                          read_edges, sampling_gain, settling_tau, signed_gain, sine_fit)

CASES = os.path.join(os.path.dirname(__file__), "cases")

# release 0.1 loop at N = 5: 51 uA, 112 MHz/V, 9 kOhm, 36 pF, 2.2 pF
LOOP = dict(icp=51e-6, kvco=112e6, n=5, r1=9e3, c1=36e-12, c2=2.2e-12)


class OpenLoop(unittest.TestCase):
    def test_crossover_against_the_hand_formula(self):
        # well above the zero and below the pole: |L| = Icp R1 Kvco C1 / ((C1 + C2) N 2 pi f) = 1
        c1, c2 = LOOP["c1"], LOOP["c2"]
        expected = LOOP["icp"] * LOOP["r1"] * LOOP["kvco"] * c1 / ((c1 + c2) * LOOP["n"] * 2 * math.pi)
        crossover, _ = loop_figures(**LOOP)
        self.assertAlmostEqual(crossover / expected, 1.0, delta=0.08)

    def test_margin_from_the_zero_and_pole(self):
        crossover, margin = loop_figures(**LOOP)
        zero = 1 / (2 * math.pi * LOOP["r1"] * LOOP["c1"])
        pole = (LOOP["c1"] + LOOP["c2"]) / (2 * math.pi * LOOP["r1"] * LOOP["c1"] * LOOP["c2"])
        expected = math.degrees(math.atan(crossover / zero) - math.atan(crossover / pole))
        self.assertAlmostEqual(margin, expected, places=6)

    def test_delay_takes_its_phase(self):
        crossover, margin = loop_figures(**LOOP)
        _, delayed = loop_figures(**LOOP, delay_s=10e-9)
        self.assertAlmostEqual(margin - delayed, 360 * crossover * 10e-9, places=6)

    def test_control_pole_takes_its_phase(self):
        crossover, margin = loop_figures(**LOOP, pole_s=9e-9)
        _, without = loop_figures(**LOOP)
        self.assertAlmostEqual(without - margin, math.degrees(math.atan(2 * math.pi * crossover * 9e-9)), delta=0.3)

    def test_gain_doubles_crossover_roughly(self):
        low, _ = loop_figures(**LOOP)
        high, _ = loop_figures(**dict(LOOP, kvco=2 * LOOP["kvco"]))
        self.assertGreater(high / low, 1.7)
        self.assertLess(high / low, 2.1)

    def test_larger_n_lowers_bandwidth(self):
        four, _ = loop_figures(**dict(LOOP, n=4))
        six, _ = loop_figures(**dict(LOOP, n=6))
        self.assertGreater(four, six)

    def test_sign_of_phase(self):
        value = open_loop(1e3, **LOOP)
        self.assertLess(value.real, 0)

    def test_margin_goes_negative_past_180(self):
        _, margin = loop_figures(**LOOP, delay_s=200e-9)
        self.assertLess(margin, 0)

    def test_bad_parameters_fail(self):
        for key, value in (("icp", 0.0), ("kvco", float("nan")), ("c2", -1e-12), ("n", None)):
            with self.assertRaises(MeasureError):
                loop_figures(**dict(LOOP, **{key: value}))


BANDS = {0: 552e6, 1: 462e6, 2: 388e6, 3: 341e6, 4: 295e6, 5: 267e6, 6: 240e6, 7: 221e6}


class PickBand(unittest.TestCase):
    def test_release_0_1_curves(self):
        # N = 5: trials 4 (75), 6 (61), 5 (68), then 6 again; 61 is nearer 64 than 68
        self.assertEqual(pick_band(BANDS, 5, 50e6)[0], 6)
        self.assertEqual(pick_band(BANDS, 6, 50e6)[0], 4)
        self.assertEqual(pick_band(BANDS, 4, 50e6)[0], 7)

    def test_visits_each_band_once(self):
        _, _, visited = pick_band(BANDS, 5, 50e6)
        self.assertEqual([band for band, _ in visited], [4, 6, 5])

    def test_tie_keeps_the_faster_band(self):
        # counts 66 and 62 about 64, in either place of the code
        bands = {band: 300e6 - band * 1e6 for band in range(8)}
        bands[3], bands[4] = 250e6 * 66.5 / 64, 250e6 * 62.5 / 64
        self.assertEqual(pick_band(bands, 5, 50e6)[0], 3)
        bands[3], bands[4] = 250e6 * 65.5 / 64, 250e6 * 61.5 / 64
        self.assertEqual(pick_band(bands, 5, 50e6)[0], 3)
        bands[3], bands[4] = 250e6 * 67.5 / 64, 250e6 * 63.5 / 64
        self.assertEqual(pick_band(bands, 5, 50e6)[0], 4)

    def test_missing_band_fails(self):
        with self.assertRaises(MeasureError):
            pick_band({band: BANDS[band] for band in range(7)}, 5, 50e6)


class LockPoint(unittest.TestCase):
    def test_parabola(self):
        # f = 250 MHz + 100 MHz/V u + 40 MHz/V^2 u^2 about 0.85 V; target 260 MHz
        vs = np.array([0.7, 0.85, 1.0])
        fs = 250e6 + 100e6 * (vs - 0.85) + 40e6 * (vs - 0.85) ** 2
        vlock, gain, curvature = lock_point(vs, fs, 260e6)
        u = vlock - 0.85
        self.assertAlmostEqual(250e6 + 100e6 * u + 40e6 * u * u, 260e6, delta=1)
        self.assertAlmostEqual(gain, 100e6 + 80e6 * u, delta=1e3)
        self.assertAlmostEqual(curvature, 80e6, delta=1e3)

    def test_line(self):
        vlock, gain, _ = lock_point([0.8, 0.9], [240e6, 250e6], 245e6)
        self.assertAlmostEqual(vlock, 0.85, places=9)
        self.assertAlmostEqual(gain, 100e6, delta=1)

    def test_order_of_points_does_not_matter(self):
        vs = [0.7, 1.0, 0.85]
        fs = [235e6, 265e6, 250e6]
        self.assertAlmostEqual(lock_point(vs, fs, 255e6)[0], lock_point(vs[::-1], fs[::-1], 255e6)[0])

    def test_falling_curve_fails(self):
        with self.assertRaises(MeasureError):
            lock_point([0.8, 0.9], [250e6, 240e6], 245e6)

    def test_bad_points_fail(self):
        for vs, fs in (([0.8], [1e8]), ([0.8, 0.8], [1e8, 2e8]), ([0.8, float("nan")], [1e8, 2e8])):
            with self.assertRaises(MeasureError):
                lock_point(vs, fs, 1.5e8)


class SineFit(unittest.TestCase):
    def test_known_sine(self):
        t = np.linspace(0, 100e-9, 400)
        values = 2.0 + 0.3 * np.cos(2 * np.pi * 20e6 * t) - 0.1 * np.sin(2 * np.pi * 20e6 * t)
        mean, a, b = sine_fit(t, values, 20e6)
        self.assertAlmostEqual(mean, 2.0, places=9)
        self.assertAlmostEqual(a, 0.3, places=9)
        self.assertAlmostEqual(b, -0.1, places=9)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasureError):
            sine_fit([0.0, 1.0], [1.0], 20e6)
        with self.assertRaises(MeasureError):
            sine_fit([0.0, 1e-9, 2e-9], [1.0, 2.0, 3.0], 20e6)


class ReadEdges(unittest.TestCase):
    def test_case_file(self):
        edges = read_edges(os.path.join(CASES, "model_edges.txt"))
        np.testing.assert_allclose(edges["ref"], [40.0, 60.0])
        np.testing.assert_allclose(edges["i_p"], [41.25, 45.25])

    def test_garbled_and_missing_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bad.txt")
            for text in ("ref 1.0\nfb\n", "ref x\n", "", "ref nan\n"):
                with open(path, "w") as stream:
                    stream.write(text)
                with self.assertRaises(MeasureError):
                    read_edges(path)
            with self.assertRaises(MeasureError):
                read_edges(os.path.join(folder, "none.txt"))


class SettlingTau(unittest.TestCase):
    def test_known_time_constant_either_direction(self):
        t = np.arange(20) * 3e-9
        for sign in (1, -1):
            values = 3.3e-9 + sign * 0.1e-9 * np.exp(-t / 9e-9)
            self.assertAlmostEqual(settling_tau(t, values) / 9e-9, 1.0, delta=0.03)

    def test_fast_settling_from_two_samples(self):
        # the redesigned ring settles within two periods and then creeps back a little
        t = np.arange(8) * 3.3e-9
        values = 3.2028e-9 + 0.1117e-9 * np.exp(-t / 3e-9) - 0.003e-9 * (1 - np.exp(-t / 30e-9))
        self.assertAlmostEqual(settling_tau(t, values) / 3e-9, 1.0, delta=0.15)

    def test_slower_reads_slower(self):
        t = np.arange(30) * 3e-9
        fast = settling_tau(t, np.exp(-t / 5e-9))
        slow = settling_tau(t, np.exp(-t / 10e-9))
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.1)

    def test_no_settling_fails(self):
        t = np.arange(10) * 1e-9
        with self.assertRaises(MeasureError):
            settling_tau(t, np.ones(10))
        with self.assertRaises(MeasureError):
            settling_tau(t, np.exp(t / 5e-9))
        with self.assertRaises(MeasureError):
            settling_tau(t[:4], np.ones(4))


class SupplyGain(unittest.TestCase):
    def test_gain_and_sign_against_the_supply(self):
        t = np.linspace(0, 100e-9, 300)
        supply = phasor(t, 1.8 + 0.01 * np.sin(2 * np.pi * 20e6 * t), 20e6)
        for sign in (1, -1):
            delay = 300e-12 + sign * 2e-12 * np.sin(2 * np.pi * 20e6 * t)
            mean, gain = signed_gain(t, delay, supply, 20e6)
            self.assertAlmostEqual(mean, 300e-12, delta=1e-15)
            self.assertAlmostEqual(gain, sign * 2e-10, delta=1e-13)

    def test_drift_is_fitted_out(self):
        t = np.linspace(0, 100e-9, 300)
        supply = phasor(t, 0.01 * np.sin(2 * np.pi * 20e6 * t), 20e6)
        delay = 1e-12 * np.sin(2 * np.pi * 20e6 * t) + 0.2 * t
        self.assertAlmostEqual(signed_gain(t, delay, supply, 20e6)[1], 1e-10, delta=1e-13)

    def test_no_supply_sine_fails(self):
        t = np.linspace(0, 100e-9, 300)
        with self.assertRaises(MeasureError):
            signed_gain(t, np.sin(2 * np.pi * 20e6 * t), 0j, 20e6)


class Following(unittest.TestCase):
    def test_delays(self):
        times, delays = following([1.0, 5.0, 9.0], [1.25, 5.5, 8.0])
        np.testing.assert_allclose(times, [1.0, 5.0])
        np.testing.assert_allclose(delays, [0.25, 0.5])

    def test_unsorted_later_edges_fail(self):
        with self.assertRaises(MeasureError):
            following([1.0], [2.0, 1.5])


# output buffers on 10 mV of 20 MHz, their rising and falling edges moved by unequal gains
RIPPLE_HZ = 20e6
TIME = np.arange(0, 160e-9, 2e-12)
VDD_WAVE = 1.8 + 0.01 * np.sin(2 * np.pi * RIPPLE_HZ * TIME)


def square(edges, low, high, ramp=80e-12):
    """A waveform that starts low and steps between low and high at each edge, a linear ramp each."""
    points, values, level = [0.0], [low], low
    for edge in edges:
        points += [edge - ramp / 2, edge + ramp / 2]
        values += [level, high if level == low else low]
        level = values[-1]
    points.append(TIME[-1] + 1e-9)
    values.append(level)
    return np.interp(TIME, points, values)


def buffer(rise_gain, fall_gain, invert=False, period=4e-9, first=1e-9):
    """Differential input and single-ended output of one buffer with the given delay gains (s/V)."""
    rises = np.arange(first, TIME[-1] - period, period)
    falls = rises + period / 2
    source = np.sort(np.concatenate([rises, falls]))
    inputs = square(source, -0.3, 0.3)

    def ripple(at):
        return 0.01 * np.sin(2 * np.pi * RIPPLE_HZ * at)

    out_rises = (falls if invert else rises) + 300e-12 + rise_gain * ripple(falls if invert else rises)
    out_falls = (rises if invert else falls) + 250e-12 + fall_gain * ripple(rises if invert else falls)
    if invert:
        # the output starts low, so its first edge must rise
        out_falls = out_falls[1:]
    return inputs, square(np.sort(np.concatenate([out_rises, out_falls])), 0.0, 1.8)


class SamplingGain(unittest.TestCase):
    def fit(self, buffers):
        supply = phasor(TIME, VDD_WAVE, RIPPLE_HZ)
        return sampling_gain(TIME, buffers, 0.9, supply, RIPPLE_HZ, start=10e-9)

    def test_rising_edge_of_the_worse_buffer(self):
        # falling edges or the smaller gain would read -350, -200 or -190 ps/V
        name, delay, gain, fits = self.fit({"i": buffer(-300e-12, -190e-12), "q": buffer(-200e-12, -350e-12)})
        self.assertEqual(name, "i")
        self.assertAlmostEqual(gain, -300e-12, delta=2e-12)
        self.assertAlmostEqual(delay, 300e-12, delta=0.2e-12)
        self.assertAlmostEqual(fits["q"][1], -200e-12, delta=2e-12)

    def test_rising_edge_of_the_worse_buffer_other_order(self):
        name, _, gain, _ = self.fit({"i": buffer(-200e-12, -350e-12), "q": buffer(-300e-12, -190e-12)})
        self.assertEqual(name, "q")
        self.assertAlmostEqual(gain, -300e-12, delta=2e-12)

    def test_worse_by_magnitude_keeps_its_sign(self):
        for order in ((320e-12, -200e-12), (-200e-12, 320e-12)):
            name, _, gain, _ = self.fit({"i": buffer(order[0], -100e-12), "q": buffer(order[1], -100e-12)})
            self.assertEqual(name, "i" if order[0] > 0 else "q")
            self.assertAlmostEqual(gain, 320e-12, delta=2e-12)

    def test_inverting_buffer(self):
        name, delay, gain, _ = self.fit({"i": buffer(-280e-12, -150e-12, invert=True)})
        self.assertEqual(name, "i")
        self.assertAlmostEqual(gain, -280e-12, delta=2e-12)
        self.assertAlmostEqual(delay, 300e-12, delta=0.2e-12)

    def test_missing_or_garbled_input_fails(self):
        good = buffer(-300e-12, -190e-12)
        flat = (good[0], np.zeros_like(TIME))
        nan = (good[0], np.where(TIME > 50e-9, np.nan, good[1]))
        short = (good[0][:-5], good[1][:-5])
        for buffers in ({}, {"i": flat}, {"i": nan}, {"i": short}, {"i": good, "q": flat}):
            with self.assertRaises(MeasureError):
                self.fit(buffers)
        with self.assertRaises(MeasureError):
            sampling_gain(TIME, {"i": good}, 0.9, 0j, RIPPLE_HZ)


class ChainRipple(unittest.TestCase):
    def test_known_chain(self):
        # vbuf 20 dB below vdd: 2 x 10 mV x |(-0.2 - 0.1) 0.1 - 0.3| ns/V = 6.6 ps
        self.assertAlmostEqual(chain_ripple_pp([-2e-10, -1e-10], 20.0, -3e-10, 0.01), 6.6e-12, delta=1e-16)
        self.assertAlmostEqual(chain_ripple_pp([2e-10, 1e-10], 20.0, -3e-10, 0.01), 5.4e-12, delta=1e-16)

    def test_garbled_input_fails(self):
        for args in (([-2e-10], float("nan"), -3e-10, 0.01), ([-2e-10], 30.0, None, 0.01),
                     ([-2e-10], 30.0, -3e-10, 0.0), ([float("inf")], 30.0, -3e-10, 0.01)):
            with self.assertRaises(MeasureError):
                chain_ripple_pp(*args)


if __name__ == "__main__":
    unittest.main()
