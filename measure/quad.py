"""Quad bench functions: window averages, the detector's trip and thresholds, the trim pins and the search log."""

import re

import numpy as np

from . import MeasureError

CODE_MIN, CODE_MAX = -63, 63
DTRIM_MAX = 127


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


def centred_ripple(time, wave, at, period):
    """Value of wave at one instant less its mean over the period centred there.

    A steady drift cancels in the centred mean, so what is left is the ripple at that phase.
    """
    mean = window_mean(time, wave, at - period / 2, at + period / 2)
    return float(np.interp(at, np.asarray(time, dtype=float), np.asarray(wave, dtype=float))) - mean


def settled_levels(segments, loading=None):
    """Levels a gate's average settles to, from the means over whole periods of the gate's output
    (gate) and of the first pole it drives (pole), in segments where the gate's input stays the same.

    The gate drives the pole through its own output resistance, so its output follows the pole. With
    loading the ratio of that resistance to the pole's resistor, the settled level is gate +
    loading * (gate - pole) in every period of a segment. segments is [(gate means, pole means)]. The
    loading is fitted by least squares with one level a segment, unless it is given. Returns
    ([level of each segment], loading).
    """
    rows = []
    for index, (gate, pole) in enumerate(segments):
        gate = np.asarray(gate, dtype=float)
        pole = np.asarray(pole, dtype=float)
        if gate.shape != pole.shape or gate.ndim != 1 or gate.size == 0:
            raise MeasureError(f"segment {index} needs equal, non-empty gate and pole means")
        if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(pole))):
            raise MeasureError(f"segment {index} holds a mean that is not a finite number")
        rows += [(index, g, p) for g, p in zip(gate, pole)]
    if not rows:
        raise MeasureError("no segments to settle")

    if loading is None:
        count = len(segments)
        if len(rows) < count + 2:
            raise MeasureError(f"{len(rows)} periods are too few to fit {count} levels and the loading")
        matrix = np.zeros((len(rows), count + 1))
        target = np.zeros(len(rows))
        for row, (index, g, p) in enumerate(rows):
            matrix[row, index] = 1.0
            matrix[row, count] = -(g - p)
            target[row] = g
        solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
        if rank < count + 1:
            raise MeasureError("the gate follows its pole in no segment, so the loading can't be fitted")
        loading = float(solution[count])
    if not 0 <= loading < 5:
        raise MeasureError(f"the fitted loading {loading:.3g} is not a plausible resistance ratio")
    levels = [float(np.mean(np.asarray(gate) + loading * (np.asarray(gate) - np.asarray(pole))))
              for gate, pole in segments]
    return levels, loading


def signed_code(code):
    """(trim_i, trim_q) of a signed code: s >= 0 sets trim_q = s, s < 0 sets trim_i = -s."""
    if int(code) != code or not CODE_MIN <= code <= CODE_MAX:
        raise MeasureError(f"a trim code is a whole number from {CODE_MIN} to {CODE_MAX}, not {code!r}")
    code = int(code)
    return (-code, 0) if code < 0 else (0, code)


def code_pins(code):
    """Levels (0 or 1) of the pins ti5..ti0 and tq5..tq0 for a signed code."""
    trim_i, trim_q = signed_code(code)
    pins = {f"ti{bit}": (trim_i >> bit) & 1 for bit in range(6)}
    pins.update({f"tq{bit}": (trim_q >> bit) & 1 for bit in range(6)})
    return pins


def dtrim_pins(code, prefix):
    """Levels (0 or 1) of a half-period trim's pins, prefix7 the sign (1 negative) and prefix6..0 the
    magnitude, for a signed code."""
    if isinstance(code, str) or int(code) != code or not -DTRIM_MAX <= code <= DTRIM_MAX:
        raise MeasureError(f"a half-period code is a whole number from {-DTRIM_MAX} to {DTRIM_MAX}, not {code!r}")
    code = int(code)
    pins = {f"{prefix}{bit}": (abs(code) >> bit) & 1 for bit in range(7)}
    pins[f"{prefix}7"] = int(code < 0)
    return pins


def trip_level(points):
    """The comparator's trip from trial runs: [(difference of the averages at the strobe, dec)].

    Returns (trip, polarity, width): the middle of the narrowest bracket between a low and a high
    decision, the dec level above the trip, and the bracket's width. Decisions that do not split
    into one side below and one above are an error.
    """
    try:
        points = sorted((float(level), int(dec)) for level, dec in points)
    except (TypeError, ValueError):
        raise MeasureError(f"trip points are (level, dec) pairs, got {points!r}") from None
    if not all(np.isfinite(level) and dec in (0, 1) for level, dec in points):
        raise MeasureError(f"a trip point is not a finite level with a 0 or 1 decision: {points!r}")
    decisions = [dec for _, dec in points]
    if len(set(decisions)) < 2:
        raise MeasureError(f"every trial run gave dec = {decisions[0] if decisions else '?'}, so no trip is bracketed")
    above = decisions[-1]
    flips = [index for index in range(1, len(points)) if decisions[index] != decisions[index - 1]]
    if len(flips) != 1:
        raise MeasureError(f"the decisions change {len(flips)} times along the level: {points!r}")
    low, high = points[flips[0] - 1][0], points[flips[0]][0]
    return (low + high) / 2, above, high - low


def _codes_and_levels(codes, levels, trip, what):
    """Codes and their levels as arrays, or MeasureError for fewer than two or a value not finite."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != levels.shape or codes.ndim != 1 or codes.size < 2:
        raise MeasureError(f"a {what} needs two or more codes with one level each")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(levels)) and np.isfinite(trip)):
        raise MeasureError(f"a code, level or trip for the {what} is not a finite number")
    return codes, levels


def beyond_end(codes, levels, trip, limit):
    """Where no read crosses the trip: the end of the code range past which the threshold lies, +limit
    or -limit, when the read nearest the trip is that end of the range, else None (the threshold may
    lie between or beside reads not taken yet)."""
    codes, levels = _codes_and_levels(codes, levels, trip, "threshold beyond the range")
    if np.unique(codes).size != codes.size:
        raise MeasureError("the codes for a threshold repeat")
    sides = np.sign(levels - trip)
    if np.any(sides == 0) or np.unique(sides).size > 1:
        return None
    nearest = codes[np.argmin(np.abs(levels - trip))]
    if nearest == limit and nearest == codes.max():
        return limit
    if nearest == -limit and nearest == codes.min():
        return -limit
    return None


def runaway_end(codes, levels, trip, polarity, swap, limit):
    """Where no read crosses the trip and both ends of the range were read: the comparator gives the
    same dec at every trial, so the SAR runs to one end, -limit or +limit. A search moves its code down
    on dec 1 with swap 0 and up on dec 1 with swap 1; polarity is dec above the trip. None where a read
    crosses the trip or an end was not read."""
    codes, levels = _codes_and_levels(codes, levels, trip, "search that runs to an end")
    if polarity not in (0, 1) or swap not in (0, 1):
        raise MeasureError(f"polarity and swap must be 0 or 1, not {polarity!r} and {swap!r}")
    sides = np.sign(levels - trip)
    if -limit not in codes or limit not in codes or np.unique(sides).size != 1:
        return None
    dec = polarity if levels[0] > trip else 1 - polarity
    return -limit if (dec == 1) == (swap == 0) else limit


class SeveralCrossings(MeasureError):
    """A level that crosses the trip more than once over the codes read."""


def fitted_threshold(codes, levels, trip):
    """Code where a least-squares line through the levels crosses trip, for a level that crosses it
    more than once over a few codes (a bank's small steps back, or reads a little apart in time). The
    crossing must lie within the codes read; the SAR's decisions at the codes between the first and
    the last crossing are then uncertain by that much."""
    codes, levels = _codes_and_levels(codes, levels, trip, "fitted threshold")
    if np.unique(codes).size != codes.size:
        raise MeasureError("the codes for a threshold repeat")
    slope, offset = np.polyfit(codes, levels, 1)
    if not np.ptp(levels) > 0 or not abs(slope) > 0:
        raise MeasureError("the level does not move with the code")
    crossing = (trip - offset) / slope
    if not codes.min() <= crossing <= codes.max():
        raise MeasureError(f"the fitted crossing {crossing:.3g} lies outside the codes {codes.min():g} to {codes.max():g}")
    return float(crossing)


def threshold_code(codes, levels, trip):
    """Fractional code where the level crosses trip.

    The crossing is interpolated between the two neighbouring codes that bracket it. Both ends must
    be measured: a trip outside the codes given is an error, never an extrapolation. The level must
    cross trip once: a step that turns back away from the crossing (a bank's carry, a read's small
    drift) leaves the SAR's decisions as they are and is allowed, while a level that crosses trip
    more than once has no single threshold and is an error.
    """
    codes, levels = _codes_and_levels(codes, levels, trip, "threshold")
    order = np.argsort(codes)
    codes, levels = codes[order], levels[order]
    if np.any(np.diff(codes) == 0):
        raise MeasureError("the codes for a threshold repeat")
    side = np.sign(levels - trip)
    signs = side[side != 0]
    if np.count_nonzero(np.diff(signs)) > 1 or np.count_nonzero(side == 0) > 1:
        raise SeveralCrossings(f"the level crosses the trip {trip:.5g} more than once ({levels.round(5).tolist()})")
    if np.any(side == 0):
        return float(codes[np.flatnonzero(side == 0)[0]])
    for index in range(codes.size - 1):
        if side[index] != side[index + 1]:
            share = (trip - levels[index]) / (levels[index + 1] - levels[index])
            return float(codes[index] + share * (codes[index + 1] - codes[index]))
    raise MeasureError(f"the trip {trip:.5g} lies outside the levels {levels[0]:.5g} to {levels[-1]:.5g} "
                       f"of codes {codes[0]:g} to {codes[-1]:g}")


def predicted_threshold(codes, levels, trip, limit=CODE_MAX):
    """Rough code where a level crosses trip: a parabola through the points (a line through two),
    solved for the root nearest the line's, and clipped to +-limit."""
    codes, levels = _codes_and_levels(codes, levels, trip, "predicted threshold")
    slope, offset = np.polyfit(codes, levels, 1)
    if not np.ptp(levels) > 0 or slope == 0:
        raise MeasureError("the level does not move with the code")
    guess = (trip - offset) / slope
    if codes.size > 2:
        roots = np.roots(np.polyfit(codes, levels - trip, 2))
        roots = roots[np.abs(roots.imag) < 1e-9].real
        if roots.size:
            guess = roots[np.argmin(np.abs(roots - guess))]
    return float(np.clip(guess, -limit, limit))


SEARCH_LINE = re.compile(r"^(decisions|trial|result|kept)\b")


def read_search_log(path, searches=2, decisions=None):
    """The trim searches as a log tells them: one line a decision, one a search result, one the kept code.
    With searches=1 the log may end after the first search's result.

        decisions <n>                    first line: decisions a search makes, 7 (I/Q) or 8 (half period)
        trial <search> <code> <late>     a decision at a trial code, late = 1 moves the code down
        result <search> <code>           the result of search 1 or 2
        kept <code> fail <0|1>           the kept code and cal_fail

    Returns {"decisions": n, "trials": [(search, code, late)], "results": {search: code}, "kept": code,
    "fail": 0 or 1}.
    """
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    log = {"decisions": None, "trials": [], "results": {}, "kept": None, "fail": None}
    for number, line in enumerate(lines):
        words = line.split()
        try:
            if not SEARCH_LINE.match(line):
                raise ValueError
            if words[0] == "decisions" and len(words) == 2 and number == 0 and int(words[1]) in (7, 8):
                log["decisions"] = int(words[1])
            elif words[0] == "trial" and len(words) == 4:
                log["trials"].append((int(words[1]), int(words[2]), int(words[3])))
            elif words[0] == "result" and len(words) == 3:
                log["results"][int(words[1])] = int(words[2])
            elif words[0] == "kept" and len(words) == 4 and words[2] == "fail":
                log["kept"], log["fail"] = int(words[1]), int(words[3])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
    wanted = list(range(1, searches + 1))
    if searches not in (1, 2) or sorted(log["results"])[:searches] != wanted or (searches == 2 and log["kept"] is None):
        raise MeasureError(f"{path}: the searches did not finish (results {sorted(log['results'])}, "
                           f"kept {log['kept']})")
    if log["decisions"] is None:
        raise MeasureError(f"{path}: no decisions line")
    if decisions is not None and log["decisions"] != decisions:
        raise MeasureError(f"{path}: the log's searches make {log['decisions']} decisions, {decisions} expected")
    for search in wanted:
        count = sum(1 for trial in log["trials"] if trial[0] == search)
        if count != log["decisions"]:
            raise MeasureError(f"{path}: search {search} made {count} decisions, {log['decisions']} expected")
    return log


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


WAIT_ENTRY = re.compile(r"^\s*(\d+)\s*:\s*return\s*\{([^}]*)\}\s*;")


def search_cycles(text, bits):
    """Reference cycles from the start of a trim calibration to its done, from the source of
    hp_trim_sar (text): each decision waits its table entry, then one cycle for the strobe and one
    to read dec, and the start takes one cycle.

    The table of a width holds eight five-bit entries, the first trial's first, and the entries above
    the width's top bit are unused.
    """
    tables = {}
    for line in text.splitlines():
        match = WAIT_ENTRY.match(line)
        if not match:
            continue
        entries = [word.strip() for word in match.group(2).split(",")]
        values = []
        for entry in entries:
            if not re.fullmatch(r"5'd\d+", entry):
                raise MeasureError(f"unreadable wait table entry {entry!r} for {match.group(1)} bits")
            values.append(int(entry[3:]))
        if len(values) != 8:
            raise MeasureError(f"the wait table for {match.group(1)} bits has {len(values)} entries, not 8")
        tables[int(match.group(1))] = values
    if bits not in tables:
        raise MeasureError(f"no wait table for {bits} bits in hp_trim_sar")
    waits = tables[bits][8 - bits:]
    return 2 * sum(wait + 2 for wait in waits) + 1
