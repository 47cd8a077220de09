#!/usr/bin/env python3
"""Trim reach of hp_poly at its differential outputs, from the three-code run in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError
from measure.iq import EDGES, differential_edge_errors
from measure.wave import column, read_wrdata
from post_polyphase import read_timing

FULL_CODE = 63
CODES = (-FULL_CODE, 0, FULL_CODE)
OUTPUTS = ("poly_ip", "poly_in", "poly_qp", "poly_qn")

# The run must start from ngspice's operating point. Its fallback, the transient op, can leave slow bias
# nodes far from their level for the whole run, and a floating net in the layout was enough to bring that about.
FALLBACK = "Transient op started"


def code_errors(waves, timing, path, codes=CODES):
    """{code: {edge: deg}} over the kept window of each dwell, and {code: drift in deg}.

    The drift is the largest change of either edge's error when the window starts half a period earlier.
    """
    time = waves["time"]
    ip, in_, qp, qn = (column(waves, name, path) for name in OUTPUTS)
    i_diff = ip - in_
    q_diff = qp - qn
    period = timing["period"]
    errors = {}
    drift = {}
    for index, code in enumerate(codes):
        stop = timing["start"] + (index + 1) * timing["dwell"]
        begin = stop - timing["keep"]
        if time[0] > begin - period / 2 or time[-1] < stop:
            raise MeasureError(f"{path}: the record does not cover code {code} ({begin:.4e} to {stop:.4e} s)")

        def window(first, last):
            keep = (time >= first) & (time <= last)
            return time[keep], i_diff[keep], q_diff[keep]

        try:
            found = differential_edge_errors(*window(begin, stop))
            early = differential_edge_errors(*window(begin - period / 2, stop - period / 2))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
        errors[code] = found
        drift[code] = max(abs(found[edge] - early[edge]) for edge in EDGES)
    return errors, drift


def operating_point_found(log_path):
    """MeasureError unless ngspice's log shows that the run started from a true operating point."""
    try:
        with open(log_path, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"{log_path}: {error.strerror}") from None
    if "Initial Transient Solution" not in text:
        raise MeasureError(f"{log_path}: no initial transient solution in the log")
    if FALLBACK in text:
        raise MeasureError(f"{log_path}: ngspice found no operating point and started from its transient op, "
                           f"so the bias had not settled")


def trim_margin(errors, full_code=FULL_CODE):
    """Reach of each side on its worse edge and the smaller of the two, in degrees.

    The Q side reaches the error at +full_code, the I side minus the error at -full_code, so a side
    that trims the wrong way reads negative.
    """
    try:
        values = {(code, edge): float(errors[code][edge]) for code in (full_code, -full_code) for edge in EDGES}
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the margin needs rise and fall errors at codes +-{full_code}, got {errors!r}") from None
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError(f"an edge error is not a finite number: {errors!r}")
    q_reach = min(values[full_code, edge] for edge in EDGES)
    i_reach = min(-values[-full_code, edge] for edge in EDGES)
    return {"trim_margin_deg": min(q_reach, i_reach), "reach_q_deg": q_reach, "reach_i_deg": i_reach}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "poly_codes")
    try:
        operating_point_found(os.path.join(folder, "run.log"))
        timing = read_timing(os.path.join(folder, "sweep_timing.txt"))
        waves = read_wrdata(path)
        errors, drift = code_errors(waves, timing, path)
        figures = trim_margin(errors)
    except MeasureError as error:
        print(f"post_poly_alone: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        for edge in EDGES:
            figures[f"error_{edge}_code{code:+d}_deg".replace("+", "p").replace("-", "m")] = errors[code][edge]
    figures["settle_drift_max_deg"] = max(drift.values())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
