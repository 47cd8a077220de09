#!/usr/bin/env python3
"""Lock transient plot (control voltage and edge error) from a loop run's loop.dat."""

import argparse
import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from measure.edges import crossings  # noqa: E402
from measure.loop import edge_errors  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="loop.dat of a loop run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    waves = read_wrdata(arguments.data)
    time = column(waves, "time", arguments.data)
    ref = crossings(time, column(waves, "ref", arguments.data), level)
    fb = crossings(time, column(waves, "fb", arguments.data), level)
    errors = edge_errors(ref, fb)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time * 1e6, column(waves, "vctrl", arguments.data), linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(ref * 1e6, errors * 1e9, ".-", markersize=2, linewidth=0.8)
    bottom.set_ylabel("fb - ref edge (ns)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    if arguments.title:
        top.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, metadata={"Software": "doc/plots/" + pathlib.Path(__file__).name, "Source": arguments.data})
    return 0


if __name__ == "__main__":
    sys.exit(main())
