#!/usr/bin/env python3
"""Peak-to-peak edge error of the four buffer outputs that supply ripple causes, from $SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError
from measure.edges import crossings
from measure.tie import paired_tie_pp, worst_tie_pp
from measure.wave import column, read_wrdata

SETTLE = 100e-9
RIPPLE_PERIOD = 50e-9
RIPPLE_PP_MV = 20.0
OUTPUTS = ("i_p", "q_p", "i_n", "q_n")


def rising_edges(path, level):
    # The ADC samples on the rising edge of each of the four phases.
    waves = read_wrdata(path)
    return [crossings(waves["time"], column(waves, name, path), level, "rise") for name in OUTPUTS]


def worst_edge_error_ps(path, level):
    return worst_tie_pp(rising_edges(path, level), SETTLE, RIPPLE_PERIOD) * 1e12


def worst_paired_error_ps(path, clean_path, level):
    pairs = zip(rising_edges(path, level), rising_edges(clean_path, level))
    return max(paired_tie_pp(edges, clean, SETTLE, RIPPLE_PERIOD) for edges, clean in pairs) * 1e12


def edge_time_ps(path, low, high):
    # Mean 20 to 80 % rise and fall of I+ after settling, without ripple.
    waves = read_wrdata(path)
    time = waves["time"]
    wave = column(waves, "i_p", path)
    times = []
    for start_level, end_level, direction in ((low, high, "rise"), (high, low, "fall")):
        starts = crossings(time, wave, start_level, direction)
        ends = crossings(time, wave, end_level, direction)
        starts = starts[starts >= SETTLE]
        spans = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
        if not spans:
            raise MeasureError(f"{path}: no whole {direction} edge of i_p after settling")
        times.append(float(np.mean(spans)) * 1e12)
    return times


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        level = float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        print("post_ripple: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        ripple = worst_paired_error_ps(os.path.join(folder, "ripple_on"), os.path.join(folder, "ripple_off"), level)
        ideal = worst_edge_error_ps(os.path.join(folder, "ripple_on"), level)
        floor = worst_edge_error_ps(os.path.join(folder, "ripple_off"), level)
        rise, fall = edge_time_ps(os.path.join(folder, "ripple_off"), 0.4 * level, 1.6 * level)
    except MeasureError as error:
        print(f"post_ripple: {error}", file=sys.stderr)
        return 1

    print(f"tie_pp_ps = {ripple:.4f}")
    print(f"tie_ideal_pp_ps = {ideal:.4f}")
    print(f"tie_pp_noripple_ps = {floor:.4f}")
    print(f"tie_ps_per_mv = {ripple / RIPPLE_PP_MV:.5f}")
    print(f"obuf_rise_ps = {rise:.1f}")
    print(f"obuf_fall_ps = {fall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
