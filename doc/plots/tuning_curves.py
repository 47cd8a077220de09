#!/usr/bin/env python3
"""Tuning curves of the ring, one line a band, from the osc bench's osc_points.txt."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from measure.bands import read_points  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("points", help="osc_points.txt of an osc run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    table = read_points(arguments.points)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted(table.curves):
        vctrl, freq = zip(*table.curves[band])
        axes.plot(vctrl, [f / 1e9 for f in freq], "o-", markersize=3, linewidth=1, label=f"band {band}")

    # the output range and the control window's lock region
    axes.axhspan(0.2, 0.3, color="tab:green", alpha=0.08)
    axes.axvspan(0.5, 1.1, color="tab:gray", alpha=0.08)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    if arguments.title:
        axes.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, metadata={"Software": "doc/plots/" + pathlib.Path(__file__).name, "Source": arguments.points})
    return 0


if __name__ == "__main__":
    sys.exit(main())
