"""I/Q error, sampling instants and duty cycles of the four CMOS phases, and the figures of a trim code sweep."""

import numpy as np

from . import MeasureError
from .edges import crossings

EDGES = ("rise", "fall")
NAMES = ("i_p", "i_n", "q_p", "q_n")

# sampling order, a quarter period apart
INSTANTS = ("i_p", "q_p", "i_n", "q_n")

# Edges of one output must sit at one phase of the clock to within this share of the period.
STEADY = 0.02


def _wrap(angle):
    """Angle in radians, wrapped into [-pi, pi)."""
    return (angle + np.pi) % (2 * np.pi) - np.pi


def _phases(time, i_p, i_n, q_p, q_n, level):
    """Phase in radians of each output's rising and falling edges, on the clock of the I+ rising edges.

    Returns ({(name, edge): phase}, period).
    """
    time = np.asarray(time, dtype=float)
    waves = dict(zip(NAMES, (i_p, i_n, q_p, q_n)))
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("the I/Q figures need a one-dimensional time axis of at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis is not finite and increasing")
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError("the threshold is not a finite number")

    edges = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"{name} has {wave.size} points against {time.size} time points")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{name} holds a value that is not a finite number")
        for edge in EDGES:
            found = crossings(time, wave, level, edge)
            if found.size < 2:
                raise MeasureError(f"{name} crosses {level:.3g} V on {found.size} {edge} edge(s), two are needed")
            edges[name, edge] = found

    reference = edges["i_p", "rise"]
    period = (reference[-1] - reference[0]) / (reference.size - 1)
    origin = reference[0]

    phases = {}
    for key, found in edges.items():
        intervals = np.diff(found)
        if np.max(np.abs(intervals - period)) > STEADY * period:
            raise MeasureError(f"{key[0]} {key[1]} edges are not a steady clock at the I+ period "
                               f"({period * 1e9:.4g} ns)")
        vectors = np.exp(2j * np.pi * (found - origin) / period)
        mean = np.mean(vectors)
        if abs(mean) < np.cos(2 * np.pi * STEADY):
            raise MeasureError(f"{key[0]} {key[1]} edges wander against the I+ clock")
        phases[key] = float(np.angle(mean))
    return phases, period


def _pair_phase(plus, minus):
    """Phase of a differential pair for one edge direction: the mean of its + edge and its - edge
    less half a period."""
    minus = minus - np.pi
    return plus + _wrap(minus - plus) / 2


def iq_edge_errors(time, i_p, i_n, q_p, q_n, level):
    """I/Q error in degrees for rising and for falling edges, {"rise": deg, "fall": deg}.

    The error is positive when Q lags I by more than 90 degrees, and lies in [-180, 180).
    """
    phases, _ = _phases(time, i_p, i_n, q_p, q_n, level)
    errors = {}
    for edge in EDGES:
        i_phase = _pair_phase(phases["i_p", edge], phases["i_n", edge])
        q_phase = _pair_phase(phases["q_p", edge], phases["q_n", edge])
        errors[edge] = float(np.degrees(_wrap(q_phase - i_phase - np.pi / 2)))
    return errors


def differential_edge_errors(time, i_diff, q_diff):
    """I/Q error in degrees of two differential signals at their zero crossings, {"rise": deg, "fall": deg}.

    Rising crossings of I and Q are compared with each other, and falling crossings with each other.
    The error is positive when Q lags I by more than 90 degrees, and lies in [-180, 180).
    """
    i_diff = np.asarray(i_diff, dtype=float)
    q_diff = np.asarray(q_diff, dtype=float)
    phases, _ = _phases(time, i_diff, -i_diff, q_diff, -q_diff, 0.0)
    return {edge: float(np.degrees(_wrap(phases["q_p", edge] - phases["i_p", edge] - np.pi / 2)))
            for edge in EDGES}


def sampling_instants(time, i_p, i_n, q_p, q_n, level):
    """The four sampling instants for rising and for falling edges apart.

    For each edge direction: "spacings", the deviation from 90 deg of each spacing between consecutive
    instants ({"i_p-q_p": deg, "q_p-i_n": ..., "i_n-q_n": ..., "q_n-i_p": ...}, positive when the later
    instant comes late); "error", the deviation of largest magnitude with its sign; "skew", each
    output's distance from its ideal place once the mean of the four is removed (deg, positive late);
    and "pair", each pair's - edge against half a period after its + edge ({"i": deg, "q": deg}).
    """
    phases, _ = _phases(time, i_p, i_n, q_p, q_n, level)
    figures = {}
    for edge in EDGES:
        instants = [phases[name, edge] for name in INSTANTS]
        spacings = {}
        for index, name in enumerate(INSTANTS):
            after = INSTANTS[(index + 1) % 4]
            step = instants[(index + 1) % 4] - instants[index]
            spacings[f"{name}-{after}"] = float(np.degrees(_wrap(step - np.pi / 2)))

        # ideal places: one common phase plus a quarter turn each, the common phase their circular mean
        offsets = [_wrap(instant - index * np.pi / 2) for index, instant in enumerate(instants)]
        common = np.angle(np.mean(np.exp(1j * np.array(offsets))))
        skew = {name: float(np.degrees(_wrap(offset - common))) for name, offset in zip(INSTANTS, offsets)}

        pair = {"i": float(np.degrees(_wrap(phases["i_n", edge] - phases["i_p", edge] - np.pi))),
                "q": float(np.degrees(_wrap(phases["q_n", edge] - phases["q_p", edge] - np.pi)))}
        worst = max(spacings.values(), key=abs)
        figures[edge] = {"spacings": spacings, "error": worst, "skew": skew, "pair": pair}
    return figures


def sampling_error(figures):
    """The worse edge direction of sampling_instants(): (edge, signed error in degrees)."""
    try:
        errors = {edge: figures[edge]["error"] for edge in EDGES}
    except (KeyError, TypeError):
        raise MeasureError(f"sampling figures need a 'rise' and a 'fall' entry with an error, got {figures!r}") from None
    worst = worse_edge_deg(errors)
    edge = "rise" if errors["rise"] == worst else "fall"
    return edge, worst


def worse_edge_deg(errors):
    """The edge error of larger magnitude, with its sign."""
    try:
        values = [float(errors[edge]) for edge in EDGES]
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"an edge error pair needs finite 'rise' and 'fall' values, got {errors!r}") from None
    if not all(np.isfinite(values)):
        raise MeasureError(f"an edge error is not a finite number: {errors!r}")
    return max(values, key=abs)


def duty_difference_pct(time, i_p, i_n, q_p, q_n, level):
    """I duty cycle minus Q duty cycle in percent of the period; each is the mean of its + and - output."""
    phases, _ = _phases(time, i_p, i_n, q_p, q_n, level)

    def duty(name):
        high = (phases[name, "fall"] - phases[name, "rise"]) % (2 * np.pi)
        return high / (2 * np.pi)

    i_duty = (duty("i_p") + duty("i_n")) / 2
    q_duty = (duty("q_p") + duty("q_n")) / 2
    return float(100 * (i_duty - q_duty))


def trim_figures(errors, full_code=31):
    """Trim reach, largest and smallest step and untrimmed error from {edge: {signed code: I/Q error in degrees}}.

    Every code from -full_code to +full_code must be present for both edges. The reach of each side is the
    smaller of the two edges' (in magnitude for the I side), the largest step the larger in magnitude, the
    smallest step the least move toward +full_code (negative where a code steps back), and the error at
    code 0 the worse edge.
    """
    codes = list(range(-full_code, full_code + 1))
    values = {}
    for edge in EDGES:
        if edge not in errors:
            raise MeasureError(f"trim sweep has no {edge} edge errors")
        sweep = errors[edge]
        missing = [code for code in codes if code not in sweep]
        if missing:
            raise MeasureError(f"trim sweep lacks {edge} codes {missing[:5]}{' ...' if len(missing) > 5 else ''}")
        values[edge] = np.array([sweep[code] for code in codes], dtype=float)
        if not np.all(np.isfinite(values[edge])):
            raise MeasureError(f"a {edge} trim sweep error is not a finite number")

    zero = full_code
    up = [values[edge][-1] - values[edge][zero] for edge in EDGES]
    down = [values[edge][0] - values[edge][zero] for edge in EDGES]
    step = [np.max(np.abs(np.diff(values[edge]))) for edge in EDGES]
    least = [np.min(np.diff(values[edge])) for edge in EDGES]
    return {
        "trim_up_deg": float(min(up)),
        "trim_down_deg": float(max(down)),
        "trim_step_max_deg": float(max(step)),
        "trim_step_min_deg": float(min(least)),
        "iq_error_code0_deg": worse_edge_deg({edge: values[edge][zero] for edge in EDGES}),
    }


# signed codes of the half-period trim sweep, and the adjacent pairs whose steps are judged
HALF_PERIOD_CODES = (0, 1, 63, 64, 126, 127, -1, -63, -64, -126, -127)
HALF_PERIOD_STEPS = ((0, 1), (63, 64), (126, 127), (0, -1), (-63, -64), (-126, -127))


def half_period_figures(spacing, full_code=127):
    """Step and reach of a half-period trim from {signed code: pair spacing in degrees}.

    The spacing is the - output's rising edge against half a period after the + output's, which a
    positive code must raise. The step is the largest change between the adjacent codes of
    HALF_PERIOD_STEPS, in magnitude; each reach is the change from code 0 to the end of its sign, taken
    positive in the intended direction, so a swapped sign reads negative.
    """
    needed = sorted({code for pair in HALF_PERIOD_STEPS for code in pair} | {0, full_code, -full_code})
    missing = [code for code in needed if code not in spacing]
    if missing:
        raise MeasureError(f"half-period sweep lacks codes {missing}")
    values = {code: float(spacing[code]) for code in needed}
    if not all(np.isfinite(list(values.values()))):
        raise MeasureError("a half-period sweep spacing is not a finite number")
    step = max(abs(values[after] - values[before]) for before, after in HALF_PERIOD_STEPS)
    return {
        "step_deg": step,
        "reach_up_deg": values[full_code] - values[0],
        "reach_down_deg": values[0] - values[-full_code],
    }
