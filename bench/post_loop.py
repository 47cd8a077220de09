#!/usr/bin/env python3
"""Lock figures and reference spur of a loop run, from the loop.dat that its deck wrote."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.loop import lock_figures  # noqa: E402
from measure.spectrum import spur_dbc  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, required=True, help="divide ratio of the run")
    parser.add_argument("--fref", type=float, default=50e6)
    parser.add_argument("--out", default="out", help="the output node whose spur is judged")
    parser.add_argument("--window", type=int, default=20, help="reference cycles judged at the end")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    path = pathlib.Path(arguments.folder) / "loop.dat"
    level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    try:
        waves = read_wrdata(path)
        time = column(waves, "time", path)
        ref = crossings(time, column(waves, "ref", path), level)
        fb = crossings(time, column(waves, "fb", path), level)
        out_wave = column(waves, arguments.out, path)
        out = crossings(time, out_wave, level)
        figures = lock_figures(ref, fb, out, arguments.n, arguments.fref, arguments.window)
        figures["spur_dbc"] = spur_dbc(time, out_wave, arguments.n * arguments.fref, arguments.fref,
                                       ref[-1], arguments.window)
    except MeasureError as error:
        print(f"post_loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
