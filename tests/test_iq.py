import unittest

import numpy as np

from measure import MeasureError
from measure.iq import (HALF_PERIOD_CODES, duty_difference_pct, half_period_figures, iq_edge_errors,
                        sampling_error, sampling_instants, trim_figures, worse_edge_deg)

FREQUENCY = 0.25e9
PERIOD = 1 / FREQUENCY
VDD = 1.8
LEVEL = VDD / 2
DEGREE = PERIOD / 360


def cmos(time, rise, duty=0.5, edge=60e-12):
    """0 to VDD clock whose crossing of VDD/2 rises at `rise` and falls `duty` of a period later."""
    phase = (time - rise) / PERIOD + edge / PERIOD / 2
    phase = phase % 1.0
    up = np.clip(phase * PERIOD / edge, 0, 1)
    down = np.clip((phase - duty) * PERIOD / edge, 0, 1)
    return VDD * (up - down)


def outputs(time, i_rise=0.3e-9, q_lag=PERIOD / 4, i_duty=0.5, q_duty=0.5, skew=None, q_edge=60e-12):
    """I+, I-, Q+, Q- with I- and Q- half a period after their + output; skew adds delay per output."""
    skew = skew or {}
    starts = {
        "i_p": i_rise,
        "i_n": i_rise + PERIOD / 2,
        "q_p": i_rise + q_lag,
        "q_n": i_rise + q_lag + PERIOD / 2,
    }
    duties = {"i_p": i_duty, "i_n": i_duty, "q_p": q_duty, "q_n": q_duty}
    edges = {"i_p": 60e-12, "i_n": 60e-12, "q_p": q_edge, "q_n": q_edge}
    return [cmos(time, starts[name] + skew.get(name, 0.0), duties[name], edges[name])
            for name in ("i_p", "i_n", "q_p", "q_n")]


class EdgeErrors(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 6 * PERIOD, 2e-12)

    def errors(self, **kwargs):
        return iq_edge_errors(self.time, *outputs(self.time, **kwargs), LEVEL)

    def test_exact_quadrature(self):
        errors = self.errors()
        self.assertAlmostEqual(errors["rise"], 0.0, delta=0.01)
        self.assertAlmostEqual(errors["fall"], 0.0, delta=0.01)

    def test_late_q_is_positive(self):
        # 11 ps at 0.25 GHz is 0.99 deg
        errors = self.errors(q_lag=PERIOD / 4 + 11e-12)
        self.assertAlmostEqual(errors["rise"], 0.99, delta=0.01)
        self.assertAlmostEqual(errors["fall"], 0.99, delta=0.01)

    def test_early_q_is_negative(self):
        errors = self.errors(q_lag=PERIOD / 4 - 1.5 * DEGREE)
        self.assertAlmostEqual(errors["rise"], -1.5, delta=0.01)
        self.assertAlmostEqual(errors["fall"], -1.5, delta=0.01)

    def test_minus_output_counts_half(self):
        # 8 ps on I- alone moves the phase of I by 4 ps, so Q reads 4 ps early
        errors = self.errors(skew={"i_n": 8e-12})
        self.assertAlmostEqual(errors["rise"], -0.36, delta=0.01)
        self.assertAlmostEqual(errors["fall"], -0.36, delta=0.01)
        errors = self.errors(skew={"q_n": 8e-12})
        self.assertAlmostEqual(errors["rise"], 0.36, delta=0.01)

    def test_i_wider_than_q(self):
        # rising edges in quadrature, I high for 60 % of the period: I falls 0.15 period ahead of its place
        errors = self.errors(i_duty=0.6)
        self.assertAlmostEqual(errors["rise"], 0.0, delta=0.01)
        self.assertAlmostEqual(errors["fall"], -36.0, delta=0.01)

    def test_q_wider_than_i(self):
        errors = self.errors(q_duty=0.6)
        self.assertAlmostEqual(errors["rise"], 0.0, delta=0.01)
        self.assertAlmostEqual(errors["fall"], 36.0, delta=0.01)

    def test_falling_edge_alone(self):
        # Q rises 2 deg late and falls 5 deg late, so the falling edge must read 5
        errors = self.errors(q_lag=PERIOD / 4 + 2 * DEGREE, q_duty=0.5 + 3 / 360)
        self.assertAlmostEqual(errors["rise"], 2.0, delta=0.01)
        self.assertAlmostEqual(errors["fall"], 5.0, delta=0.01)

    def test_swapped_q_pair_reads_half_a_turn(self):
        i_p, i_n, q_p, q_n = outputs(self.time)
        errors = iq_edge_errors(self.time, i_p, i_n, q_n, q_p, LEVEL)
        self.assertAlmostEqual(abs(errors["rise"]), 180.0, delta=0.01)
        self.assertAlmostEqual(abs(errors["fall"]), 180.0, delta=0.01)

    def test_exchanged_pairs_change_sign(self):
        # Q- taken as I and I+ as Q: the new Q lags the new I by 87 deg
        i_p, i_n, q_p, q_n = outputs(self.time, q_lag=PERIOD / 4 + 3 * DEGREE)
        errors = iq_edge_errors(self.time, q_n, q_p, i_p, i_n, LEVEL)
        self.assertAlmostEqual(errors["rise"], -3.0, delta=0.01)

    def test_threshold_is_used(self):
        # Q edges of 200 ps against 60 ps on I: at 3/4 of vdd Q rises 35 ps later and falls 35 ps earlier
        waves = outputs(self.time, q_edge=200e-12)
        errors = iq_edge_errors(self.time, *waves, LEVEL)
        self.assertAlmostEqual(errors["rise"], 0.0, delta=0.01)
        self.assertAlmostEqual(errors["fall"], 0.0, delta=0.01)
        high = iq_edge_errors(self.time, *waves, 0.75 * VDD)
        self.assertAlmostEqual(high["rise"], 35e-12 / DEGREE, delta=0.01)
        self.assertAlmostEqual(high["fall"], -35e-12 / DEGREE, delta=0.01)

    def test_flat_output_raises(self):
        i_p, i_n, q_p, q_n = outputs(self.time)
        with self.assertRaises(MeasureError):
            iq_edge_errors(self.time, i_p, i_n, np.zeros_like(q_p), q_n, LEVEL)

    def test_level_outside_swing_raises(self):
        with self.assertRaises(MeasureError):
            iq_edge_errors(self.time, *outputs(self.time), 2.5)

    def test_short_record_raises(self):
        time = np.arange(0, 1.2 * PERIOD, 2e-12)
        with self.assertRaises(MeasureError):
            iq_edge_errors(time, *outputs(time), LEVEL)

    def test_unequal_lengths_raise(self):
        i_p, i_n, q_p, q_n = outputs(self.time)
        with self.assertRaises(MeasureError):
            iq_edge_errors(self.time, i_p, i_n, q_p[:-5], q_n, LEVEL)

    def test_not_a_number_raises(self):
        i_p, i_n, q_p, q_n = outputs(self.time)
        q_p[100] = np.nan
        with self.assertRaises(MeasureError):
            iq_edge_errors(self.time, i_p, i_n, q_p, q_n, LEVEL)

    def test_other_frequency_raises(self):
        i_p, i_n, q_p, q_n = outputs(self.time)
        fast = cmos(self.time * 1.1, 0.3e-9)
        with self.assertRaises(MeasureError):
            iq_edge_errors(self.time, i_p, i_n, fast, q_n, LEVEL)

    def test_garbled_time_raises(self):
        time = self.time.copy()
        time[50] = time[49]
        with self.assertRaises(MeasureError):
            iq_edge_errors(time, *outputs(self.time), LEVEL)


class SamplingInstants(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 6 * PERIOD, 2e-12)

    def figures(self, waves=None, **kwargs):
        return sampling_instants(self.time, *(waves or outputs(self.time, **kwargs)), LEVEL)

    def test_exact_quadrature(self):
        figures = self.figures()
        for edge in ("rise", "fall"):
            self.assertAlmostEqual(figures[edge]["error"], 0.0, delta=0.01)
            for value in list(figures[edge]["skew"].values()) + list(figures[edge]["pair"].values()):
                self.assertAlmostEqual(value, 0.0, delta=0.01)

    def test_pair_offset_that_the_pair_mean_cancels(self):
        # An input offset in the I buffer: I+ rises 3 deg early and falls 3 deg late, I- the other way.
        # The pair means stay in quadrature, the sampling instants do not.
        shift = 3 * DEGREE
        time = self.time
        waves = outputs(time)
        waves[0] = cmos(time, 0.3e-9 - shift, 0.5 + 6 / 360)
        waves[1] = cmos(time, 0.3e-9 + PERIOD / 2 + shift, 0.5 - 6 / 360)
        old = iq_edge_errors(time, *waves, LEVEL)
        self.assertAlmostEqual(old["rise"], 0.0, delta=0.01)
        self.assertAlmostEqual(old["fall"], 0.0, delta=0.01)

        figures = self.figures(waves)
        rise, fall = figures["rise"], figures["fall"]
        self.assertAlmostEqual(abs(rise["error"]), 3.0, delta=0.01)
        self.assertAlmostEqual(abs(fall["error"]), 3.0, delta=0.01)
        self.assertAlmostEqual(rise["spacings"]["i_p-q_p"], 3.0, delta=0.01)
        self.assertAlmostEqual(rise["spacings"]["q_n-i_p"], -3.0, delta=0.01)
        self.assertAlmostEqual(rise["skew"]["i_p"], -3.0, delta=0.01)
        self.assertAlmostEqual(rise["skew"]["i_n"], 3.0, delta=0.01)
        self.assertAlmostEqual(rise["skew"]["q_p"], 0.0, delta=0.01)
        self.assertAlmostEqual(rise["pair"]["i"], 6.0, delta=0.01)
        self.assertAlmostEqual(rise["pair"]["q"], 0.0, delta=0.01)
        self.assertAlmostEqual(fall["skew"]["i_p"], 3.0, delta=0.01)
        self.assertAlmostEqual(fall["pair"]["i"], -6.0, delta=0.01)

    def test_late_q_pair(self):
        # Q+ and Q- both 2 deg late: Q+ follows I+ 2 deg late, I- follows Q+ 2 deg early
        figures = self.figures(q_lag=PERIOD / 4 + 2 * DEGREE)
        rise = figures["rise"]
        self.assertAlmostEqual(rise["spacings"]["i_p-q_p"], 2.0, delta=0.01)
        self.assertAlmostEqual(rise["spacings"]["q_p-i_n"], -2.0, delta=0.01)
        self.assertAlmostEqual(rise["spacings"]["i_n-q_n"], 2.0, delta=0.01)
        self.assertAlmostEqual(rise["spacings"]["q_n-i_p"], -2.0, delta=0.01)
        self.assertAlmostEqual(rise["skew"]["q_p"], 1.0, delta=0.01)
        self.assertAlmostEqual(rise["skew"]["i_p"], -1.0, delta=0.01)

    def test_larger_spacing_in_both_orders(self):
        # Q+ late by 2 deg and Q- by 0.5, then the other way round: 2 deg either way
        for plus, minus, name in ((2.0, 0.5, "i_p-q_p"), (0.5, 2.0, "i_n-q_n")):
            figures = self.figures(skew={"q_p": plus * DEGREE, "q_n": minus * DEGREE})
            self.assertAlmostEqual(abs(figures["rise"]["error"]), 2.0, delta=0.01)
            self.assertAlmostEqual(figures["rise"]["spacings"][name], 2.0, delta=0.01)
            self.assertAlmostEqual(figures["rise"]["pair"]["q"], minus - plus, delta=0.01)

    def test_worse_direction_in_both_orders(self):
        # Q rises 1 deg late; it falls 1.5 deg late, then 0.5 deg late
        for fall, expected in ((1.5, ("fall", 1.5)), (0.5, ("rise", 1.0))):
            figures = self.figures(q_lag=PERIOD / 4 + DEGREE, q_duty=0.5 + (fall - 1.0) / 360)
            edge, error = sampling_error(figures)
            self.assertEqual(edge, expected[0])
            self.assertAlmostEqual(abs(error), expected[1], delta=0.01)

    def test_sixty_percent_duty(self):
        # All four at 60 % duty: both directions in quadrature. I alone at 60 %: the falling instants
        # alternate 54 and 126 deg apart.
        figures = self.figures(i_duty=0.6, q_duty=0.6)
        self.assertAlmostEqual(figures["rise"]["error"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["fall"]["error"], 0.0, delta=0.01)
        figures = self.figures(i_duty=0.6)
        self.assertAlmostEqual(figures["rise"]["error"], 0.0, delta=0.01)
        self.assertAlmostEqual(abs(figures["fall"]["error"]), 36.0, delta=0.01)
        self.assertAlmostEqual(figures["fall"]["spacings"]["q_p-i_n"], 36.0, delta=0.01)
        self.assertAlmostEqual(figures["fall"]["skew"]["i_p"], 18.0, delta=0.01)
        self.assertAlmostEqual(figures["fall"]["skew"]["q_p"], -18.0, delta=0.01)
        self.assertAlmostEqual(figures["fall"]["pair"]["i"], 0.0, delta=0.01)
        self.assertEqual(sampling_error(figures)[0], "fall")

    def test_missing_output_raises(self):
        i_p, i_n, q_p, q_n = outputs(self.time)
        with self.assertRaises(MeasureError):
            sampling_instants(self.time, i_p, np.zeros_like(i_n), q_p, q_n, LEVEL)

    def test_garbled_input_raises(self):
        i_p, i_n, q_p, q_n = outputs(self.time)
        q_n[10] = np.inf
        with self.assertRaises(MeasureError):
            sampling_instants(self.time, i_p, i_n, q_p, q_n, LEVEL)
        with self.assertRaises(MeasureError):
            sampling_instants(self.time, i_p, i_n, q_p[:-1], outputs(self.time)[3], LEVEL)

    def test_garbled_figures_raise(self):
        with self.assertRaises(MeasureError):
            sampling_error({"rise": {"error": 1.0}})
        with self.assertRaises(MeasureError):
            sampling_error({"rise": {"error": 1.0}, "fall": {"error": float("nan")}})


class DutyDifference(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 6 * PERIOD, 2e-12)

    def test_equal_duty(self):
        waves = outputs(self.time, q_lag=PERIOD / 4 + 20e-12)
        self.assertAlmostEqual(duty_difference_pct(self.time, *waves, LEVEL), 0.0, delta=0.005)

    def test_i_wider_than_q(self):
        waves = outputs(self.time, i_duty=0.6)
        self.assertAlmostEqual(duty_difference_pct(self.time, *waves, LEVEL), 10.0, delta=0.005)

    def test_q_wider_than_i(self):
        waves = outputs(self.time, q_duty=0.6)
        self.assertAlmostEqual(duty_difference_pct(self.time, *waves, LEVEL), -10.0, delta=0.005)

    def test_one_output_counts_half(self):
        # I- alone 0.3 % wider: I's duty cycle rises by 0.15 % of the period
        time = self.time
        i_p, i_n, q_p, q_n = outputs(time)
        i_n = cmos(time, 0.3e-9 + PERIOD / 2, 0.503)
        self.assertAlmostEqual(duty_difference_pct(time, i_p, i_n, q_p, q_n, LEVEL), 0.15, delta=0.005)

    def test_missing_edge_raises(self):
        i_p, i_n, q_p, q_n = outputs(self.time)
        with self.assertRaises(MeasureError):
            duty_difference_pct(self.time, i_p, i_n, q_p, np.full_like(q_n, VDD), LEVEL)


class WorseEdge(unittest.TestCase):
    def test_larger_magnitude_in_both_orders(self):
        self.assertEqual(worse_edge_deg({"rise": 1.0, "fall": -2.0}), -2.0)
        self.assertEqual(worse_edge_deg({"rise": -2.0, "fall": 1.0}), -2.0)
        self.assertEqual(worse_edge_deg({"rise": 0.5, "fall": 0.3}), 0.5)
        self.assertEqual(worse_edge_deg({"rise": 0.3, "fall": 0.5}), 0.5)

    def test_missing_edge_raises(self):
        with self.assertRaises(MeasureError):
            worse_edge_deg({"rise": 1.0})

    def test_garbled_value_raises(self):
        with self.assertRaises(MeasureError):
            worse_edge_deg({"rise": 1.0, "fall": "n/a"})
        with self.assertRaises(MeasureError):
            worse_edge_deg({"rise": float("nan"), "fall": 0.2})


class TrimFigures(unittest.TestCase):
    def sweep(self, up, down, offset=1.0):
        return {code: offset + (up * code if code >= 0 else down * code) for code in range(-31, 32)}

    def test_linear_sweep(self):
        errors = {"rise": self.sweep(0.2, 0.15), "fall": self.sweep(0.2, 0.15)}
        figures = trim_figures(errors)
        self.assertAlmostEqual(figures["trim_up_deg"], 6.2)
        self.assertAlmostEqual(figures["trim_down_deg"], -4.65)
        self.assertAlmostEqual(figures["trim_step_max_deg"], 0.2)
        self.assertAlmostEqual(figures["iq_error_code0_deg"], 1.0)

    def test_smaller_reach_in_both_orders(self):
        strong, weak = self.sweep(0.2, 0.18), self.sweep(0.15, 0.14)
        for errors in ({"rise": strong, "fall": weak}, {"rise": weak, "fall": strong}):
            figures = trim_figures(errors)
            self.assertAlmostEqual(figures["trim_up_deg"], 31 * 0.15)
            self.assertAlmostEqual(figures["trim_down_deg"], -31 * 0.14)
            self.assertAlmostEqual(figures["trim_step_max_deg"], 0.2)

    def test_worse_code0_in_both_orders(self):
        near, far = self.sweep(0.2, 0.2, offset=-0.5), self.sweep(0.2, 0.2, offset=-2.5)
        self.assertAlmostEqual(trim_figures({"rise": near, "fall": far})["iq_error_code0_deg"], -2.5)
        self.assertAlmostEqual(trim_figures({"rise": far, "fall": near})["iq_error_code0_deg"], -2.5)

    def test_largest_step_on_either_side(self):
        errors = self.sweep(0.2, 0.15)
        errors[-10] -= 0.4
        figures = trim_figures({"rise": self.sweep(0.2, 0.15), "fall": errors})
        self.assertAlmostEqual(figures["trim_step_max_deg"], 0.55)

    def test_smallest_step_in_both_orders(self):
        dipped = self.sweep(0.2, 0.15)
        dipped[16] -= 0.12
        for errors in ({"rise": self.sweep(0.2, 0.15), "fall": dipped}, {"rise": dipped, "fall": self.sweep(0.2, 0.15)}):
            self.assertAlmostEqual(trim_figures(errors)["trim_step_min_deg"], 0.08)
        self.assertAlmostEqual(trim_figures({"rise": self.sweep(0.2, 0.15), "fall": self.sweep(0.2, 0.15)})
                               ["trim_step_min_deg"], 0.15)

    def test_step_back_reads_negative(self):
        errors = self.sweep(0.2, 0.15)
        errors[16] -= 0.3
        self.assertAlmostEqual(trim_figures({"rise": errors, "fall": self.sweep(0.2, 0.15)})["trim_step_min_deg"], -0.1)

    def test_wrong_way_reach_is_kept(self):
        backwards = self.sweep(-0.1, 0.15)
        figures = trim_figures({"rise": self.sweep(0.2, 0.15), "fall": backwards})
        self.assertAlmostEqual(figures["trim_up_deg"], -3.1)

    def test_missing_code_raises(self):
        errors = self.sweep(0.2, 0.15)
        del errors[17]
        with self.assertRaises(MeasureError):
            trim_figures({"rise": self.sweep(0.2, 0.15), "fall": errors})

    def test_missing_edge_raises(self):
        with self.assertRaises(MeasureError):
            trim_figures({"rise": self.sweep(0.2, 0.15)})

    def test_not_a_number_raises(self):
        errors = self.sweep(0.2, 0.15)
        errors[3] = float("nan")
        with self.assertRaises(MeasureError):
            trim_figures({"rise": errors, "fall": self.sweep(0.2, 0.15)})


if __name__ == "__main__":
    unittest.main()


class HalfPeriodFigures(unittest.TestCase):
    def sweep(self, step=0.2, offset=0.0):
        return {code: offset + step * code for code in HALF_PERIOD_CODES}

    def test_linear_sweep(self):
        figures = half_period_figures(self.sweep(0.2, 1.5))
        self.assertAlmostEqual(figures["step_deg"], 0.2)
        self.assertAlmostEqual(figures["reach_up_deg"], 25.4)
        self.assertAlmostEqual(figures["reach_down_deg"], 25.4)

    def test_large_carry_step(self):
        spacing = self.sweep()
        spacing[64] += 0.5
        spacing[126] += 0.5
        spacing[127] += 0.5
        self.assertAlmostEqual(half_period_figures(spacing)["step_deg"], 0.7)

    def test_swapped_sign_reads_negative(self):
        figures = half_period_figures(self.sweep(-0.2))
        self.assertAlmostEqual(figures["reach_up_deg"], -25.4)
        self.assertAlmostEqual(figures["reach_down_deg"], -25.4)

    def test_one_sided_reach(self):
        spacing = self.sweep()
        for code in HALF_PERIOD_CODES:
            if code < 0:
                spacing[code] = 0.1 * code
        figures = half_period_figures(spacing)
        self.assertAlmostEqual(figures["reach_up_deg"], 25.4)
        self.assertAlmostEqual(figures["reach_down_deg"], 12.7)

    def test_missing_code_raises(self):
        spacing = self.sweep()
        del spacing[64]
        with self.assertRaises(MeasureError):
            half_period_figures(spacing)

    def test_not_a_number_raises(self):
        spacing = self.sweep()
        spacing[-127] = float("nan")
        with self.assertRaises(MeasureError):
            half_period_figures(spacing)

