#!/usr/bin/env python3
"""Trim reach and untrimmed I/Q error from the polyphase deck cut to codes -31, 0 and +31 (crossings run)."""

import os
import sys

import numpy as np

BENCH = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(BENCH, ".."))
sys.path.insert(0, BENCH)

from measure import MeasureError  # noqa: E402
from measure.iq import EDGES, trim_figures  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402
from post_polyphase import read_timing, sweep_errors  # noqa: E402

# one dwell a code, in this order
CODES = (-31, 0, 31)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        level = float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        print("post_trim_ends: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1

    try:
        timing = read_timing(os.path.join(folder, "sweep_timing.txt"))
        path = os.path.join(folder, "iq_sweep")
        errors, duty, drift = sweep_errors(read_wrdata(path), timing, level, path, CODES)
        # codes -31, 0, +31 stand in for -1, 0, +1, so the step figure means nothing here
        short = {edge: {int(np.sign(code)): value for code, value in errors[edge].items()} for edge in EDGES}
        figures = trim_figures(short, 1)
    except MeasureError as error:
        print(f"post_trim_ends: {error}", file=sys.stderr)
        return 1

    del figures["trim_step_max_deg"]
    for code in CODES:
        print(f"# code {code:+d}: rise {errors['rise'][code]:.4f} deg, fall {errors['fall'][code]:.4f} deg, "
              f"duty difference {duty[code]:.4f} %, drift {drift[code]:.4f} deg")
    figures["duty_difference_code0_pct"] = duty[0]
    figures["settle_drift_max_deg"] = max(drift.values())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
