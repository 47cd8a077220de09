#!/usr/bin/env python3
"""Trim reach, untrimmed I/Q error and hp_obuf's input swing from the polyphase deck cut to codes -63, 0 and +63 (crossings run)."""

import os
import sys

import numpy as np

BENCH = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(BENCH, ".."))
sys.path.insert(0, BENCH)

from measure import MeasureError  # noqa: E402
from measure.iq import EDGES, trim_figures  # noqa: E402
from post_polyphase import read_input_swing, read_sweep  # noqa: E402

# one dwell a code, in this order
CODES = (-63, 0, 63)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        errors, duty, drift = read_sweep(folder, CODES)
        # codes -63, 0, +63 stand in for -1, 0, +1, so the step figures mean nothing here
        short = {edge: {int(np.sign(code)): value for code, value in errors[edge].items()} for edge in EDGES}
        figures = trim_figures(short, 1)
        amplitude, slope = read_input_swing(folder, CODES)
    except MeasureError as error:
        print(f"post_trim_ends: {error}", file=sys.stderr)
        return 1

    del figures["trim_step_max_deg"], figures["trim_step_min_deg"]
    for code in CODES:
        print(f"# code {code:+d}: rise {errors['rise'][code]:.4f} deg, fall {errors['fall'][code]:.4f} deg, "
              f"duty difference {duty[code]:.4f} %, drift {drift[code]:.4f} deg")
    figures["duty_difference_code0_pct"] = duty[0]
    figures["settle_drift_max_deg"] = max(drift.values())
    figures["input_amplitude_min_mv"] = amplitude * 1e3
    figures["input_slope_min_v_per_ns"] = slope * 1e-9
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
