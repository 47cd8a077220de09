"""Quadrature of hp_poly's four outputs from their AC phases at one frequency."""

import math

from measure import MeasureError

OUTPUTS = ("ip", "qp", "in", "qn")
COLUMNS = ("code",) + OUTPUTS + ("i", "q")


def wrap(degrees):
    """The angle in [-180, 180)."""
    return (degrees + 180.0) % 360.0 - 180.0


def read_phases(path):
    """{code: {name: deg}} from the deck's table, one line a code: code, ip, qp, in, qn, i, q."""
    table = {}
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for words in lines:
        if len(words) != len(COLUMNS):
            raise MeasureError(f"{path}: a line has {len(words)} fields, not {len(COLUMNS)}: {' '.join(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: a field is not a number: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: a field is not finite: {' '.join(words)}")
        code = int(values[0])
        if code != values[0] or code in table:
            raise MeasureError(f"{path}: code {words[0]} is not a whole number or comes twice")
        table[code] = dict(zip(COLUMNS[1:], values[1:]))
    if not table:
        raise MeasureError(f"{path}: no codes")
    return table


def spacing_errors(phases):
    """Deviation from 90 deg of the four spacings ip to qp, qp to in, in to qn and qn to ip, in degrees.

    Each output lags the one before it by a quarter period, so a positive figure is a spacing that is too long.
    """
    order = OUTPUTS + OUTPUTS[:1]
    return {f"{first}_{second}": wrap(phases[first] - phases[second]) - 90.0
            for first, second in zip(order, order[1:])}


def pair_errors(phases):
    """Deviation of each pair from half a period, + output to - output, in degrees."""
    return {"i": wrap(phases["ip"] - phases["in"] - 180.0), "q": wrap(phases["qp"] - phases["qn"] - 180.0)}


def iq_error(phases):
    """Differential I lead over differential Q less 90 deg; the Q-side trim makes it positive."""
    return wrap(phases["i"] - phases["q"] - 90.0)


def largest(errors):
    """The value of largest magnitude; the first such where two tie."""
    return max(errors.values(), key=abs)


def figures(table, full_code):
    """Figures of the three codes 0 and +-full_code."""
    missing = [code for code in (0, full_code, -full_code) if code not in table]
    if missing:
        raise MeasureError(f"no phases at code {', '.join(str(code) for code in missing)}")
    middle = table[0]
    spacing = spacing_errors(middle)
    pairs = pair_errors(middle)
    error = iq_error(middle)
    return {
        "iq_error_code0_deg": error,
        "spacing_error_code0_deg": largest(spacing),
        "pair_error_i_code0_deg": pairs["i"],
        "pair_error_q_code0_deg": pairs["q"],
        "reach_up_deg": iq_error(table[full_code]) - error,
        "reach_down_deg": error - iq_error(table[-full_code]),
    }
