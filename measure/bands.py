"""Band-plan figures of the ring from a table of (band, vctrl, frequency) points."""
import numpy as np

from measure import MeasureError

VMID = 0.85


class BandTable:
    def __init__(self, rows):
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
        return sorted(self.curves, key=lambda band: self.f_at(band, VMID))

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
        return min(self.curves, key=lambda band: (abs(self.f_at(band, VMID) - target), band))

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


def read_points(path):
    """Rows of 'band vctrl f_hz' as written by the osc deck."""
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
    return BandTable(rows)
