"""Band-plan figures from the points that bench/osc.spice wrote."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError  # noqa: E402
from measure.bands import read_points  # noqa: E402

BANDS = 8
VCTRLS = (0.4, 0.6, 0.85, 1.1, 1.3)
TARGETS_HZ = (0.2e9, 0.25e9, 0.3e9)
SUPPLY_V = 1.8


def read_currents(path):
    currents = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                value = float(fields[2])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: garbled line: {line.strip()}") from None
            if not 0 < value < 0.1:
                raise MeasureError(f"{path}:{number}: ring current {value} A is not plausible")
            currents.append(value)
    if len(currents) != BANDS * len(VCTRLS):
        raise MeasureError(f"{path}: {len(currents)} currents, expected {BANDS * len(VCTRLS)}")
    return currents


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_points(os.path.join(folder, "osc_points.txt"))
    for band in range(BANDS):
        got = [round(v, 3) for v, _ in table.curves.get(band, [])]
        if got != list(VCTRLS):
            raise MeasureError(f"band {band}: control points {got}, expected {list(VCTRLS)}")
    currents = read_currents(os.path.join(folder, "osc_current.txt"))

    locks = [table.lock_vctrl(target) for target in TARGETS_HZ]
    figures = {
        "fmin_ghz": table.fmin() / 1e9,
        "fmax_ghz": table.fmax() / 1e9,
        "overlap_min_pct": table.overlap_min(),
        "vctrl_0p3ghz_v": locks[2][1],
        "vctrl_lock_min_v": min(vctrl for _, vctrl, _ in locks),
        "vctrl_lock_max_v": max(vctrl for _, vctrl, _ in locks),
        "kvco_mhz_per_v": locks[1][2] / 1e6,
        "ring_current_ma": max(currents) * 1e3,
        "ring_power_mw": SUPPLY_V * max(currents) * 1e3,
    }
    for target, (band, vctrl, slope) in zip(TARGETS_HZ, locks):
        print(f"lock at {target / 1e9:.2f} GHz: band {band}, vctrl {vctrl:.3f} V, {slope / 1e6:.1f} MHz/V")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"post_osc: {error}", file=sys.stderr)
        sys.exit(1)
