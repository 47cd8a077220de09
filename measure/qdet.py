"""Quadrature detector figures: settling of the averages after a Q step, and their ripple."""

import numpy as np

from . import MeasureError
from .edges import crossings


def q_lags(time, i_wave, q_wave, level):
    """Rising edges of I, and the lag of the next Q rising edge behind each, in degrees of the period.

    The period is the mean spacing of the I edges. The last I edge, which has no Q edge after it, is
    dropped.
    """
    i_edges = crossings(time, i_wave, level)
    q_edges = crossings(time, q_wave, level)
    if i_edges.size < 3 or q_edges.size < 2:
        raise MeasureError(f"too few edges for Q lags (I {i_edges.size}, Q {q_edges.size})")

    period = (i_edges[-1] - i_edges[0]) / (i_edges.size - 1)
    place = np.searchsorted(q_edges, i_edges)
    keep = place < q_edges.size
    i_edges, place = i_edges[keep], place[keep]
    lags = 360.0 * (q_edges[place] - i_edges) / period
    return i_edges, q_edges[place], lags, period


def find_step(q_edges, lags, least_deg=1.0):
    """Time of the first Q edge after the Q step, and the step in degrees (positive when Q moves later).

    The lags before and after are the medians of the runs of edges on either side of the largest jump.
    """
    lags = np.asarray(lags, dtype=float)
    if lags.size < 4:
        raise MeasureError(f"{lags.size} Q lags, too few to find a step")
    jumps = np.diff(lags)
    index = int(np.argmax(np.abs(jumps))) + 1
    step = np.median(lags[index:]) - np.median(lags[:index])
    if abs(step) < least_deg:
        raise MeasureError(f"no Q step of {least_deg} deg or more (largest {step:.3f} deg)")
    return q_edges[index], step


def settling(sample_times, samples, t_step, step_deg, band_deg=0.1, tail=5, before=5):
    """Time after t_step from which every sample stays within band_deg of the final value.

    samples are the difference of the two averages, taken once a period at the strobe's phase. The
    final value is the mean of the last `tail` samples and the start value that of the last `before`
    samples ahead of the step; their difference over step_deg scales volts to degrees. The run must
    end settled: the tail may spread by no more than a quarter of the band.
    Returns (settling time, volts per degree).
    """
    sample_times = np.asarray(sample_times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if sample_times.shape != samples.shape or samples.ndim != 1:
        raise MeasureError("sample times and samples differ in shape")
    ahead = samples[sample_times < t_step]
    after_times = sample_times[sample_times >= t_step]
    after = samples[sample_times >= t_step]
    if ahead.size < before or after.size < tail + 1:
        raise MeasureError(f"{ahead.size} samples before the step and {after.size} after, too few")

    final = after[-tail:].mean()
    gain = (final - ahead[-before:].mean()) / step_deg
    if gain == 0:
        raise MeasureError("the averages did not move with the Q step")
    error_deg = np.abs(after - final) / abs(gain)
    if np.ptp(after[-tail:]) / abs(gain) > band_deg / 4:
        raise MeasureError("the averages had not settled by the end of the run")

    outside = np.nonzero(error_deg > band_deg)[0]
    if outside.size == 0:
        return after_times[0] - t_step, gain
    last = outside[-1]
    if last + 1 >= after.size:
        raise MeasureError("the last sample is outside the band")
    return after_times[last + 1] - t_step, gain


def ripple(time, wave, start, stop, gain):
    """Largest deviation of wave from its time average over [start, stop], in degrees at gain V/deg."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3 or gain == 0:
        raise MeasureError("too few points or no gain for a ripple figure")
    t, w = time[inside], wave[inside]
    mean = np.sum((w[1:] + w[:-1]) * np.diff(t)) / (2 * (t[-1] - t[0]))
    return np.max(np.abs(w - mean)) / abs(gain)
