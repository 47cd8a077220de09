#!/usr/bin/env python3
"""Duty cycle difference of the I and Q output buffers and the I buffer's half-period trim, from $SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError
from measure.iq import (HALF_PERIOD_CODES, duty_difference_pct, half_period_figures, iq_edge_errors,
                        sampling_instants, worse_edge_deg)
from measure.wave import column, read_wrdata

OUTPUTS = ("i_p", "i_n", "q_p", "q_n")

# windows in periods, as in bench/obuf.spice
SETTLE = 100
KEEP = 4
GAP = 5
HOLD = 6


def window(waves, path, start, stop):
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{path}: no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return time[inside], [column(waves, name, path)[inside] for name in OUTPUTS]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        level = float(os.environ["SIGNOFF_VDD"]) / 2
        frequency = float(os.environ["SIGNOFF_FVCO_GHZ"]) * 1e9
    except (KeyError, ValueError):
        print("post_obuf: SIGNOFF_VDD or SIGNOFF_FVCO_GHZ is not set to a number", file=sys.stderr)
        return 1
    period = 1 / frequency
    path = os.path.join(folder, "obuf_run")
    try:
        waves = read_wrdata(path)
        equal = window(waves, path, SETTLE * period, (SETTLE + KEEP) * period)
        large = window(waves, path, (SETTLE + KEEP + GAP) * period, (SETTLE + 2 * KEEP + GAP) * period)
        equal_duty = duty_difference_pct(equal[0], *equal[1], level)
        large_duty = duty_difference_pct(large[0], *large[1], level)
        equal_errors = iq_edge_errors(equal[0], *equal[1], level)
        large_errors = iq_edge_errors(large[0], *large[1], level)
        shift_deg = worse_edge_deg({edge: large_errors[edge] - equal_errors[edge] for edge in equal_errors})

        trim = None
        if frequency > 0.29e9:
            start = SETTLE + 2 * KEEP + GAP
            spacing = {}
            for index, code in enumerate(HALF_PERIOD_CODES):
                begin = (start + (index + 1) * HOLD - KEEP) * period
                time, outputs = window(waves, path, begin, (start + (index + 1) * HOLD) * period)
                spacing[code] = sampling_instants(time, *outputs, level)["rise"]["pair"]["i"]
            trim = half_period_figures(spacing)
    except MeasureError as error:
        print(f"post_obuf: {error}", file=sys.stderr)
        return 1

    print(f"duty_equal_pct = {equal_duty:.4f}")
    print(f"duty_step_pct = {large_duty - equal_duty:.4f}")
    print(f"edge_step_deg = {shift_deg:.4f}")
    if trim:
        print(f"dtrim_step_deg = {trim['step_deg']:.4f}")
        print(f"dtrim_reach_up_deg = {trim['reach_up_deg']:.3f}")
        print(f"dtrim_reach_down_deg = {trim['reach_down_deg']:.3f}")
        print(f"dtrim_range_deg = {min(trim['reach_up_deg'], trim['reach_down_deg']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
