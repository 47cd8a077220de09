"""Edge patterns of the four outputs: read from a run, interpolated between codes, and replayed as sources."""

import numpy as np

from . import MeasureError
from .edges import between, crossings

EDGES = ("rise", "fall")

# the 20 % and 80 % levels that give an edge's slope
LOW_SHARE, HIGH_SHARE = 0.2, 0.8


def _circular_mean(times, period):
    """Mean position of times on a circle of one period, in [0, period)."""
    angles = 2 * np.pi * np.asarray(times, dtype=float) / period
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float((mean % (2 * np.pi)) * period / (2 * np.pi))


def edge_pattern(time, waves, vdd, period, start, stop):
    """Where each output crosses vdd/2 in one period, and how long its edges take.

    waves is {name: wave}. For every name and edge direction: the edge's place in [0, period) as the
    circular mean of its crossings in [start, stop], and the time of a full-swing ramp with the edge's
    own slope between 20 % and 80 % of vdd. Returns {name: {"rise", "fall", "rise_ramp", "fall_ramp"}}
    in seconds.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError("an edge pattern needs an increasing time axis")
    if not (period > 0 and vdd > 0 and stop - start >= period * (1 - 1e-9)):
        raise MeasureError("an edge pattern needs a positive period and vdd and a window of a period or more")
    pattern = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise MeasureError(f"{name} is not a finite wave on the time axis")
        entry = {}
        for edge in EDGES:
            middle = between(crossings(time, wave, vdd / 2, edge), start, stop)
            low = crossings(time, wave, LOW_SHARE * vdd, edge)
            high = crossings(time, wave, HIGH_SHARE * vdd, edge)
            if middle.size == 0:
                raise MeasureError(f"{name} has no {edge} edge in the window")
            spread = np.abs(((middle - middle[0] + period / 2) % period) - period / 2)
            if np.max(spread) > 0.02 * period:
                raise MeasureError(f"{name} {edge} edges move by more than 2 % of the period in the window")
            ramps = []
            for at in middle:
                before = low[(low <= at) & (low > at - period / 2)] if edge == "rise" else high[(high <= at) & (high > at - period / 2)]
                after = high[(high >= at) & (high < at + period / 2)] if edge == "rise" else low[(low >= at) & (low < at + period / 2)]
                if before.size == 0 or after.size == 0:
                    raise MeasureError(f"{name} {edge} edge at {at * 1e9:.3f} ns does not swing from 20 % to 80 %")
                ramps.append((after[0] - before[-1]) / (HIGH_SHARE - LOW_SHARE))
            entry[edge] = _circular_mean(middle, period)
            entry[f"{edge}_ramp"] = float(np.mean(ramps))
        pattern[name] = entry
    return pattern


def _unwrapped(value, reference, period):
    """value moved by whole periods to lie within half a period of reference."""
    return reference + ((value - reference + period / 2) % period) - period / 2


def interpolate(patterns, code, period):
    """The pattern at a fractional code, by a line between the two read codes around it.

    patterns is {code: pattern}. A code outside the codes read is an error, never an extrapolation.
    """
    codes = sorted(patterns)
    if len(codes) < 2:
        raise MeasureError("interpolation needs patterns at two or more codes")
    if not codes[0] <= code <= codes[-1]:
        raise MeasureError(f"code {code:.3f} lies outside the codes read ({codes[0]} to {codes[-1]})")
    upper = next(index for index, read in enumerate(codes) if read >= code)
    lower = max(upper - 1, 0)
    if codes[upper] == code:
        lower = upper
    low, high = patterns[codes[lower]], patterns[codes[upper]]
    share = 0.0 if lower == upper else (code - codes[lower]) / (codes[upper] - codes[lower])
    result = {}
    for name, entry in low.items():
        if name not in high:
            raise MeasureError(f"{name} is missing from the pattern at code {codes[upper]}")
        result[name] = {}
        for key, value in entry.items():
            other = high[name][key]
            if key in EDGES:
                other = _unwrapped(other, value, period)
                result[name][key] = float((value + share * (other - value)) % period)
            else:
                result[name][key] = float(value + share * (other - value))
    return result


def replay_points(segments, name, vdd, period):
    """PWL points of one output over back-to-back segments [(start, stop, pattern)].

    Each edge is a full-swing ramp centred on its place, repeated every period; an edge whose centre
    falls outside its segment belongs to the neighbouring segment. The level at the start follows the
    first pattern.
    """
    if not segments:
        raise MeasureError("no segments to replay")
    events = []
    for index, (start, stop, pattern) in enumerate(segments):
        if stop <= start:
            raise MeasureError("a replay segment must end after it starts")
        entry = pattern[name]
        found = []
        for edge in EDGES:
            first = entry[edge] + period * np.ceil((start - entry[edge]) / period)
            found += [(float(centre), edge, entry[f"{edge}_ramp"], index) for centre in np.arange(first, stop, period)]
        found.sort()
        # Where the pattern changes, the new segment starts with the first of its edges that is opposite
        # to the old segment's last and far enough from it, so the output keeps toggling; the change
        # costs at most one odd period, which the reads' settling covers.
        while found and events and (found[0][1] == events[-1][1] or found[0][0] - events[-1][0] < 0.05 * period):
            found.pop(0)
        events += found
    for (first, edge_a, _, _), (second, edge_b, _, _) in zip(events, events[1:]):
        if edge_a == edge_b:
            raise MeasureError(f"{name} would have two {edge_a} edges in a row near {first * 1e9:.3f} ns")
        if second - first < 0.05 * period:
            raise MeasureError(f"{name} edges at {first * 1e9:.3f} and {second * 1e9:.3f} ns would overlap")
    if not events:
        raise MeasureError(f"{name} has no edge to replay")
    level = 0.0 if events[0][1] == "rise" else vdd
    # an edge whose ramp would begin before time zero sets the level at the start instead
    while events and events[0][0] - events[0][2] / 2 <= 0:
        level = vdd if events[0][1] == "rise" else 0.0
        events.pop(0)
    points = [(0.0, level)]
    for centre, edge, ramp, _ in events:
        begin, end = centre - ramp / 2, centre + ramp / 2
        if begin <= points[-1][0]:
            raise MeasureError(f"{name} edge at {centre * 1e9:.3f} ns starts before the one ahead of it ends")
        new = vdd if edge == "rise" else 0.0
        points += [(begin, level), (end, new)]
        level = new
    return points


def pattern_waves(pattern, names, vdd, period, periods=4, points=4000):
    """A record of the replayed outputs over whole periods, for the I/Q figures of a pattern."""
    stop = periods * period
    time = np.linspace(0.0, stop, periods * points + 1)
    waves = {}
    for name in names:
        times, levels = zip(*replay_points([(0.0, stop, pattern)], name, vdd, period))
        waves[name] = np.interp(time, times, levels)
    return time, waves
