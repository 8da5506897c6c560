# ------------------------------------------------------------------------------
# measure.py    edges, frequency and per-cycle phase error
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"time and value differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards in the trace")
    return t, v


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def edges(t, v, level, direction="rise"):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _trace(t, v)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    above = v > level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(times):
    """Mean frequency over a run of edges of one direction."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 3:
        raise MeasureError(f"frequency needs three edges or more, got {times.size}")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError("edge times are not finite and rising")
    return (times.size - 1) / (times[-1] - times[0])


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def phase_errors(reference, feedback):
    """Feedback edge minus reference edge, the k-th paired with the k-th.

    Pairing by count, never by nearest edge, so a cycle slip shows as a whole
    reference period of error."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    count = min(reference.size, feedback.size)
    if count == 0:
        raise MeasureError("no edges to pair")
    return feedback[:count] - reference[:count]


def error_ratio(errors, step, lock=0.0, first=36, last=40):
    """Largest |error - lock| over cycles first..last (1-based, inclusive) over the step.

    lock is the loop's own lock point, the static offset of PFD and pumps."""
    errors = np.asarray(errors, dtype=float)
    if step <= 0:
        raise MeasureError("the phase step must be positive")
    if not np.isfinite(lock):
        raise MeasureError("the lock point is not finite")
    if errors.size < last:
        raise MeasureError(f"{errors.size} cycles measured, cycle {last} is needed")
    window = errors[first - 1:last]
    if not np.all(np.isfinite(window)):
        raise MeasureError("a phase error in the window is not finite")
    return float(np.max(np.abs(window - lock)) / step)


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def window_mean(t, v, start, stop):
    """Time average of v from start to stop, by the trapezoidal rule on the samples."""
    t, v = _trace(t, v)
    if not stop > start:
        raise MeasureError("the window must end after it starts")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the window {start:.4e} to {stop:.4e} s lies outside the trace")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(grid, t, v)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))
