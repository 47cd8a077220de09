"""Lock figures from the reference, feedback and output edges of a loop run."""

import numpy as np

from . import MeasureError
from .edges import between, frequency


def edge_errors(ref_edges, fb_edges):
    """Feedback edge minus reference edge, for each reference edge, pairing it with the nearest feedback edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise MeasureError(f"edge errors need edges on both clocks (ref {ref_edges.size}, fb {fb_edges.size})")

    place = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before, after = fb_edges[place - 1], fb_edges[place]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def lock_figures(ref_edges, fb_edges, out_edges, n_div, f_ref, window=20):
    """Start error, held error, static offset and frequency error, as the loop bench prints them.

    The last `window` reference cycles are judged: the static offset is the magnitude of the mean edge
    error there, the hold error the largest deviation from that mean, and the frequency error compares the
    output's mean frequency over the same span with n_div times f_ref.
    """
    errors = edge_errors(ref_edges, fb_edges)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if errors.size < window + 1:
        raise MeasureError(f"{errors.size} reference edges, fewer than the {window + 1} a lock window needs")

    last = errors[-window:]
    mean = last.mean()
    span = between(out_edges, ref_edges[-window - 1], ref_edges[-1])
    f_out = frequency(span)
    return {
        "start_error_ns": abs(errors[0]) * 1e9,
        "hold_error_ps": np.max(np.abs(last - mean)) * 1e12,
        "static_offset_ps": abs(mean) * 1e12,
        "freq_error_ppm": abs(f_out / (n_div * f_ref) - 1) * 1e6,
    }
