"""Reference spur of a clock, from an FFT over a coherent window of whole reference cycles."""

import numpy as np

from . import MeasureError


def spur_dbc(time, value, f_carrier, f_ref, t_stop, cycles=20, points_per_cycle=2000):
    """The larger of the two sidebands at f_carrier +- f_ref, relative to the carrier, in dBc.

    The window holds `cycles` reference periods and ends at t_stop. f_carrier must be a whole multiple of
    f_ref, so the carrier and both sidebands fall exactly on bins and a plain rectangular window leaks nothing.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    ratio = f_carrier / f_ref
    if abs(ratio - round(ratio)) > 1e-6 or round(ratio) < 2:
        raise MeasureError(f"the carrier {f_carrier:g} Hz is not a whole multiple (2 or more) of {f_ref:g} Hz")
    t_start = t_stop - cycles / f_ref
    if time.size < 2 or time[0] > t_start or time[-1] < t_stop * (1 - 1e-12):
        raise MeasureError("the waveform does not cover the spur window")

    count = cycles * points_per_cycle
    grid = t_start + np.arange(count) * (t_stop - t_start) / count
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))

    carrier = int(round(ratio)) * cycles
    if spectrum[carrier] <= 0:
        raise MeasureError("no carrier in the window")
    sideband = max(spectrum[carrier - cycles], spectrum[carrier + cycles])
    return 20 * np.log10(max(sideband, 1e-30) / spectrum[carrier])
