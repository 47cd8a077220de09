"""Quad bench functions: the planned null, the SAR's trial codes, window averages and the SAR's log."""

import re

import numpy as np

from . import MeasureError

CODE_MIN, CODE_MAX = -31, 31
DECISIONS = 6


def planned_null(codes, errors):
    """Signed code where the I/Q error crosses zero, from errors at three or more codes.

    A parabola through the points (a line for two) is solved for the root nearest the codes' middle.
    The result is clipped to half a code beyond either end of the range. Errors rise with the code.
    """
    codes = np.asarray(codes, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if codes.shape != errors.shape or codes.ndim != 1 or codes.size < 2:
        raise MeasureError("a planned null needs two or more codes with one error each")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(errors))):
        raise MeasureError("a code or error for the planned null is not a finite number")
    if np.unique(codes).size != codes.size:
        raise MeasureError("the codes for the planned null repeat")

    order = np.argsort(codes)
    codes, errors = codes[order], errors[order]
    if not np.all(np.diff(errors) > 0):
        raise MeasureError(f"the I/Q error does not rise with the code ({errors.round(3).tolist()} deg)")
    degree = min(2, codes.size - 1)
    poly = np.polyfit(codes, errors, degree)
    roots = np.roots(poly)
    roots = roots[np.abs(roots.imag) < 1e-9].real
    if roots.size == 0:
        line = np.polyfit(codes, errors, 1)
        roots = np.array([-line[1] / line[0]])
    middle = (codes[0] + codes[-1]) / 2
    root = roots[np.argmin(np.abs(roots - middle))]
    return float(np.clip(root, CODE_MIN - 0.5, CODE_MAX + 0.5))


def trial_codes(null, decisions):
    """Signed trial codes of one search whose decisions are answered from a null, and the code after them.

    The search holds s + 32 in six bits and decides them from the top: a trial above the null is late,
    which clears the bit, and the next bit is set for the next trial. Returns (trials, code after the
    given number of decisions); after all six the code is the search's result, with 0 read as -31.
    """
    if not 0 <= decisions <= DECISIONS:
        raise MeasureError(f"a search makes 0 to {DECISIONS} decisions, not {decisions}")
    code = 32
    trials = []
    for bit in reversed(range(DECISIONS)):
        if len(trials) == decisions:
            break
        trials.append(code - 32)
        late = (code - 32) > null
        if late:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
    if decisions == DECISIONS and code == 0:
        return trials, CODE_MIN
    return trials, code - 32


def reach(null, decisions):
    """Lowest and highest result a search can still reach after the given number of planned decisions."""
    _, code = trial_codes(null, decisions)
    if decisions == DECISIONS:
        return code, code
    span = 1 << (DECISIONS - decisions)
    low = code - span // 2
    return max(low, CODE_MIN), min(low + span - 1, CODE_MAX)


def window_mean(time, wave, start, stop):
    """Time average of wave over [start, stop] by the trapezoid rule on the simulator's points."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise MeasureError("window_mean needs two equal one-dimensional arrays")
    if not stop > start or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    if t.size < 4:
        raise MeasureError("too few points in the averaging window")
    return float(np.sum((w[1:] + w[:-1]) * np.diff(t)) / (2 * (stop - start)))


LINE = re.compile(r"^(live|strobe|swap|done|preview)\b(.*)$")


def read_sar_log(path):
    """Events of the SAR wrapper's log: hand-over, strobes with the decision held, swap and done.

    Returns {"live": (swap, code, time_ns) or None, "strobes": [(swap, number, code, dec_held, time_ns)],
    "swap": (dec_held, code, time_ns) or None, "done": (code, fail, dec_held, time_ns) or None,
    "previews": [(code, time_ns)]}.
    """
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    events = {"live": None, "strobes": [], "swap": None, "done": None, "previews": []}
    for line in lines:
        numbers = re.findall(r"-?\d+(?:\.\d+)?", line)
        match = LINE.match(line)
        try:
            if match is None:
                raise ValueError
            kind = match.group(1)
            if kind == "live" and len(numbers) == 3:
                events["live"] = (int(numbers[0]), int(numbers[1]), float(numbers[2]))
            elif kind == "strobe" and len(numbers) == 5:
                events["strobes"].append((int(numbers[0]), int(numbers[1]), int(numbers[2]),
                                          int(numbers[3]), float(numbers[4])))
            elif kind == "swap" and len(numbers) == 3:
                events["swap"] = (int(numbers[0]), int(numbers[1]), float(numbers[2]))
            elif kind == "done" and len(numbers) == 4:
                events["done"] = (int(numbers[0]), int(numbers[1]), int(numbers[2]), float(numbers[3]))
            elif kind == "preview" and len(numbers) == 2:
                events["previews"].append((int(numbers[0]), float(numbers[1])))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
    return events


def live_decisions(events, swap):
    """Decisions the detector gave after the hand-over in one search, in order.

    Each is the level dec held when the next strobe rose, and for the search's last strobe the level
    held when swap rose (first search) or done rose (second search).
    """
    strobes = [event for event in events["strobes"] if event[0] == swap]
    held = [event[3] for event in strobes[1:]]
    end = events["swap"] if swap == 0 else events["done"]
    if end is None:
        raise MeasureError(f"search {swap + 1} never ended (no {'swap' if swap == 0 else 'done'} in the SAR log)")
    if strobes:
        held.append(end[0] if swap == 0 else end[2])
    return held


def edge_shift(time_a, wave_a, time_b, wave_b, level, start, stop):
    """Mean delay of record b's edges behind record a's, rising and falling together, in [start, stop].

    Both records must show the same edges in the window, each pair within a quarter of their spacing.
    """
    from .edges import between, crossings

    shifts = []
    for edge in ("rise", "fall"):
        first = between(crossings(np.asarray(time_a, float), np.asarray(wave_a, float), level, edge), start, stop)
        second = between(crossings(np.asarray(time_b, float), np.asarray(wave_b, float), level, edge), start, stop)
        if first.size == 0 or first.size != second.size:
            raise MeasureError(f"{first.size} against {second.size} {edge} edges in the window")
        spacing = np.median(np.diff(first)) if first.size > 1 else stop - start
        if np.max(np.abs(second - first)) > spacing / 4:
            raise MeasureError(f"{edge} edges of the two records do not pair up")
        shifts.append(second - first)
    return float(np.mean(np.concatenate(shifts)))
