"""Figures of a loop's response to a reference phase step, from its edge error per reference cycle."""

import numpy as np

from . import MeasureError

SETTLE_BAND = 0.05
FIGURES = ("peak_s", "time_to_peak_s", "settle_s")


def step_figures(time, error):
    """Peak, time to peak and settling time of the feedback's response to a reference phase step.

    The step is the largest jump between neighbouring errors, at the edge where it lands (time t0). The
    response runs from the error at the edge before the step to the mean of the last three errors, where
    the loop has settled to its static offset. peak_s is the largest excursion of the feedback's phase
    from its value at t0 (the step plus any overshoot), time_to_peak_s the time of that
    excursion after t0, and settle_s the time after t0 from which the error stays within 5 % of the step
    of its final value.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.ndim != 1 or time.shape != error.shape:
        raise MeasureError("step figures need two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise MeasureError("a step time or error is not a finite number")
    if time.size < 6 or np.any(np.diff(time) <= 0):
        raise MeasureError("step figures need at least six edges in time order")

    jumps = np.abs(np.diff(error))
    start = int(np.argmax(jumps)) + 1
    if start < 2:
        raise MeasureError("fewer than two edges before the step")
    others = np.delete(jumps, start - 1)
    if jumps[start - 1] == 0 or (others.size and jumps[start - 1] < 2 * others.max()):
        raise MeasureError("no clear step: the largest jump is not twice any other")
    step = abs(jumps[start - 1])

    final = error[-3:].mean()
    if np.ptp(error[-3:]) > SETTLE_BAND * step:
        raise MeasureError("the error is still moving over the last three edges")
    initial = error[start] - final
    response = (error[start:] - error[start]) * np.sign(-initial)
    after = time[start:] - time[start]
    peak = int(np.argmax(response))

    outside = np.nonzero(np.abs(error[start:] - final) > SETTLE_BAND * step)[0]
    settled = outside[-1] + 1 if outside.size else 0
    return {"peak_s": float(response[peak]), "time_to_peak_s": float(after[peak]), "settle_s": float(after[settled])}


def step_error_pct(model, transistor):
    """The largest difference of the three step figures, relative to the transistors', in percent."""
    worst = 0.0
    for name in FIGURES:
        try:
            reference = float(transistor[name])
            value = float(model[name])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"step figure {name} is missing or not a number") from None
        if not (np.isfinite(reference) and np.isfinite(value)) or reference <= 0:
            raise MeasureError(f"step figure {name} of the transistors must be positive and finite, not {reference}")
        worst = max(worst, abs(value - reference) / reference * 100)
    return worst
