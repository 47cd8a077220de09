#!/usr/bin/env python3
"""Peak-to-peak edge error of I+ with and without supply ripple, from the files in $SIGNOFF_DIR."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError
from measure.edges import crossings
from measure.tie import tie_pp
from measure.wave import column, read_wrdata

SETTLE = 100e-9
RIPPLE_PERIOD = 50e-9
RIPPLE_PP_MV = 20.0


def edge_error_ps(path, level):
    waves = read_wrdata(path)
    edges = crossings(waves["time"], column(waves, "i_p", path), level, "rise")
    return tie_pp(edges, SETTLE, RIPPLE_PERIOD) * 1e12


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        level = float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        print("post_ripple: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        ripple = edge_error_ps(os.path.join(folder, "ripple_on"), level)
        floor = edge_error_ps(os.path.join(folder, "ripple_off"), level)
    except MeasureError as error:
        print(f"post_ripple: {error}", file=sys.stderr)
        return 1

    print(f"tie_pp_ps = {ripple:.4f}")
    print(f"tie_pp_noripple_ps = {floor:.4f}")
    print(f"tie_ps_per_mv = {ripple / RIPPLE_PP_MV:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
