"""Figures of the trim benches, from swept values."""

import numpy as np

MISMATCH_BOUND_C = 8.0


def _checked(values, count, what):
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < count or not np.all(np.isfinite(values)):
        raise ValueError(f"{what}: needs {count} or more finite values")
    return values


def offset_steps_c(vofs, volts_to_c):
    """The output step of each offset code, in C of reading."""
    vofs = _checked(vofs, 2, "offset sweep")
    return np.diff(vofs) * volts_to_c


def offset_margin_pct(vofs, code, volts_to_c, bound_c=MISMATCH_BOUND_C):
    """How far the nearer end of the window lies beyond the trimmed code plus the mismatch bound."""
    vofs = _checked(vofs, 2, "offset sweep")
    if not 0 <= code < len(vofs):
        raise ValueError(f"code {code} is outside the sweep")
    below = (vofs[code] - vofs[0]) * volts_to_c
    above = (vofs[-1] - vofs[code]) * volts_to_c
    return 100 * (min(below, above) / bound_c - 1)


def gain_steps_pct(slopes):
    slopes = _checked(slopes, 2, "gain sweep")
    return 100 * (slopes[1:] / slopes[:-1] - 1)


def gain_range_pct(slopes):
    slopes = _checked(slopes, 2, "gain sweep")
    return 100 * (slopes.max() - slopes.min()) / (slopes.max() + slopes.min())


def settled_error_c(vout, final, slope_v_per_c):
    return abs(vout - final) / slope_v_per_c


def current_error_pct(current, running):
    """A supply current against the running macro's, in % of the running one."""
    if running == 0:
        raise ValueError("the running current is zero")
    return 100 * (current - running) / running


def largest(values):
    """The value farthest from zero, with its sign."""
    values = _checked(values, 1, "values")
    return float(values[np.argmax(np.abs(values))])
