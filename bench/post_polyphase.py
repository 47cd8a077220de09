#!/usr/bin/env python3
"""Trim figures from the polyphase sweep's files in $SIGNOFF_DIR."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError
from measure.iq import iq_error_deg, trim_figures
from measure.wave import column, read_wrdata


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    errors = {}
    try:
        for code in range(-31, 32):
            path = os.path.join(folder, f"iq_code_{code}")
            waves = read_wrdata(path)
            i_diff = column(waves, "i_p", path) - column(waves, "i_n", path)
            q_diff = column(waves, "q_p", path) - column(waves, "q_n", path)
            errors[code] = iq_error_deg(waves["time"], i_diff, q_diff)
        figures = trim_figures(errors)
    except MeasureError as error:
        print(f"post_polyphase: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "iq_sweep.csv"), "w") as stream:
        stream.write("code,iq_error_deg\n")
        for code, value in sorted(errors.items()):
            stream.write(f"{code},{value:.4f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
