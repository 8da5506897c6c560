# ------------------------------------------------------------------------------
# measure.py    lock and settling times from a per-cycle trace
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _times(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a trace needs at least two cycles")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("cycle times are not finite and rising")
    return t


def _series(t, values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != t.shape:
        raise MeasureError(f"{name} has {values.size} cycles against {t.size} times")
    return values


def first_rise(t, flag, after=0.0):
    """Time of the first cycle at or after `after` where flag is set, having been clear.

    The first cycle of a trace is never a rise, since what came before it is unknown."""
    t = _times(t)
    flag = _series(t, flag, "flag")
    if not np.all(np.isin(flag, (0.0, 1.0))):
        raise MeasureError("a flag holds a value other than 0 and 1")
    index = np.flatnonzero((t >= after) & (flag == 1) & (np.concatenate((flag[:1], flag[:-1])) == 0))
    return float(t[index[0]]) if index.size else None


def settle_time(t, phase_error, freq_error_ppm, start, phase_limit=10e-12, freq_limit=1.0, hold=1e-6):
    """Time from start until phase and frequency error stay within their limits.

    Every cycle from the settling point to the end of the trace must hold a
    defined error inside both limits, and that stretch must last at least hold
    (s); otherwise the loop has not been seen to settle and None is returned."""
    t = _times(t)
    phase = _series(t, phase_error, "phase_error")
    freq = _series(t, freq_error_ppm, "freq_error_ppm")
    if not (phase_limit > 0 and freq_limit > 0 and hold >= 0):
        raise MeasureError("limits must be positive")
    if not t[0] <= start <= t[-1]:
        raise MeasureError(f"start {start} lies outside the trace")
    inside = np.isfinite(phase) & np.isfinite(freq) & (np.abs(phase) <= phase_limit) & (np.abs(freq) <= freq_limit)
    inside &= t >= start
    outside = np.flatnonzero(~inside)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= t.size or t[-1] - t[first] < hold:
        return None
    return float(t[first] - start)
