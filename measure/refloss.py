"""Reference-loss figures: the gap in the reference, locked around it, the outputs in it and the trim."""

import pathlib
import re

import numpy as np

from . import MeasureError
from .edges import between, crossings
from .wave import column

LOG_LINE = re.compile(r"^(?P<name>[a-z_]+) (?P<values>.*?) ?at (?P<time>[-+0-9.eE]+)$")


def read_log(path):
    """The wrapper's log as {name: [(time in s, values), ...]}, values a tuple of ints or words."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    events = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LOG_LINE.match(line.strip())
        if match is None:
            raise MeasureError(f"{path}, line {number}: unreadable: {line!r}")
        words = match["values"].split()
        values = tuple(int(word) if re.fullmatch(r"-?\d+", word) else word for word in words)
        events.setdefault(match["name"], []).append((float(match["time"]) * 1e-9, values))
    return events


def reference_gap(edges, period):
    """(last edge before the gap, first edge after it) from the reference's rising edges.

    Exactly one interval longer than 1.5 periods must be found, with edges on both sides.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} reference edges: no gap can be found")
    long = np.nonzero(np.diff(edges) > 1.5 * period)[0]
    if long.size != 1:
        raise MeasureError(f"{long.size} gaps in the reference, not one")
    return float(edges[long[0]]), float(edges[long[0] + 1])


def first_edge(time, wave, level, after, edge):
    """The first crossing of level in the given direction after a time; no crossing fails."""
    found = between(crossings(time, wave, level, edge), after)
    if found.size == 0:
        raise MeasureError(f"no {edge} through {level:g} after {after * 1e9:.1f} ns")
    return float(found[0])


def level_at(time, wave, when):
    return float(np.interp(when, time, wave))


def fewest_edges(edges, start, stop, window):
    """Fewest edges in any window of the given width inside [start, stop].

    The count is least in a window that opens just after an edge, or at start, so only those are tried.
    """
    if stop - start < window:
        raise MeasureError(f"a span of {(stop - start) * 1e9:.1f} ns holds no {window * 1e9:.0f} ns window")
    edges = np.sort(between(edges, start, stop))
    openings = np.concatenate(([start], edges))
    openings = openings[openings + window <= stop]
    counts = [np.count_nonzero((edges > opening) & (edges <= opening + window)) for opening in openings]
    counts[0] = np.count_nonzero((edges >= start) & (edges <= start + window))
    return int(min(counts))


def lowest_frequency(rises, start, stop):
    """1 over the longest time between rising edges in [start, stop], the span's ends counted as edges."""
    rises = between(rises, start, stop)
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    longest = np.max(np.diff(np.concatenate(([start], rises, [stop]))))
    return 1 / longest


def value_at(events, name, when):
    """The values of the last event of a name at or before a time."""
    earlier = [values for time, values in events.get(name, []) if time <= when]
    if not earlier:
        raise MeasureError(f"no {name} in the log at or before {when * 1e9:.1f} ns")
    return earlier[-1]


def refloss_figures(waves, events, vdd, period, outputs, window):
    """The reference-loss figures from the waves (ref, locked, hold, vctrl and the outputs) and the log."""
    time = column(waves, "time")
    half = vdd / 2
    if "no" in events:
        raise MeasureError("the run found no " + " ".join(str(value) for value in events["no"][0][1]))
    if "finish" not in events:
        raise MeasureError("the log has no finish: the run ended early")
    finish = events["finish"][-1][0]
    if time[-1] < finish:
        raise MeasureError(f"the waves end at {time[-1] * 1e9:.1f} ns, before the finish at {finish * 1e9:.1f} ns")

    last, back = reference_gap(crossings(time, column(waves, "ref"), half), period)
    locked = column(waves, "locked")
    if level_at(time, locked, last) < half:
        raise MeasureError(f"locked was low at the last reference edge ({last * 1e9:.1f} ns)")
    first_rise = first_edge(time, locked, half, time[0], "rise")
    fall = first_edge(time, locked, half, last, "fall")
    hold = first_edge(time, column(waves, "hold"), half, last, "rise")
    relock = first_edge(time, locked, half, back, "rise")

    gap = (time >= last) & (time <= back)
    fewest = min(fewest_edges(np.concatenate((crossings(time, column(waves, name), half, "rise"),
                                              crossings(time, column(waves, name), half, "fall"))), last, back, window)
                 for name in outputs)
    lowest = min(lowest_frequency(crossings(time, column(waves, name), half), last, back) for name in outputs)

    before = value_at(events, "trim", first_rise)
    after = value_at(events, "trim", relock)
    if len(before) != 2 or len(after) != 2:
        raise MeasureError(f"trim events carry {before} and {after}, not two codes each")
    return {
        "locked_fall_ns": (fall - last) * 1e9,
        "hold_rise_ns": (hold - last) * 1e9,
        "locked_rises_in_gap": int(between(crossings(time, locked, half), last, back).size),
        "gap_edges_min": fewest,
        "gap_output_mhz_min": lowest / 1e6,
        "vctrl_gap_min_v": float(np.min(column(waves, "vctrl")[gap])),
        "relock_us": (relock - back) * 1e6,
        "first_lock_us": first_rise * 1e6,
        "trim_i_before": before[0],
        "trim_q_before": before[1],
        "trim_i_after": after[0],
        "trim_q_after": after[1],
        "trim_unchanged": int(before == after),
    }
