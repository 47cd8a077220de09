"""Loop figures on measured block parameters: open-loop gain, band pick, lock point, sine fits."""

import cmath
import math

import numpy as np

from . import MeasureError
from .edges import crossings


def open_loop(freq_hz, icp, kvco, n, r1, c1, c2, delay_s=0.0, pole_s=0.0):
    """Open-loop gain of the charge-pump loop at freq_hz.

    L = Icp Z(s) Kvco / (s N (1 + s pole)) e^(-s delay), with Kvco in Hz/V, Z the series R1-C1 with C2
    across, and pole the time constant of the oscillator's control input.
    """
    s = 2j * math.pi * freq_hz
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp * impedance * kvco / (s * n * (1 + s * pole_s)) * cmath.exp(-s * delay_s)


def loop_figures(icp, kvco, n, r1, c1, c2, delay_s=0.0, pole_s=0.0):
    """Unity-gain crossover (Hz) and phase margin (deg) of the open loop."""
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n), ("r1", r1), ("c1", c1), ("c2", c2)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"loop parameter {name} must be a positive number, not {value!r}")
    for name, value in (("delay_s", delay_s), ("pole_s", pole_s)):
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"loop {name} must be zero or positive, not {value!r}")

    # |L| falls monotonically with frequency, so bisect on a log scale
    low, high = 1e2, 1e10
    def magnitude(freq):
        return abs(open_loop(freq, icp, kvco, n, r1, c1, c2, 0.0, pole_s))

    if magnitude(low) < 1 or magnitude(high) > 1:
        raise MeasureError("the open loop does not cross unity between 100 Hz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    phase = math.degrees(cmath.phase(open_loop(crossover, icp, kvco, n, r1, c1, c2, delay_s, pole_s)))
    # the phase of a type II loop lies between -180 and -360 past a delay, so unwrap below -180
    margin = 180 + phase if phase <= 0 else phase - 180
    return crossover, margin


def pick_band(f_vmid, n, f_ref, cycles=64):
    """The band that band search keeps, from each band's frequency at vmid (dict band -> Hz).

    The feedback clock is counted over `cycles` reference cycles, and a higher code runs slower. A
    binary search over the three bits, MSB first, keeps a bit when the count is `cycles` or more, so it
    ends at the slowest band still at or above target. That band and the next code up (modulo 8) are
    counted, and the one nearest `cycles` is kept, the faster one on a tie. Returns
    (band, count, visited) with visited the (band, count) pairs in the order counted.
    """
    if sorted(f_vmid) != list(range(8)):
        raise MeasureError(f"band search needs the frequency of all 8 bands, got {sorted(f_vmid)}")
    if n <= 0 or f_ref <= 0:
        raise MeasureError("n and f_ref must be positive")

    counts = {}
    visited = []

    def count(band):
        if band not in counts:
            counts[band] = math.floor(cycles * f_vmid[band] / (n * f_ref))
            visited.append((band, counts[band]))
        return counts[band]

    prefix = 0
    for bit in (4, 2, 1):
        if count(prefix | bit) >= cycles:
            prefix |= bit
    fast, slow = prefix, (prefix + 1) % 8
    if abs(count(slow) - cycles) < abs(count(fast) - cycles):
        return slow, counts[slow], visited
    return fast, counts[fast], visited


def lock_point(vctrls, freqs, target):
    """Control voltage where a band reaches target, and the gain there, from 2 or 3 measured points.

    Three points give a parabola, two a line. The root nearest the measured points is kept. Returns
    (vctrl, gain in Hz/V, curvature in Hz/V^2 or 0).
    """
    v = np.asarray(vctrls, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if v.shape != f.shape or v.size not in (2, 3) or not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)):
        raise MeasureError("a lock point needs two or three finite (vctrl, f) points")
    if np.unique(v).size != v.size:
        raise MeasureError("the points need distinct control voltages")
    coeff = np.polyfit(v, f, v.size - 1)
    if v.size == 2:
        slope, offset = coeff
        if slope <= 0:
            raise MeasureError("the band's frequency does not rise with vctrl")
        vlock = (target - offset) / slope
        return float(vlock), float(slope), 0.0
    a, b, c = coeff
    roots = np.roots([a, b, c - target])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise MeasureError("the fitted curve never reaches the target")
    centre = v.mean()
    vlock = roots[np.argmin(np.abs(roots - centre))]
    gain = 2 * a * vlock + b
    if gain <= 0:
        raise MeasureError("the band's frequency falls with vctrl at the lock point")
    return float(vlock), float(gain), float(2 * a)


def sine_fit(time, values, freq_hz, trend=False):
    """Least-squares fit of values = m + a cos(wt) + b sin(wt) (+ c t). Returns (m, a, b)."""
    t = np.asarray(time, dtype=float)
    y = np.asarray(values, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise MeasureError("a sine fit needs two equal one-dimensional arrays of finite numbers")
    columns = [np.ones_like(t), np.cos(2 * np.pi * freq_hz * t), np.sin(2 * np.pi * freq_hz * t)]
    if trend:
        columns.append(t - t.mean())
    basis = np.column_stack(columns)
    if t.size < basis.shape[1] + 2 or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("too few points to fit the sine")
    weights = np.linalg.lstsq(basis, y, rcond=None)[0]
    return float(weights[0]), float(weights[1]), float(weights[2])


def read_edges(path):
    """Edge file of the model's testbench: one 'name time_ns' or 'name value' a line -> {name: array}."""
    edges = {}
    try:
        with open(path) as stream:
            for number, line in enumerate(stream, 1):
                parts = line.split()
                if not parts:
                    continue
                if len(parts) != 2:
                    raise MeasureError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
                try:
                    value = float(parts[1])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: {parts[1]!r} is not a number") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}:{number}: {parts[1]!r} is not a finite number")
                edges.setdefault(parts[0], []).append(value)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not edges:
        raise MeasureError(f"{path}: no edges")
    return {name: np.asarray(values) for name, values in edges.items()}


def settling_tau(times, values, floor=0.05):
    """Time constant of a first-order settling, from samples after a step.

    The final value is the mean of the last three samples, which must have stopped moving. The log of the distance from it is fitted with
    a line over the samples still more than `floor` of the first distance away and before the first
    sign change, and the time constant is minus the inverse of its slope.
    """
    t = np.asarray(times, dtype=float)
    y = np.asarray(values, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or t.size < 6 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise MeasureError("settling needs two equal arrays of at least six finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("settling samples must be in time order")
    distance = y - y[-3:].mean()
    if distance[0] == 0:
        raise MeasureError("no step to settle from")
    if abs(y[-1] - y[-2]) > floor * abs(distance[0]):
        raise MeasureError("the samples are still moving at the end")
    same_side = np.sign(distance) == np.sign(distance[0])
    last = int(np.argmin(same_side)) if not np.all(same_side) else distance.size
    keep = np.arange(distance.size) < last
    keep &= np.abs(distance) > floor * abs(distance[0])
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two samples settle on one side of the final value")
    slope, _ = np.polyfit(t[keep], np.log(np.abs(distance[keep])), 1)
    if slope >= 0:
        raise MeasureError("the samples do not settle")
    return float(-1 / slope)


def phasor(times, values, freq_hz):
    """Complex amplitude a - jb of the sine at freq_hz in values (a cos + b sin), a straight line fitted along."""
    _, a, b = sine_fit(times, values, freq_hz, trend=True)
    return complex(a, -b)


def signed_gain(times, values, supply, freq_hz):
    """Mean of values and their gain against a supply phasor: the magnitude ratio, with the sign of its real part."""
    mean, _, _ = sine_fit(times, values, freq_hz, trend=True)
    if supply == 0:
        raise MeasureError("the supply carries no sine to take a gain against")
    ratio = phasor(times, values, freq_hz) / supply
    return mean, math.copysign(abs(ratio), ratio.real)


def following(start, later):
    """Delay from each start edge to the first later edge, for the start edges that have one."""
    start = np.asarray(start, dtype=float)
    later = np.asarray(later, dtype=float)
    if start.ndim != 1 or later.ndim != 1 or np.any(np.diff(later) <= 0):
        raise MeasureError("edges must be one-dimensional, the later ones increasing")
    place = np.searchsorted(later, start)
    ok = place < later.size
    return start[ok], later[place[ok]] - start[ok]


def sampling_gain(time, buffers, level, supply, freq_hz, start=0.0):
    """Delay and supply gain of buffer outputs on their rising edges, where the ADC samples.

    buffers maps a name to (input, output): the differential input (crossing 0) and the single-ended
    output (crossing level) on the time axis. Each rising output edge is timed from the input crossing
    that precedes it, of whichever direction gives the shorter mean delay, and the gain is taken against
    the supply phasor. Returns (name, delay, gain) of the buffer with the largest gain magnitude and
    {name: (delay, gain)} of all of them.
    """
    if not buffers:
        raise MeasureError("no output buffer to fit")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or not np.all(np.isfinite(time)):
        raise MeasureError("the time axis must be one-dimensional and finite")

    fits = {}
    for name, (inputs, output) in buffers.items():
        inputs = np.asarray(inputs, dtype=float)
        output = np.asarray(output, dtype=float)
        if inputs.shape != time.shape or output.shape != time.shape:
            raise MeasureError(f"buffer {name}: the waveforms do not match the time axis")
        if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(output))):
            raise MeasureError(f"buffer {name}: the waveforms hold a value that is not finite")
        rising = crossings(time, output, level, "rise")
        rising = rising[rising >= start]

        best = None
        for edge in ("rise", "fall"):
            source = crossings(time, inputs, 0.0, edge)
            times, delay = following(source[source >= start], rising)
            if delay.size >= 8 and (best is None or np.mean(delay) < np.mean(best[1])):
                best = (times, delay)
        if best is None:
            raise MeasureError(f"buffer {name}: fewer than 8 rising output edges follow its input")
        fits[name] = signed_gain(*best, supply, freq_hz)

    worst = max(fits, key=lambda name: abs(fits[name][1]))
    return worst, fits[worst][0], fits[worst][1], fits


def chain_ripple_pp(vbuf_gains, rejection_db, vdd_gain, ripple_v):
    """Peak-to-peak edge error of the buffer chain for a supply sine of ripple_v peak, as the model has it.

    The model moves vbuf in phase with vdd, scaled by the regulator's rejection, and adds each stage's
    delay gain (s/V) against its own supply.
    """
    values = list(vbuf_gains) + [rejection_db, vdd_gain, ripple_v]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"the chain's gains, rejection and ripple must be finite numbers, not {values!r}")
    if ripple_v <= 0:
        raise MeasureError(f"the ripple must be positive, not {ripple_v!r}")
    return 2 * ripple_v * abs(sum(vbuf_gains) * 10 ** (-rejection_db / 20) + vdd_gain)
