"""Band-plan figures of the ring from a table of (band, vctrl, frequency) points."""
import numpy as np

from measure import MeasureError
from measure.edges import crossings

VMID = 0.83


def cycles(time, vdiff, vctrl):
    """Frequency of each ring cycle and the mean control voltage over it.

    A cycle runs from one rising zero crossing of the differential output to the next.
    """
    time, vdiff, vctrl = (np.asarray(x, dtype=float) for x in (time, vdiff, vctrl))
    if not (time.shape == vdiff.shape == vctrl.shape):
        raise MeasureError("time, output and control need equal lengths")
    edges = crossings(time, vdiff, 0.0, "rise")
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings, the ring did not run")
    starts, stops = edges[:-1], edges[1:]
    # mean of vctrl over each cycle, from the running integral
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (vctrl[1:] + vctrl[:-1]))))
    mean = (np.interp(stops, time, area) - np.interp(starts, time, area)) / (stops - starts)
    return mean, 1.0 / (stops - starts)


def resample(vctrl, freq, grid, half_width, widest=None):
    """Frequency at each grid voltage from a line through the cycles within half_width of it.

    Where a slow band gives fewer than two cycles there, the window doubles up to widest.
    """
    vctrl, freq = np.asarray(vctrl, dtype=float), np.asarray(freq, dtype=float)
    widest = half_width if widest is None else widest
    result = []
    for point in grid:
        width = half_width
        near = np.abs(vctrl - point) <= width
        while np.count_nonzero(near) < 2 and width * 2 <= widest + 1e-12:
            width *= 2
            near = np.abs(vctrl - point) <= width
        if np.count_nonzero(near) < 2:
            raise MeasureError(f"{np.count_nonzero(near)} cycles within {width} V of {point} V, need two")
        slope, offset = np.polyfit(vctrl[near] - point, freq[near], 1)
        result.append(offset)
    return np.array(result)


class BandTable:
    def __init__(self, rows, vmid=VMID):
        self.vmid = float(vmid)
        if not 0.3 < self.vmid < 1.5:
            raise MeasureError(f"vmid {self.vmid} V is not plausible")
        if len(rows) == 0:
            raise MeasureError("no oscillator points")
        self.curves = {}
        for band, vctrl, freq in rows:
            if not (np.isfinite(vctrl) and np.isfinite(freq)) or freq <= 0:
                raise MeasureError(f"bad point: band {band}, vctrl {vctrl}, f {freq}")
            self.curves.setdefault(int(band), []).append((float(vctrl), float(freq)))
        for band, points in self.curves.items():
            points.sort()
            vctrls = [v for v, _ in points]
            if len(points) < 2 or len(set(vctrls)) != len(vctrls):
                raise MeasureError(f"band {band} needs two or more distinct control voltages")
        if len(self.curves) < 2:
            raise MeasureError("need two or more bands")

    def span(self, band):
        freqs = [f for _, f in self.curves[band]]
        return min(freqs), max(freqs)

    def f_at(self, band, vctrl):
        vs, fs = zip(*self.curves[band])
        return _interp(vctrl, vs, fs)

    def ordered(self):
        """Bands from the lowest to the highest frequency at vmid."""
        return sorted(self.curves, key=lambda band: self.f_at(band, self.vmid))

    def fmin(self):
        return min(self.span(band)[0] for band in self.curves)

    def fmax(self):
        return max(self.span(band)[1] for band in self.curves)

    def overlaps(self):
        """Overlap of each adjacent pair in percent of the lower band's span."""
        order = self.ordered()
        result = []
        for lower, upper in zip(order, order[1:]):
            low_bottom, low_top = self.span(lower)
            up_bottom, _ = self.span(upper)
            result.append((lower, upper, 100.0 * (low_top - up_bottom) / (low_top - low_bottom)))
        return result

    def overlap_min(self):
        return min(pct for _, _, pct in self.overlaps())

    def pick(self, target):
        """The band a search at vmid would keep: f(vmid) nearest the target."""
        return min(self.curves, key=lambda band: (abs(self.f_at(band, self.vmid) - target), band))

    def lock_vctrl(self, target):
        """Control voltage for the target in the picked band.

        The curve must rise with vctrl. A target beyond the band's ends is extrapolated
        from the end segment, so it lands outside the window and fails the row.
        """
        band = self.pick(target)
        vs, fs = (np.array(x) for x in zip(*self.curves[band]))
        if np.any(np.diff(fs) <= 0):
            raise MeasureError(f"band {band} does not rise with vctrl")
        if target <= fs[0]:
            i = 0
        elif target >= fs[-1]:
            i = len(fs) - 2
        else:
            i = int(np.searchsorted(fs, target)) - 1
        slope = (fs[i + 1] - fs[i]) / (vs[i + 1] - vs[i])
        return band, vs[i] + (target - fs[i]) / slope, slope

    def kvco(self, target):
        """Gain at the lock point in frequency units per volt."""
        return self.lock_vctrl(target)[2]


def _interp(x, xs, ys):
    xs = np.asarray(xs)
    ys = np.asarray(ys)
    if x <= xs[0]:
        i = 0
    elif x >= xs[-1]:
        i = len(xs) - 2
    else:
        i = int(np.searchsorted(xs, x)) - 1
    return ys[i] + (x - xs[i]) * (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i])


def read_points(path, vmid=VMID):
    """Rows of 'band vctrl f_hz' as written by the osc bench."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: expected band, vctrl and frequency")
            try:
                rows.append((int(float(fields[0])), float(fields[1]), float(fields[2])))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    return BandTable(rows, vmid)
