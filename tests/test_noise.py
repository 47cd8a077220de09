import math
import os
import pathlib
import unittest
from unittest import mock

import numpy as np

from measure import MeasureError
from measure import noise
from model import noise_budget

CASES = pathlib.Path(__file__).parent / "cases"


class Integral(unittest.TestCase):
    def test_flat_density(self):
        freq = np.logspace(3, 8, 37)
        density = np.full_like(freq, 1e-12)
        rms = noise.rms_jitter(freq, density, 10e3, 25e6, 250e6)
        expected = math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * 250e6)
        self.assertAlmostEqual(rms / expected, 1.0, places=9)
        self.assertAlmostEqual(rms * 1e12, 3.182, places=3)

    def test_slope_minus_two(self):
        freq = np.logspace(3, 8, 11)
        density = 1e-2 / freq ** 2
        variance = noise.integrate_power_law(freq, density, 10e3, 25e6)
        self.assertAlmostEqual(variance / (1e-2 * (1 / 10e3 - 1 / 25e6)), 1.0, places=9)

    def test_slope_minus_one(self):
        freq = np.logspace(3, 8, 6)
        density = 1e-6 / freq
        variance = noise.integrate_power_law(freq, density, 10e3, 25e6)
        self.assertAlmostEqual(variance / (1e-6 * math.log(25e6 / 10e3)), 1.0, places=9)

    def test_band_outside_spectrum(self):
        freq = np.logspace(4, 7, 4)
        with self.assertRaises(MeasureError):
            noise.integrate_power_law(freq, np.ones(4), 10e3, 25e6)

    def test_negative_density(self):
        freq = np.logspace(3, 8, 6)
        density = np.ones(6)
        density[2] = -1
        with self.assertRaises(MeasureError):
            noise.integrate_power_law(freq, density, 10e3, 25e6)

    def test_not_a_number(self):
        freq = np.logspace(3, 8, 6)
        density = np.ones(6)
        density[3] = np.nan
        with self.assertRaises(MeasureError):
            noise.rms_jitter(freq, density, 10e3, 25e6, 250e6)

    def test_falling_frequencies(self):
        with self.assertRaises(MeasureError):
            noise.integrate_power_law([1e8, 1e3], [1.0, 1.0], 10e3, 25e6)


class Edges(unittest.TestCase):
    def test_edge_jitter_known(self):
        # 4e-24 A^2/Hz over 100 ps leaves 2e-34 C^2; at 100 uA that is 141 fs
        sigma = noise.edge_jitter(4e-24, 100e-12, 100e-6)
        self.assertAlmostEqual(sigma * 1e15, 141.42, places=1)
        self.assertEqual(sigma, noise.edge_jitter(4e-24, 100e-12, -100e-6))

    def test_edge_jitter_needs_current(self):
        with self.assertRaises(MeasureError):
            noise.edge_jitter(4e-24, 100e-12, 0.0)

    def test_white_edges_in_band(self):
        # 1 ps on each edge at 250 MHz, of which the band keeps (25 MHz - 10 kHz) / 125 MHz
        level = noise.white_edge_density(1e-12, 250e6)
        freq = np.logspace(3, 8, 6)
        rms = noise.rms_jitter(freq, np.full(6, level), 10e3, 25e6, 250e6)
        self.assertAlmostEqual(rms * 1e12, math.sqrt((25e6 - 10e3) / 125e6), places=6)

    def test_largest_either_order(self):
        self.assertEqual(noise.largest({"rise": 2.0, "fall": 1.0}), ("rise", 2.0))
        self.assertEqual(noise.largest({"rise": 1.0, "fall": 2.0}), ("fall", 2.0))

    def test_largest_empty_or_nan(self):
        with self.assertRaises(MeasureError):
            noise.largest({})
        with self.assertRaises(MeasureError):
            noise.largest({"rise": float("nan"), "fall": 1.0})


def relaxation_crossings(period, kicks, charge, capacitance, swing, cycles, offset=0.0):
    """Resets of a node that a constant current ramps from 0 to `swing`, kicked by `charge`."""
    current = capacitance * swing / period
    advance = charge / current
    times = []
    for cycle in range(cycles):
        nominal = offset + cycle * period
        times.append(nominal - advance * np.count_nonzero(kicks < nominal))
    return np.array(times), advance


class Kicks(unittest.TestCase):
    def test_relaxation_step(self):
        # 0.2 fC into 100 fF swinging 1 V is 0.2 % of the charge, so 2 pi * 0.002 rad anywhere on the ramp
        period, charge, capacitance = 4e-9, 0.2e-15, 100e-15
        kicks = (10.45 + np.arange(12) * 3.3) * period
        rises, advance = relaxation_crossings(period, kicks, charge, capacitance, 1.0, 60)
        falls, _ = relaxation_crossings(period, kicks, charge, capacitance, 1.0, 60, 0.5 * period)
        steps, fitted, phases, residual = noise.kick_steps([rises, falls], kicks, period * 1.02, 0.3 * period)
        self.assertAlmostEqual(fitted / period, 1.0, places=9)
        np.testing.assert_allclose(steps, -advance, rtol=1e-6)
        sensitivity = noise.kick_sensitivity(steps, charge, fitted)
        np.testing.assert_allclose(sensitivity, 2 * math.pi / (capacitance * 1.0), rtol=1e-6)
        self.assertLess(residual, 1e-18)

    def test_known_sensitivity(self):
        # h(phase) = a sin(2 pi phase) + b, kicks spread by the golden ratio
        period, charge = 4e-9, 1e-15
        a, b = 3e12, 0.5e12
        base = 10 * period
        count = 40
        kicks = base + np.arange(count) * 2.618034 * period
        true_phase, delays, shift = [], [], 0.0
        for kick in kicks:
            phase = np.mod(kick - base - shift, period) / period
            true_phase.append(phase)
            delays.append(-(a * np.sin(2 * math.pi * phase) + b) * charge * period / (2 * math.pi))
            shift += delays[-1]
        true_phase, delays = np.array(true_phase), np.array(delays)
        cycles = np.arange(int((kicks[-1] - base) / period) + 4 + 8)
        series = []
        for offset in (0.0, 0.3 * period):
            times = base - 8 * period + offset + cycles * period
            shift = np.array([np.sum(delays[kicks < time]) for time in times])
            series.append(times + shift)
        steps, fitted, phases, residual = noise.kick_steps(series, kicks, period, 0.9 * period)
        wrapped = np.mod(phases - true_phase + 0.5, 1.0) - 0.5
        self.assertLess(np.max(np.abs(wrapped)), 1e-4)
        np.testing.assert_allclose(steps, delays, rtol=1e-6)
        sensitivity = noise.kick_sensitivity(steps, charge, fitted)
        expected = a * np.sin(2 * math.pi * true_phase) + b
        self.assertLess(np.max(np.abs(sensitivity - expected)), 0.01 * a)

    def test_too_few_crossings(self):
        period = 4e-9
        kicks = np.array([10.2, 10.4]) * period
        times = np.arange(20) * period
        with self.assertRaises(MeasureError):
            noise.kick_steps([times], kicks, period, 0.5 * period)

    def test_missed_cycle(self):
        period = 4e-9
        times = np.delete(np.arange(30) * period, 12)
        with self.assertRaises(MeasureError):
            noise.kick_steps([times], np.array([5.5 * period]), period, period)

    def test_kick_sensitivity_needs_a_charge(self):
        with self.assertRaises(MeasureError):
            noise.kick_sensitivity(np.ones(4), 0.0, 4e-9)


class Cyclostationary(unittest.TestCase):
    def test_constant_sensitivity(self):
        h = np.full(8, 2e12)
        density = np.full(8, 1e-24)
        self.assertAlmostEqual(noise.cyclo_white(h, density) / 4.0, 1.0)
        self.assertAlmostEqual(noise.cyclo_dc(h, density) / 4.0, 1.0)

    def test_odd_sensitivity_cancels_slow_noise(self):
        phase = np.arange(16) / 16
        h = np.sin(2 * math.pi * phase)
        density = np.ones(16)
        self.assertAlmostEqual(noise.cyclo_dc(h, density), 0.0, places=12)
        self.assertAlmostEqual(noise.cyclo_white(h, density), 0.5)

    def test_sign_of_a_pull_up_and_pull_down(self):
        # a source that speeds the rise (h > 0) and the fall (h < 0) alike: with its sign it adds,
        # without it the halves cancel
        h = np.array([2.0, 2.0, 2.0, 2.0, -2.0, -2.0, -2.0, -2.0])
        density = np.array([1.0, 1.0, 1.0, 1.0, 4.0, 4.0, 4.0, 4.0])
        sign = np.array([1, 1, 1, 1, -1, -1, -1, -1])
        self.assertAlmostEqual(noise.cyclo_dc(h, density, sign), 9.0)
        self.assertAlmostEqual(noise.cyclo_dc(h, density), 1.0)
        self.assertAlmostEqual(noise.cyclo_dc(h, density, -sign), 9.0)

    def test_bad_sign(self):
        h, density = np.ones(4), np.ones(4)
        with self.assertRaises(MeasureError):
            noise.cyclo_dc(h, density, np.ones(3))
        with self.assertRaises(MeasureError):
            noise.cyclo_dc(h, density, np.array([1, 0.5, -1, 1]))


def uneven_points():
    """Three outputs with their own sensitivity and control gain, bias points crowded into one half.

    h_k = H_k cos(2 pi phase) + D_k and g_k = G_k cos(2 pi phase), so the cycle mean of h_k g_k is
    H_k G_k / 2: 1.0, -0.25 and 1.5 (sum 2.25). Output a has 30 points in the first half of the cycle and
    10 in the second, so an unweighted mean reads it wrong.
    """
    amplitude = {"a": 2.0, "b": 1.0, "c": 3.0}
    offset = {"a": 0.5, "b": -1.0, "c": 0.0}
    gain = {"a": 1.0, "b": -0.5, "c": 1.0}
    phases = {"a": np.concatenate((np.linspace(0.0, 0.5, 30, endpoint=False) + 0.004,
                                   np.linspace(0.5, 1.0, 10, endpoint=False) + 0.02)),
              "b": np.mod(0.1 + np.arange(37) * 0.618034, 1.0),
              "c": np.mod(0.3 + np.arange(23) * 0.618034, 1.0)}
    nodes, phase, h, g = [], [], [], []
    for node in ("a", "b", "c"):
        for value in phases[node]:
            nodes.append(node)
            phase.append(value)
            h.append(amplitude[node] * math.cos(2 * math.pi * value) + offset[node])
            g.append(gain[node] * math.cos(2 * math.pi * value))
    return nodes, np.array(phase), np.array(h), np.array(g)


class Outputs(unittest.TestCase):
    def test_span_weights(self):
        weights = noise.span_weights(["a", "a", "a", "b", "b"], [0.0, 0.1, 0.5, 0.75, 0.25])
        np.testing.assert_allclose(weights, [0.3, 0.25, 0.45, 0.5, 0.5])

    def test_weights_sum_to_one_a_node(self):
        nodes, phases, _, _ = uneven_points()
        weights = noise.span_weights(nodes, phases)
        for node in ("a", "b", "c"):
            picked = [weight for weight, name in zip(weights, nodes) if name == node]
            self.assertAlmostEqual(sum(picked), 1.0, places=12)

    def test_control_gain_of_differing_outputs(self):
        nodes, phases, h, g = uneven_points()
        weights = noise.span_weights(nodes, phases)
        gain = noise.control_gain(h, g, weights) * 2 * math.pi
        self.assertAlmostEqual(gain / 2.25, 1.0, delta=0.01)
        # the same points with equal weights, or one output taken for all three, read it wrong
        equal = np.mean(h * g) * 3
        first = 3 * np.mean((h * g)[[name == "a" for name in nodes]])
        self.assertGreater(abs(equal / 2.25 - 1), 0.05)
        self.assertGreater(abs(first / 2.25 - 1), 0.05)
        self.assertAlmostEqual(noise.control_gain(h, -g, weights) * 2 * math.pi / -2.25, 1.0, delta=0.01)

    def test_weighted_white_and_slow_noise(self):
        nodes, phases, h, g = uneven_points()
        weights = noise.span_weights(nodes, phases)
        # a density g^2 with the sign of g is a source of amplitude g at every output
        density = g ** 2
        self.assertAlmostEqual(noise.cyclo_dc(h, density, np.sign(g), weights) / 2.25 ** 2, 1.0, delta=0.02)
        # mean of h^2 g^2 over a cycle: for output a, (4 cos^2 + 2 cos + 0.25) cos^2 gives 4 * 3/8 + 0.25 / 2
        expected = (4 * 3 / 8 + 0.25 / 2) + 0.25 * (3 / 8 + 1 / 2) + 9 * 3 / 8
        self.assertAlmostEqual(noise.cyclo_white(h, density, weights) / expected, 1.0, delta=0.01)

    def test_kick_sensitivity(self):
        # a 1 ps advance from 1 fC at 4 ns is 2 pi * 0.25e-3 rad
        h = noise.kick_sensitivity([-1e-12, 2e-12], 1e-15, 4e-9)
        np.testing.assert_allclose(h, [2 * math.pi * 0.25e-3 / 1e-15, -2 * math.pi * 0.5e-3 / 1e-15])

    def test_a_node_with_one_point(self):
        with self.assertRaises(MeasureError):
            noise.span_weights(["a", "a", "b"], [0.1, 0.5, 0.2])

    def test_bad_phases(self):
        with self.assertRaises(MeasureError):
            noise.span_weights(["a", "a"], [0.1, 1.2])
        with self.assertRaises(MeasureError):
            noise.span_weights(["a", "a"], [0.1, float("nan")])
        with self.assertRaises(MeasureError):
            noise.span_weights(["a", "a"], [0.1, 0.1])
        with self.assertRaises(MeasureError):
            noise.span_weights(["a", "a", "a"], [0.1, 0.2])

    def test_garbled_gain(self):
        nodes, phases, h, g = uneven_points()
        weights = noise.span_weights(nodes, phases)
        with self.assertRaises(MeasureError):
            noise.control_gain(h, g[:-1], weights)
        g = g.copy()
        g[5] = float("nan")
        with self.assertRaises(MeasureError):
            noise.control_gain(h, g, weights)
        with self.assertRaises(MeasureError):
            noise.kick_sensitivity([1e-12, float("inf")], 1e-15, 4e-9)


POINT = {"n": 5, "icp_a": 51e-6, "r1_ohm": 9e3, "c1_f": 36e-12, "c2_f": 2.2e-12, "kvco_hz_per_v": 112e6}


class Loop(unittest.TestCase):
    def test_pump_in_band(self):
        # well inside the loop, a pump current i moves the output by 2 pi N i / I_cp
        transfers = noise.loop_transfers([1e3], POINT)
        expected = (2 * math.pi * 5 / 51e-6) ** 2
        self.assertAlmostEqual(transfers["pump"][0] / expected, 1.0, places=3)

    def test_oscillator_high_pass(self):
        transfers = noise.loop_transfers([1e3, 1e9], POINT)
        self.assertLess(transfers["vco"][0], 1e-4)
        self.assertAlmostEqual(transfers["vco"][1], 1.0, places=3)

    def test_crossover(self):
        freq = np.logspace(4, 8, 401)
        transfers = noise.loop_transfers(freq, POINT)
        self.assertAlmostEqual(noise.crossover(freq, transfers["open_loop"]) / 1e6, 1.59, places=1)

    def test_missing_parameter(self):
        point = dict(POINT)
        del point["icp_a"]
        with self.assertRaises(MeasureError):
            noise.loop_transfers([1e3], point)


class RawFiles(unittest.TestCase):
    def test_two_points(self):
        plots = noise.read_ascii_raw(CASES / "noise_two_points_raw.txt")
        name, vectors = plots[0]
        self.assertEqual(name, "Noise Spectral Density Curves")
        self.assertEqual(list(vectors["frequency"]), [1e3, 1e4])
        self.assertEqual(list(vectors["onoise_spectrum"]), [2e-9, 1e-9])
        self.assertEqual(list(vectors["inoise_spectrum"]), [4e-9, 3e-9])

    def test_missing(self):
        with self.assertRaises(MeasureError):
            noise.read_ascii_raw(CASES / "no_such_file_raw.txt")

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            noise.read_ascii_raw(CASES / "noise_garbled_raw.txt")

    def test_short(self):
        with self.assertRaises(MeasureError):
            noise.read_ascii_raw(CASES / "noise_short_raw.txt")


class Budget(unittest.TestCase):
    def test_point(self):
        point = noise_budget.read_point(CASES / "lock_point_tt_n5.txt")
        self.assertEqual(point["n"], 5)
        self.assertEqual(point["icp_a"], 51e-6)

    def test_point_missing_key(self):
        with self.assertRaises(MeasureError):
            noise_budget.read_point(CASES / "lock_point_missing.txt")

    def test_point_garbled(self):
        with self.assertRaises(MeasureError):
            noise_budget.read_point(CASES / "lock_point_garbled.txt")

    def test_control_gains(self):
        log = "Circuit: ring\n gain_1 = -2.5e-05\nnoise done\ngain_0 = 3.0e-05\n"
        np.testing.assert_allclose(noise_budget.read_gains(log, 2), [3.0e-05, -2.5e-05])

    def test_control_gain_missing(self):
        with self.assertRaises(MeasureError):
            noise_budget.read_gains("gain_0 = 3.0e-05\n", 2)

    def test_control_gain_garbled(self):
        with self.assertRaises(MeasureError):
            noise_budget.read_gains("gain_0 = 3.0e-0x5\ngain_1 = 1e-5\n", 2)

    def test_stage_devices(self):
        local = noise_budget.stage_devices(CASES / "ring_stage.spice", "o1p")
        self.assertEqual(local, {"xmp1", "xmn1", "xmt1", "xc1", "xms1"})

    def test_generators(self):
        vectors = {
            "frequency": np.array([1e3, 1e6]),
            "onoise_spectrum": np.array([9.0, 9.0]),
            "onoise.m.xring.xmn1.msky130_fd_pr__nfet_01v8_lvt": np.array([5.0, 5.0]),
            "onoise.m.xring.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([3.0, 1.0]),
            "onoise.m.xring.xmn1.msky130_fd_pr__nfet_01v8_lvt.id": np.array([2.0, 2.0]),
            "onoise.m.xring.xmn1.msky130_fd_pr__nfet_01v8_lvt.rd": np.array([1.0, 1.0]),
            "onoise_r.xring.xrdeg.rbody_thermal": np.array([1.0, 1.0]),
            "onoise_r.xring.xrdeg.rhead_thermal": np.array([2.0, 2.0]),
            "onoise_r.xring.xrdeg.rbody": np.array([7.0, 7.0]),
            "onoise_rctl_thermal": np.array([4.0, 4.0]),
        }
        table = noise_budget.generator_table(vectors)
        np.testing.assert_allclose(table[("xring.xmn1", "flicker")], [9.0, 1.0])
        np.testing.assert_allclose(table[("xring.xmn1", "thermal")], [5.0, 5.0])
        np.testing.assert_allclose(table[("xring.xrdeg", "thermal")], [5.0, 5.0])
        np.testing.assert_allclose(table[("rctl", "thermal")], [16.0, 16.0])
        self.assertEqual(len(table), 4)

    def test_edge_windows_of_a_triangle(self):
        # 0 to 1 V in half a period: 10 % to the middle is 0.2 T, so the window is 0.25 T
        period = 4e-9
        time = np.linspace(0, 6 * period, 6001)
        phase = np.mod(time / period, 1.0)
        wave = np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)
        waves = {"time": time, "a": wave, "b": 1 - wave}
        states = noise_budget.edge_states(waves, period, "a", None)
        self.assertEqual([edge for edge, *_ in states], ["rise", "fall"])
        for edge, at, window, slew in states:
            self.assertAlmostEqual(window / period, 0.25, places=3)
            self.assertAlmostEqual(slew * period, 2.0, places=3)
        self.assertAlmostEqual(np.mod(states[0][1] / period, 1.0), 0.25, places=3)
        self.assertAlmostEqual(np.mod(states[1][1] / period, 1.0), 0.75, places=3)
        differential = noise_budget.edge_states(waves, period, "a", "b")
        self.assertAlmostEqual(differential[0][3] * period, 4.0, places=3)

    def test_edge_windows_of_a_flat_node(self):
        time = np.linspace(0, 24e-9, 1000)
        waves = {"time": time, "a": np.full_like(time, 0.9)}
        with self.assertRaises(MeasureError):
            noise_budget.edge_states(waves, 4e-9, "a", None)

    def test_ring_parts_of_differing_outputs(self):
        # control gain g at every point, a shared source of amplitude 1e-10 g and a white local source
        # of 1e-24 A^2/Hz at output a alone; the parts must add the outputs once each
        nodes, phases, h, g = uneven_points()
        isf = {"sensitivity": h * 1e12, "weights": noise.span_weights(nodes, phases)}
        kt = noise.BOLTZMANN * 300
        freq = np.array([1e3, 1e6, 30e6, 100e6])
        tables = []
        for node, gain in zip(nodes, g):
            table = {("rctl", "thermal"): np.full(4, 4 * kt * 1e3 * gain ** 2),
                     ("xring.xmnd", "thermal"): np.full(4, 1e-20 * gain ** 2)}
            if node == "a":
                table[("xring.xmn1p", "thermal")] = np.full(4, 1e-24)
            tables.append(table)
        f_eval = np.array([1e6])
        parts, kvco, shared = noise_budget.ring_phase_noise(freq, tables, isf, {"xring.xmn1p"}, f_eval, kt, g)
        self.assertAlmostEqual(kvco / (2.25e12 / (2 * math.pi)), 1.0, delta=0.01)
        self.assertAlmostEqual(parts["ring_bias"][0] / ((2.25e12 * 1e-10) ** 2 / (2 * math.pi * 1e6) ** 2), 1.0,
                               delta=0.02)
        # output a alone: mean of (2 cos + 0.5)^2 is 2.25
        self.assertAlmostEqual(parts["ring_thermal"][0] / (2.25e24 * 1e-24 / (2 * math.pi * 1e6) ** 2), 1.0,
                               delta=0.02)
        self.assertEqual(list(shared), ["xring.xmnd"])

    def test_ring_gain_readings_disagree(self):
        nodes, phases, h, g = uneven_points()
        isf = {"sensitivity": h, "weights": noise.span_weights(nodes, phases)}
        kt = noise.BOLTZMANN * 300
        tables = [{("rctl", "thermal"): np.full(2, 4 * kt * 1e3 * (2 * gain) ** 2)} for gain in g]
        with self.assertRaises(MeasureError):
            noise_budget.ring_phase_noise(np.array([1e3, 1e8]), tables, isf, set(), np.array([1e6]), kt, g)

    def test_needs_signoff_environment(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(MeasureError):
                noise_budget.environment()


if __name__ == "__main__":
    unittest.main()
