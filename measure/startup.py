"""Cold-start figures: when the regulators' ok flags rise, and the ring's speed in a count window."""

import re

import numpy as np

from . import MeasureError
from .edges import between, crossings, frequency


def flags_up(time, flags, level):
    """The time at which the last of the flags rises for good: each flag's last rising crossing of level.

    Every flag must end above level, since a flag that is low at the end never let the logic start.
    """
    time = np.asarray(time, dtype=float)
    if not flags:
        raise MeasureError("flags_up needs at least one flag")
    last = []
    for name, wave in flags.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"flag {name}: {wave.size} points against {time.size} times")
        if wave[-1] < level:
            raise MeasureError(f"flag {name} is low at the end of the run ({wave[-1]:.3f} V, level {level:.3f} V)")
        rises = crossings(time, wave, level, "rise")
        last.append(rises[-1] if rises.size else time[0])
    return float(max(last))


def window_frequency(edges, start, length):
    """Mean frequency of a clock over [start, start + length], from its rising edges inside it.

    The window must hold at least two edges, so a clock too slow for it, or a window past the end of the
    run, fails instead of giving a figure.
    """
    if length <= 0:
        raise MeasureError(f"a count window needs a positive length, got {length}")
    inside = between(edges, start, start + length)
    if inside.size < 2:
        raise MeasureError(f"the window {start * 1e6:.3f} to {(start + length) * 1e6:.3f} us holds "
                           f"{inside.size} edges")
    return frequency(inside)


def localparam(text, name, source="source"):
    """The value of an integer SystemVerilog localparam, written as N'dV or as a plain number."""
    found = re.findall(rf"localparam\b[^;=]*\b{re.escape(name)}\s*=\s*(?:\d+\s*'\s*d\s*)?(\d+)\s*;", text)
    if len(found) != 1:
        raise MeasureError(f"{source}: {len(found)} localparams named {name}, one expected")
    return int(found[0])
