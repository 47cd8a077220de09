"""I/Q error of differential clock pairs, and the figures of a trim code sweep."""

import numpy as np

from . import MeasureError
from .edges import crossings


def iq_error_deg(time, i_diff, q_diff):
    """Mean I/Q error in degrees over the record.

    Each rising zero crossing of the differential I is paired with the next rising crossing of the
    differential Q. The lag as a share of the I period, times 360, less 90, is the error, so it is
    positive when Q lags I by more than 90 degrees.
    """
    i_edges = crossings(time, i_diff, 0.0, "rise")
    q_edges = crossings(time, q_diff, 0.0, "rise")
    if i_edges.size < 2:
        raise MeasureError(f"an I/Q error needs two rising I crossings, got {i_edges.size}")

    periods = np.diff(i_edges)
    period = float(np.mean(periods))
    if np.ptp(periods) > 0.05 * period:
        raise MeasureError("the I period varies by more than 5 %, so the record is not a steady clock")

    errors = []
    for edge in i_edges:
        later = q_edges[q_edges > edge]
        if later.size == 0:
            continue
        lag = later[0] - edge
        if lag >= period:
            raise MeasureError(f"no rising Q crossing within one period of the I crossing at {edge:.4e} s")
        errors.append(lag / period * 360.0 - 90.0)
    if not errors:
        raise MeasureError("no rising Q crossing follows a rising I crossing")
    return float(np.mean(errors))


def trim_figures(errors, full_code=31):
    """Trim range, largest step and untrimmed error from {signed code: I/Q error in degrees}.

    Every code from -full_code to +full_code must be present.
    """
    codes = list(range(-full_code, full_code + 1))
    missing = [code for code in codes if code not in errors]
    if missing:
        raise MeasureError(f"trim sweep lacks codes {missing[:5]}{' ...' if len(missing) > 5 else ''}")

    values = np.array([errors[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a trim sweep error is not a finite number")
    steps = np.abs(np.diff(values))
    return {
        "trim_up_deg": float(errors[full_code] - errors[0]),
        "trim_down_deg": float(errors[-full_code] - errors[0]),
        "trim_step_max_deg": float(np.max(steps)),
        "iq_error_code0_deg": float(errors[0]),
    }
