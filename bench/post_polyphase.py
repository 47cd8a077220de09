#!/usr/bin/env python3
"""Trim figures from the polyphase sweep in $SIGNOFF_DIR, one code a dwell of one transient."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError
from measure.iq import EDGES, duty_difference_pct, iq_edge_errors, trim_figures
from measure.swing import differential_amplitude, smallest_crossing_slope
from measure.wave import column, read_wrdata

FULL_CODE = 63
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
INPUT_PAIRS = {"i": ("poly_ip", "poly_in"), "q": ("poly_qp", "poly_qn")}


def read_timing(path):
    """period, start, dwell and keep in seconds, as the deck writes them."""
    timing = {}
    try:
        with open(path) as stream:
            for line in stream:
                words = line.split()
                if len(words) != 2:
                    raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
                timing[words[0]] = float(words[1])
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    missing = [name for name in ("period", "start", "dwell", "keep") if name not in timing]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if not all(np.isfinite(value) and value > 0 for value in timing.values()):
        raise MeasureError(f"{path}: every value must be a positive number")
    if timing["keep"] < 2.5 * timing["period"]:
        raise MeasureError(f"{path}: keep is under 2.5 periods, so an output may show one edge of a kind")
    if timing["dwell"] - timing["keep"] < timing["period"]:
        raise MeasureError(f"{path}: the dwell leaves under one period to settle after the switch")
    return timing


def sweep_errors(waves, timing, level, path, codes=None):
    """{edge: {code: deg}}, {code: duty difference in %} and {code: drift in deg} over the last cycles of each dwell.

    The drift is the largest change of either edge's error when the window starts half a period earlier,
    which shows whether the code had settled.
    """
    time = waves["time"]
    outputs = [column(waves, name, path) for name in OUTPUTS]
    period = timing["period"]
    errors = {edge: {} for edge in EDGES}
    duty = {}
    drift = {}
    codes = range(-FULL_CODE, FULL_CODE + 1) if codes is None else codes
    for index, code in enumerate(codes):
        stop = timing["start"] + (index + 1) * timing["dwell"]
        begin = stop - timing["keep"]
        if time[0] > begin or time[-1] < stop:
            raise MeasureError(f"{path}: the record does not cover code {code} ({begin:.4e} to {stop:.4e} s)")

        def window(first, last):
            keep = (time >= first) & (time <= last)
            return time[keep], [wave[keep] for wave in outputs]

        try:
            window_time, window_waves = window(begin, stop)
            found = iq_edge_errors(window_time, *window_waves, level)
            duty[code] = duty_difference_pct(window_time, *window_waves, level)
            early = iq_edge_errors(*_flat(window(begin - period / 2, stop - period / 2)), level)
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
        for edge in EDGES:
            errors[edge][code] = found[edge]
        drift[code] = max(abs(found[edge] - early[edge]) for edge in EDGES)
    return errors, duty, drift


def input_swing(waves, timing, path, codes=None):
    """Smallest differential amplitude (V) and crossing slope (V/s) at hp_obuf's inputs, over both pairs
    and the kept window of every code."""
    time = waves["time"]
    pairs = {name: [column(waves, node, path) for node in nodes] for name, nodes in INPUT_PAIRS.items()}
    codes = range(-FULL_CODE, FULL_CODE + 1) if codes is None else codes
    amplitude = slope = np.inf
    for index, code in enumerate(codes):
        stop = timing["start"] + (index + 1) * timing["dwell"]
        begin = stop - timing["keep"]
        if time[0] > begin or time[-1] < stop:
            raise MeasureError(f"{path}: the record does not cover code {code} ({begin:.4e} to {stop:.4e} s)")
        keep = (time >= begin) & (time <= stop)
        for name, (plus, minus) in pairs.items():
            try:
                amplitude = min(amplitude, differential_amplitude(time[keep], plus[keep], minus[keep]))
                slope = min(slope, smallest_crossing_slope(time[keep], plus[keep], minus[keep]))
            except MeasureError as error:
                raise MeasureError(f"code {code}, {name} pair: {error}") from None
    return amplitude, slope


def read_input_swing(folder, codes=None):
    """input_swing() of the sweep in a run folder."""
    timing = read_timing(os.path.join(folder, "sweep_timing.txt"))
    path = os.path.join(folder, "poly_sweep")
    return input_swing(read_wrdata(path), timing, path, codes)


def _flat(window):
    time, waves = window
    return (time, *waves)


def read_sweep(folder, codes=None):
    """errors, duty differences and drift of the sweep in a run folder, judged at $SIGNOFF_VDD / 2."""
    try:
        level = float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None
    timing = read_timing(os.path.join(folder, "sweep_timing.txt"))
    path = os.path.join(folder, "iq_sweep")
    return sweep_errors(read_wrdata(path), timing, level, path, codes)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        errors, duty, drift = read_sweep(folder)
        figures = trim_figures(errors, FULL_CODE)
        amplitude, slope = read_input_swing(folder)
    except MeasureError as error:
        print(f"post_polyphase: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "iq_sweep.csv"), "w") as stream:
        stream.write("code,rise_deg,fall_deg,duty_difference_pct,drift_deg\n")
        for code in range(-FULL_CODE, FULL_CODE + 1):
            stream.write(f"{code},{errors['rise'][code]:.4f},{errors['fall'][code]:.4f},"
                         f"{duty[code]:.4f},{drift[code]:.4f}\n")
    figures["duty_difference_code0_pct"] = duty[0]
    figures["settle_drift_max_deg"] = max(drift.values())
    figures["input_amplitude_min_mv"] = amplitude * 1e3
    figures["input_slope_min_v_per_ns"] = slope * 1e-9
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
