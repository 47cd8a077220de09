#!/usr/bin/env python3
"""Settling and ripple of the hp_qdet averages, from the qdet_step.dat that the qdet deck wrote."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.qdet import find_step, q_lags, ripple, settling  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ref-period", type=float, default=20e-9, help="reference cycle, s")
    parser.add_argument("--band", type=float, default=0.1, help="settling band, deg")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    path = pathlib.Path(arguments.folder) / "qdet_step.dat"
    level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    try:
        waves = read_wrdata(path)
        time = column(waves, "time", path)
        diff = column(waves, "xdut.va", path) - column(waves, "xdut.vb", path)
        i_edges, q_edges, lags, period = q_lags(time, column(waves, "ip", path), column(waves, "qp", path), level)
        t_step, step_deg = find_step(q_edges, lags)

        # the comparator sees the averages once a period, at the strobe's phase
        strobe = crossings(time, column(waves, "strobe", path), level)
        if strobe.size == 0:
            raise MeasureError(f"{path}: no strobe edge")
        first = strobe[0] - period * np.floor((strobe[0] - time[0]) / period)
        sample_times = np.arange(first, time[-1], period)
        samples = np.interp(sample_times, time, diff)
        settle, gain = settling(sample_times, samples, t_step, step_deg, arguments.band)

        # ripple over the last four whole periods ahead of the step
        last_i = i_edges[i_edges < t_step][-1]
        ripple_deg = ripple(time, diff, last_i - 4 * period, last_i, gain)
    except MeasureError as error:
        print(f"post_qdet: {error}", file=sys.stderr)
        return 1

    print(f"settle_cycles = {settle / arguments.ref_period:.4g}")
    print(f"ripple_deg = {ripple_deg:.4g}")
    print(f"gain_mv_per_deg = {gain * 1e3:.4g}")
    print(f"step_deg = {step_deg:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
