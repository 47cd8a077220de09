#!/usr/bin/env python3
"""Duty cycle difference of the I and Q output buffers, equal inputs and Q 10 % larger, from $SIGNOFF_DIR."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError
from measure.iq import duty_difference_pct, iq_edge_errors, worse_edge_deg
from measure.wave import column, read_wrdata

OUTPUTS = ("i_p", "i_n", "q_p", "q_n")


def figures(path, level):
    waves = read_wrdata(path)
    outputs = [column(waves, name, path) for name in OUTPUTS]
    errors = iq_edge_errors(waves["time"], *outputs, level)
    return duty_difference_pct(waves["time"], *outputs, level), errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        level = float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        print("post_obuf: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        equal_duty, equal_errors = figures(os.path.join(folder, "obuf_equal"), level)
        large_duty, large_errors = figures(os.path.join(folder, "obuf_large_q"), level)
        shift = {edge: large_errors[edge] - equal_errors[edge] for edge in equal_errors}
        shift_deg = worse_edge_deg(shift)
    except MeasureError as error:
        print(f"post_obuf: {error}", file=sys.stderr)
        return 1

    print(f"duty_equal_pct = {equal_duty:.4f}")
    print(f"duty_step_pct = {large_duty - equal_duty:.4f}")
    print(f"edge_step_deg = {shift_deg:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
