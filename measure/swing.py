"""Amplitude and crossing slope of a differential pair."""

import numpy as np

from . import MeasureError

# samples either side of a crossing in the slope's straight-line fit
FIT_HALF_WIDTH = 2


def _difference(time, plus, minus):
    time = np.asarray(time, dtype=float)
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if time.ndim != 1 or time.size < 2 * FIT_HALF_WIDTH + 2:
        raise MeasureError(f"a swing figure needs a one-dimensional time axis of at least "
                           f"{2 * FIT_HALF_WIDTH + 2} points")
    if plus.shape != time.shape or minus.shape != time.shape:
        raise MeasureError(f"the pair has {plus.size} and {minus.size} points against {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise MeasureError("the pair or its time axis holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis is not increasing")
    return time, plus - minus


def _crossing_indices(difference):
    """Index before each zero crossing of the difference, rising and falling ones apart."""
    positive = difference > 0
    rising = np.nonzero(~positive[:-1] & positive[1:])[0]
    falling = np.nonzero(positive[:-1] & ~positive[1:])[0]
    if rising.size == 0 or falling.size == 0:
        raise MeasureError(f"the pair crosses {rising.size} time(s) rising and {falling.size} time(s) "
                           f"falling, at least one of each is needed")
    return rising, falling


def differential_amplitude(time, plus, minus):
    """Half the peak-to-peak of plus - minus, in volts; the pair must cross both ways."""
    _, difference = _difference(time, plus, minus)
    _crossing_indices(difference)
    return float((np.max(difference) - np.min(difference)) / 2)


def crossing_slopes(time, plus, minus):
    """Slope of plus - minus at each of its zero crossings in V/s, positive on rising crossings.

    Each slope is a straight-line fit over the samples either side of the crossing.
    """
    time, difference = _difference(time, plus, minus)
    rising, falling = _crossing_indices(difference)
    slopes = []
    for index in np.sort(np.concatenate([rising, falling])):
        first = max(index - FIT_HALF_WIDTH + 1, 0)
        last = min(index + FIT_HALF_WIDTH, time.size - 1)
        if last - first < 1:
            continue
        window = slice(first, last + 1)
        # centre the time axis so the fit stays well conditioned at nanosecond times
        centre = time[index]
        slopes.append(np.polyfit(time[window] - centre, difference[window], 1)[0])
    return np.array(slopes, dtype=float)


def smallest_crossing_slope(time, plus, minus):
    """The smallest magnitude of crossing_slopes(), in V/s."""
    return float(np.min(np.abs(crossing_slopes(time, plus, minus))))
