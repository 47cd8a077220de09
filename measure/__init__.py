"""Measurements on ngspice results: waveforms, edges, loop figures and spectra."""


class MeasureError(Exception):
    """An input that can't be measured: missing, garbled, or too short for the figure asked."""
