"""Phase noise and jitter: the integral, the ring's impulse sensitivity and the loop's transfers."""

import math

import numpy as np

from . import MeasureError

BOLTZMANN = 1.380649e-23


# spectra

def _checked_spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasureError("a spectrum needs two equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("a spectrum holds a value that is not a finite number")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("spectrum frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    return freq, density


def integrate_power_law(freq, density, f_low, f_high):
    """Integral of a one-sided density from f_low to f_high, taken as a power law between points.

    Power-law segments make a flat, 1/f^2 or 1/f^3 region exact whatever the grid.
    """
    freq, density = _checked_spectrum(freq, density)
    if not 0 < f_low < f_high:
        raise MeasureError(f"integration band {f_low} to {f_high} Hz is empty")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"spectrum covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {f_low:.4g} to {f_high:.4g} Hz")

    grid = np.unique(np.concatenate(([f_low, f_high], freq[(freq > f_low) & (freq < f_high)])))
    values = interpolate_log(freq, density, grid)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def interpolate_log(freq, density, at):
    """Density at the frequencies `at`, straight lines on log-log axes (zero stays zero)."""
    freq, density = _checked_spectrum(freq, density)
    at = np.asarray(at, dtype=float)
    floor = np.where(density > 0, density, np.nan)
    with np.errstate(divide="ignore", invalid="ignore"):
        logs = np.interp(np.log(at), np.log(freq), np.log(floor))
    values = np.exp(logs)
    return np.where(np.isfinite(values), values, 0.0)


def rms_jitter(freq, phase_density, f_low, f_high, f_carrier):
    """Rms jitter in seconds of a one-sided phase noise density (rad^2/Hz) from f_low to f_high."""
    if not f_carrier > 0:
        raise MeasureError(f"carrier frequency {f_carrier} Hz is not positive")
    variance = integrate_power_law(freq, phase_density, f_low, f_high)
    return math.sqrt(variance) / (2 * math.pi * f_carrier)


def white_edge_density(sigma_t, f_carrier):
    """One-sided phase noise density of an independent timing error sigma_t on each edge of one direction.

    The edges sample at f_carrier, so the variance (2 pi f sigma_t)^2 spreads flat up to f_carrier / 2.
    """
    if sigma_t < 0 or not f_carrier > 0:
        raise MeasureError("edge jitter must be non-negative and the carrier positive")
    return (2 * math.pi * f_carrier * sigma_t) ** 2 / (f_carrier / 2)


def edge_jitter(current_density, window, current):
    """Timing error of a node that a current charges through its threshold.

    Noise current of one-sided density S (A^2/Hz), integrated on the node for `window` seconds before the
    crossing, leaves a charge of variance S * window / 2, and the charging current turns it into time.
    """
    if current_density < 0 or window <= 0:
        raise MeasureError("edge jitter needs a non-negative density and a positive window")
    if current == 0 or not math.isfinite(current):
        raise MeasureError("edge jitter needs a non-zero charging current")
    return math.sqrt(current_density * window / 2) / abs(current)


def largest(values):
    """(key, value) of the largest value in a {key: value} mapping."""
    if not values:
        raise MeasureError("nothing to pick the largest from")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{key}: value {value} is not a finite number")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# impulse sensitivity from charge kicks

def kick_steps(series, kicks, period, settle):
    """Phase steps of a free-running oscillator from the crossing times around charge kicks.

    `series` holds one array of crossing times for each waveform and direction. Each series is
    t0 + k T, plus the sum of the time steps of the kicks before it. Crossings within `settle`
    seconds after a kick are left out while the amplitude recovers. A least-squares fit of the common
    period, one offset per series and one step per kick returns (steps in seconds, fitted period,
    kick phases as fractions of a cycle after the first series' crossing, residual rms in seconds).
    A positive step is a delay.
    """
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if kicks.size < 1:
        raise MeasureError("no kicks to fit")
    if not period > 0:
        raise MeasureError("the period guess must be positive")
    span = max(float(np.max(np.asarray(times, dtype=float))) for times in series if len(times)) - kicks[0]
    rows, targets = [], []
    first = 2 + len(series)
    columns = first + kicks.size
    for number, times in enumerate(series):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or times.size < 4 or np.any(np.diff(times) <= 0):
            raise MeasureError(f"crossing series {number} is too short or not rising")
        if not np.all(np.isfinite(times)):
            raise MeasureError(f"crossing series {number} holds a value that is not a finite number")
        gaps = np.rint(np.diff(times) / period).astype(int)
        if np.any(gaps != 1):
            raise MeasureError(f"crossing series {number} misses or doubles a cycle")
        index = np.arange(times.size)
        for cycle, time in zip(index, times):
            if np.any((time > kicks) & (time < kicks + settle)):
                continue
            row = np.zeros(columns)
            row[0] = cycle
            row[1] = ((time - kicks[0]) / span) ** 2
            row[2 + number] = 1.0
            row[first:] = (time >= kicks + settle).astype(float)
            rows.append(row)
            targets.append(time)
    matrix = np.array(rows)
    targets = np.array(targets)
    # a kick with no crossing before the next one leaves two equal columns
    if matrix.shape[0] <= columns or np.linalg.matrix_rank(matrix) < columns:
        raise MeasureError("too few crossings between the kicks to fit every step")
    solution, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    fitted_period = solution[0]
    offsets = solution[2:first]
    steps = solution[first:]
    residual = targets - matrix @ solution
    shift = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    drift = solution[1] * ((kicks - kicks[0]) / span) ** 2
    phases = np.mod((kicks - offsets[0] - shift - drift) / fitted_period, 1.0)
    return steps, fitted_period, phases, float(np.sqrt(np.mean(residual ** 2)))


def kick_sensitivity(steps, charge, period):
    """Sensitivity h (rad/C) of each kick from its time step: a delay of dt is a phase of -2 pi dt / T."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size == 0 or not np.all(np.isfinite(steps)):
        raise MeasureError("kick steps must be finite numbers")
    if charge == 0 or not math.isfinite(charge) or not period > 0:
        raise MeasureError("kick charge must be non-zero and the period positive")
    return -2 * math.pi * steps / period / charge


def span_weights(nodes, phases):
    """Weight of each bias point: its span of the cycle among the points of the same node.

    A point spans half the gap to each neighbour around the cycle, so the weights of one node sum to 1
    and a sum over all points adds the nodes' cycle means.
    """
    nodes = list(nodes)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size != len(nodes) or phases.size == 0:
        raise MeasureError("every bias point needs its node and its phase")
    if not np.all(np.isfinite(phases)) or np.any(phases < 0) or np.any(phases >= 1):
        raise MeasureError("bias point phases must lie in [0, 1)")
    weights = np.zeros(phases.size)
    for node in sorted(set(nodes)):
        index = np.array([i for i, name in enumerate(nodes) if name == node])
        if index.size < 2:
            raise MeasureError(f"node {node} has fewer than two bias points")
        order = index[np.argsort(phases[index])]
        ordered = phases[order]
        if np.any(np.diff(ordered) <= 0):
            raise MeasureError(f"node {node} has two bias points at one phase")
        after = np.roll(ordered, -1) - ordered
        after[-1] += 1.0
        before = np.roll(after, 1)
        weights[order] = 0.5 * (after + before)
    return weights


def _weighted(sensitivity, density, weights):
    sensitivity, density = np.asarray(sensitivity, float), np.asarray(density, float)
    if sensitivity.shape != density.shape or sensitivity.ndim != 1 or sensitivity.size == 0:
        raise MeasureError("sensitivity and density must be sampled at the same bias points")
    if weights is None:
        weights = np.full(sensitivity.size, 1.0 / sensitivity.size)
    weights = np.asarray(weights, float)
    if weights.shape != sensitivity.shape or np.any(weights < 0):
        raise MeasureError("every bias point needs a non-negative weight")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(density))):
        raise MeasureError("a sensitivity or density is not a finite number")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    return sensitivity, density, weights


def cyclo_white(sensitivity, density, weights=None):
    """Phase diffusion rate (rad^2/s) of white current noise whose density follows the cycle.

    Without weights the points are even phases of one node; with span weights the nodes' parts add.
    """
    sensitivity, density, weights = _weighted(sensitivity, density, weights)
    return float(np.sum(weights * sensitivity ** 2 * density))


def cyclo_dc(sensitivity, density, sign=None, weights=None):
    """Gain (rad^2/s per unit density) of slow noise whose amplitude follows the cycle, by the mean of h.

    A density holds no sign, but a source that drives a pull-up in one part of the cycle and a pull-down
    in another reaches the node with opposite signs there; sign (+1, -1 or 0 at each phase) restores it.
    With span weights over several nodes the source reaches them together, so their parts add in
    amplitude.
    """
    sensitivity, density, weights = _weighted(sensitivity, density, weights)
    amplitude = np.sqrt(density)
    if sign is not None:
        sign = np.asarray(sign, float)
        if sign.shape != density.shape or not np.all(np.isin(sign, (-1.0, 0.0, 1.0))):
            raise MeasureError("the sign must be -1, 0 or +1 at each phase of the density")
        amplitude = amplitude * sign
    return float(np.sum(weights * sensitivity * amplitude) ** 2)


def control_gain(sensitivity, gain, weights):
    """Frequency change (Hz per unit) of a slow control that moves each bias point's node current by gain.

    sensitivity (rad/C) and the signed gain (A per unit) are taken at the same bias points, with their
    span weights; the nodes' parts add.
    """
    sensitivity, gain = np.asarray(sensitivity, float), np.asarray(gain, float)
    weights = np.asarray(weights, float)
    if not (sensitivity.shape == gain.shape == weights.shape) or sensitivity.ndim != 1 or sensitivity.size == 0:
        raise MeasureError("sensitivity, gain and weights must be given at the same bias points")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(gain)) and np.all(np.isfinite(weights))):
        raise MeasureError("a sensitivity, gain or weight is not a finite number")
    if np.any(weights < 0):
        raise MeasureError("a bias point weight is negative")
    return float(np.sum(weights * sensitivity * gain) / (2 * math.pi))


# loop

def loop_transfers(freq, point):
    """Squared magnitudes from each source to the output phase, for the type II, third-order loop.

    Keys: "vco" (open-loop phase, rad/rad), "pump" (rad/A), "r1" (rad/V of R1's series noise).
    """
    freq = np.asarray(freq, dtype=float)
    for key in ("icp_a", "r1_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n"):
        if key not in point or not point[key] > 0:
            raise MeasureError(f"lock point needs a positive {key}")
    s = 2j * math.pi * freq
    series = point["r1_ohm"] + 1 / (s * point["c1_f"])
    shunt = 1 / (s * point["c2_f"])
    filter_impedance = series * shunt / (series + shunt)
    vco = 2 * math.pi * point["kvco_hz_per_v"] / s
    gain = point["icp_a"] / (2 * math.pi) * filter_impedance * vco / point["n"]
    closed = 1 / (1 + gain)
    return {
        "vco": np.abs(closed) ** 2,
        "pump": np.abs(filter_impedance * vco * closed) ** 2,
        "r1": np.abs(shunt / (series + shunt) * vco * closed) ** 2,
        "open_loop": gain,
    }


def crossover(freq, open_loop):
    """Frequency where the open-loop gain falls through 1, by log interpolation."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(open_loop))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size != 1:
        raise MeasureError(f"open-loop gain crosses 1 {below.size} times")
    i = below[0]
    share = math.log(magnitude[i]) / math.log(magnitude[i] / magnitude[i + 1])
    return float(math.exp(math.log(freq[i]) + share * math.log(freq[i + 1] / freq[i])))


# ngspice ascii raw files

def read_ascii_raw(path):
    """Every plot of an ascii raw file, as a list of (plot name, {vector: real array})."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    plots, at = [], 0
    while at < len(lines):
        if not lines[at].strip():
            at += 1
            continue
        header = {}
        while at < len(lines) and not lines[at].startswith(("Variables:", "Values:")):
            key, _, value = lines[at].partition(":")
            header[key.strip()] = value.strip()
            at += 1
        try:
            count = int(header["No. Variables"])
            rows = int(header["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: a plot without its variable and point counts") from None
        if "complex" in header.get("Flags", ""):
            raise MeasureError(f"{path}: complex plot {header.get('Plotname')} is not read here")
        if at >= len(lines) or not lines[at].startswith("Variables:"):
            raise MeasureError(f"{path}: no variable list")
        names = []
        for line in lines[at + 1:at + 1 + count]:
            fields = line.split()
            if len(fields) < 3:
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1])
        at += 1 + count
        if at >= len(lines) or not lines[at].startswith("Values:"):
            raise MeasureError(f"{path}: no values after the variables")
        at += 1
        numbers = []
        while len(numbers) < rows * count:
            if at >= len(lines):
                raise MeasureError(f"{path}: values end early")
            fields = lines[at].split()
            at += 1
            if not fields:
                continue
            if len(numbers) % count == 0:
                fields = fields[1:]
            try:
                numbers.extend(float(field) for field in fields)
            except ValueError:
                raise MeasureError(f"{path}: garbled value line {lines[at - 1]!r}") from None
        table = np.array(numbers[:rows * count]).reshape(rows, count)
        if not np.all(np.isfinite(table)):
            raise MeasureError(f"{path}: a value is not a finite number")
        plots.append((header.get("Plotname", ""), {name: table[:, i] for i, name in enumerate(names)}))
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots
