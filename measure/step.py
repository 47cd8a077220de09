"""Figures of a loop's response to a reference phase step, from its edge error per reference cycle."""

import numpy as np

from . import MeasureError

SETTLE_BAND = 0.05
FIGURES = ("peak_s", "time_to_peak_s", "settle_s")
# The two runs of a pair are one deck up to the step, so their errors agree there, and a reference edge
# that moved by other than the step belongs to another run. 1 % of a 1 ns step is 10 ps, a fifth of the
# settling band.
SAME_RUN = 0.01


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


def step_less_drift(ref_stepped, error_stepped, ref_flat, error_flat, step):
    """A stepped run's edge error less that of the same run without the step, cycle by cycle.

    Both runs start from one preset, so whatever the loop still drifts from its start is the same in
    both, and the difference is the response to the step alone. The reference of the stepped run must
    lie on that of the other run up to its stepped edge and `step` later from there, and the two errors
    must agree before that edge. Returns each reference edge's time relative to the stepped edge and the
    difference, which starts at -step there.
    """
    arrays = []
    for name, values in (("stepped reference", ref_stepped), ("stepped error", error_stepped),
                         ("reference without the step", ref_flat), ("error without the step", error_flat)):
        if values is None:
            raise MeasureError(f"the {name} is missing")
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 6:
            raise MeasureError(f"the {name} needs at least six edges in one dimension, not shape {values.shape}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"the {name} holds a value that is not a finite number")
        arrays.append(values)
    ref_stepped, error_stepped, ref_flat, error_flat = arrays
    if len({values.size for values in arrays}) != 1:
        raise MeasureError(f"the runs differ in length: {[values.size for values in arrays]} edges")
    if np.any(np.diff(ref_stepped) <= 0) or np.any(np.diff(ref_flat) <= 0):
        raise MeasureError("reference edges out of time order")
    if not np.isfinite(step) or step == 0:
        raise MeasureError(f"the step must be a finite nonzero time, not {step}")

    tolerance = SAME_RUN * abs(step)
    moved = ref_stepped - ref_flat
    stepped = np.nonzero(np.abs(moved) > 0.5 * abs(step))[0]
    if stepped.size == 0:
        raise MeasureError("the stepped run's reference is not stepped")
    start = int(stepped[0])
    if start < 2:
        raise MeasureError("fewer than two edges before the step")
    if np.max(np.abs(moved[:start])) > tolerance or np.max(np.abs(moved[start:] - step)) > tolerance:
        raise MeasureError(f"the stepped reference moved by {moved[start] * 1e12:.1f} ps at its step, not "
                           f"{step * 1e12:.1f} ps, or moved elsewhere: the runs are swapped or not a pair")

    response = error_stepped - error_flat
    before = np.max(np.abs(response[:start]))
    if before > tolerance:
        raise MeasureError(f"the runs differ by {before * 1e12:.1f} ps before the step, so they did not start "
                           "alike and the drift does not cancel")
    if abs(response[start] + step) > tolerance:
        raise MeasureError(f"the error moved by {response[start] * 1e12:.1f} ps at the stepped edge, where the "
                           f"step gives {-step * 1e12:.1f} ps")
    return ref_stepped - ref_stepped[start], response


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
