"""Threshold crossings and the clock figures built on them."""

import numpy as np

from . import MeasureError


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, rising ("rise") or falling ("fall"), by linear interpolation.

    A point exactly on the level counts once, at the sample after which the waveform is past it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("crossings needs two equal one-dimensional arrays of at least two points")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is 'rise' or 'fall', not {edge!r}")

    above = value >= level if edge == "rise" else value <= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    start, stop = value[index], value[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def between(edges, start=None, stop=None):
    """The edges inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    keep = np.ones(edges.size, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def frequency(edges):
    """Mean frequency of a clock from its edges of one direction: cycles over the time they span."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError(f"a frequency needs two edges, got {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])
