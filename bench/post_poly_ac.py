#!/usr/bin/env python3
"""Quadrature and trim reach of hp_poly at the fundamental, from the AC table in $SIGNOFF_DIR."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError
from measure.ac_quad import figures, read_phases

FULL_CODE = 63


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_phases(os.path.join(folder, "poly_ac.txt")), FULL_CODE)
    except MeasureError as error:
        print(f"post_poly_ac: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
