"""Figures of a loop's response to a reference phase step, from its edge error per reference cycle."""

import numpy as np

from . import MeasureError

SETTLE_BAND = 0.05
FIGURES = ("peak_s", "time_to_peak_s", "settle_s")


def step_figures(time, error):
    """Peak, time to peak and settling time of the feedback's response to a reference phase step.

    The step is the largest jump between neighbouring errors, at the edge where it lands (time t0). Before
    it the error sits at its static offset, which is taken out. The feedback's phase response is
    error(t0) - error(t), which runs from 0 to the step: peak_s is its largest value (the step plus any
    overshoot), time_to_peak_s the time of that value after t0, and settle_s the time after t0 from which
    the error stays within 5 % of the step of its offset.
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
        raise MeasureError("fewer than two edges before the step, so its offset is unknown")
    before = error[:start]
    offset = before.mean()
    step = error[start] - offset
    calm = np.max(np.abs(before - offset))
    if step == 0 or calm > 0.1 * abs(step):
        raise MeasureError(f"no clear step: the error moves {calm:.3g} s before a jump of {step:.3g} s")

    remaining = (error[start:] - offset) / step
    response = (1 - remaining) * abs(step)
    after = time[start:] - time[start]
    peak = int(np.argmax(response))

    outside = np.nonzero(np.abs(remaining) > SETTLE_BAND)[0]
    if outside.size and outside[-1] == remaining.size - 1:
        raise MeasureError("the error is still outside 5 % of the step at the last edge")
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
