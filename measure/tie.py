"""Time interval error of a clock's edges against an ideal clock fitted to them."""

import numpy as np

from . import MeasureError


def tie(edges, window=None):
    """Time interval error of each edge, in seconds, against the ideal clock t = t0 + k T.

    Cycle numbers come from the median spacing, so an edge that is missing or doubled raises. With a
    window (the period of a known disturbance), a sine of that period is fitted along with the clock,
    because a straight line alone tilts toward the sine over a few of its periods.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasureError(f"a time interval error needs at least three edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and increasing")

    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing - period) > 0.25 * period):
        raise MeasureError("an edge spacing is more than 25 % off the median, so an edge is missing or doubled")

    cycle = np.rint((edges - edges[0]) / period)
    columns = [np.ones_like(cycle), cycle]
    if window is not None:
        angle = 2 * np.pi * cycle * period / window
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("too few edges to fit the clock and the disturbance")
    weights = np.linalg.lstsq(basis, edges, rcond=None)[0]
    return edges - (weights[0] + weights[1] * cycle)


def tie_pp(edges, start, window):
    """Peak-to-peak time interval error of the edges from start over the most whole windows that fit.

    The window is the period of the disturbance (50 ns for 20 MHz ripple), so each phase of it is
    weighted alike.
    """
    edges = np.asarray(edges, dtype=float)
    if window <= 0:
        raise MeasureError(f"the window must be positive, not {window}")
    later = edges[edges >= start]
    if later.size == 0:
        raise MeasureError(f"no edge after {start:.4e} s")
    whole = np.floor((later[-1] - later[0]) / window)
    if whole < 1:
        raise MeasureError(f"the edges after {start:.4e} s span less than one window of {window:.4e} s")
    kept = later[later < later[0] + whole * window]
    errors = tie(kept, window)
    return float(np.max(errors) - np.min(errors))


def worst_tie_pp(edge_sets, start, window):
    """The largest peak-to-peak time interval error among several clocks' edges (the four phases)."""
    if not edge_sets:
        raise MeasureError("no clock to judge")
    return max(tie_pp(edges, start, window) for edges in edge_sets)


def paired_tie_pp(edges, clean_edges, start, window):
    """Peak-to-peak error of each edge against the same edge of a run without the disturbance.

    Both runs start alike, so whatever the two share (start-up drift, the bias filters settling, a
    frequency offset) drops out of the difference, and only what the disturbance moves is left. Each edge
    after start is paired with the clean edge nearest to it, which must lie within a quarter of the
    median period; the error is taken over the most whole windows that fit, less its mean.
    """
    edges = np.asarray(edges, dtype=float)
    clean_edges = np.asarray(clean_edges, dtype=float)
    for name, found in (("disturbed", edges), ("clean", clean_edges)):
        if found.ndim != 1 or found.size < 3:
            raise MeasureError(f"the {name} run needs at least three edges, got {found.size}")
        if not np.all(np.isfinite(found)) or np.any(np.diff(found) <= 0):
            raise MeasureError(f"the {name} run's edge times must be finite and increasing")
    if window <= 0:
        raise MeasureError(f"the window must be positive, not {window}")

    period = float(np.median(np.diff(clean_edges)))
    later = edges[edges >= start]
    if later.size == 0:
        raise MeasureError(f"no edge after {start:.4e} s")
    whole = np.floor((later[-1] - later[0]) / window)
    if whole < 1:
        raise MeasureError(f"the edges after {start:.4e} s span less than one window of {window:.4e} s")
    kept = later[later < later[0] + whole * window]

    nearest = np.clip(np.searchsorted(clean_edges, kept), 1, clean_edges.size - 1)
    before, after = clean_edges[nearest - 1], clean_edges[nearest]
    partner = np.where(kept - before < after - kept, before, after)
    error = kept - partner
    if np.any(np.abs(error) > 0.25 * period):
        raise MeasureError("an edge has no clean partner within a quarter period, so an edge is missing or doubled")
    return float(np.max(error) - np.min(error))
