"""Band-plan figures from the ramps that bench/osc.spice wrote, one file a band."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError  # noqa: E402
from measure.bands import BandTable, cycles, resample  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

BANDS = 8
GRID = np.round(np.arange(0.40, 1.3001, 0.05), 2)
HALF_WIDTH = 0.03
# the slowest bands at slow devices and -40 C give one cycle per 60 mV of the ramp
WIDEST = 0.12
SETTLE_S = 25e-9
TARGETS_HZ = (0.2e9, 0.25e9, 0.3e9)


def band_curve(path):
    waves = read_wrdata(path)
    time = column(waves, "time", path)
    keep = time >= SETTLE_S
    vctrl = column(waves, "v(vctrl)", path)
    mean, freq = cycles(time[keep], column(waves, "vdiff", path)[keep], vctrl[keep])
    current = np.interp(mean, vctrl[keep], column(waves, "iring", path)[keep])
    if mean.min() > GRID[0] or mean.max() < GRID[-1]:
        raise MeasureError(f"{path}: the ramp covers {mean.min():.3f} to {mean.max():.3f} V, not the window")
    return (resample(mean, freq, GRID, HALF_WIDTH, WIDEST), resample(mean, current, GRID, HALF_WIDTH, WIDEST),
            float(np.mean(column(waves, "v(vmid)", path)[keep])))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rows, currents, vmids = [], [], []
    for band in range(BANDS):
        freq, current, vmid = band_curve(os.path.join(folder, f"osc_band{band}.dat"))
        rows += [(band, v, f) for v, f in zip(GRID, freq)]
        currents.append(current.max())
        vmids.append(vmid)
    if max(vmids) - min(vmids) > 0.01:
        raise MeasureError(f"vmid moved from {min(vmids):.3f} to {max(vmids):.3f} V between bands")
    vmid = float(np.mean(vmids))
    table = BandTable(rows, vmid)

    # the plot and the filter sizing read this table
    with open(os.path.join(folder, "osc_points.txt"), "w") as handle:
        for band, vctrl, freq in rows:
            handle.write(f"{band} {vctrl:.2f} {freq:.6e}\n")

    locks = [table.lock_vctrl(target) for target in TARGETS_HZ]
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    figures = {
        "vmid_v": vmid,
        "fmin_ghz": table.fmin() / 1e9,
        "fmax_ghz": table.fmax() / 1e9,
        "overlap_min_pct": table.overlap_min(),
        "vctrl_0p3ghz_v": locks[2][1],
        "vctrl_lock_min_v": min(vctrl for _, vctrl, _ in locks),
        "vctrl_lock_max_v": max(vctrl for _, vctrl, _ in locks),
        "kvco_mhz_per_v": locks[1][2] / 1e6,
        "ring_current_ma": max(currents) * 1e3,
        "ring_power_mw": supply * max(currents) * 1e3,
    }
    for target, (band, vctrl, slope) in zip(TARGETS_HZ, locks):
        name = f"{target / 1e9:.2f}".replace(".", "p").rstrip("0")
        figures[f"band_{name}ghz"] = band
        figures[f"kvco_{name}ghz_mhz_per_v"] = slope / 1e6
        print(f"lock at {target / 1e9:.2f} GHz: band {band}, vctrl {vctrl:.3f} V, {slope / 1e6:.1f} MHz/V")
    for lower, upper, pct in table.overlaps():
        print(f"overlap of band {lower} over band {upper}: {pct:.1f} %")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"post_osc: {error}", file=sys.stderr)
        sys.exit(1)
