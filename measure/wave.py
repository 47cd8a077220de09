"""ngspice wrdata files, written with wr_singlescale and wr_vecnames set."""

import numpy as np

from . import MeasureError


def read_wrdata(path):
    """Return {name: array} with the key "time", from a wrdata file with one header line.

    Names are kept as ngspice writes them, v(ip) or i(vdd), and also as the bare node (ip) for a voltage.
    A repeated time point keeps its last row.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: garbled data ({error})") from None

    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with 'time' (set wr_vecnames and wr_singlescale)")
    if rows.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a finite number")
    steps = np.diff(rows[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time goes backwards")

    # ngspice repeats a time point at some breakpoints; the later value stands
    rows = rows[np.append(steps > 0, True)]

    waves = {}
    for column, name in enumerate(header):
        values = rows[:, column]
        waves[name] = values
        if name.startswith("v(") and name.endswith(")"):
            waves.setdefault(name[2:-1], values)
    return waves


def column(waves, name, path="wave data"):
    """One waveform by name, or MeasureError naming what is there."""
    if name not in waves:
        raise MeasureError(f"{path}: no waveform {name} (has {', '.join(sorted(waves))})")
    return waves[name]
