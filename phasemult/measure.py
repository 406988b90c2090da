# ==============================================================================
# measure.py : edge times, delays and settling from waveforms
# ==============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def delays(start, stop):
    """Delay from each start edge to the first stop edge after it."""
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    out = []
    for time in start:
        later = stop[stop > time]
        if later.size:
            out.append(later[0] - time)
    return np.asarray(out)


def lag(reference, other, period):
    """Offset of each reference edge to the nearest other edge, in (-period/2, period/2].

    Positive when the other edge comes later.
    """
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if other.size == 0:
        raise MeasureError("no edges to compare with")
    out = []
    for time in reference:
        nearest = other[np.argmin(np.abs(other - time))]
        offset = nearest - time
        if abs(offset) <= period / 2:
            out.append(offset)
    return np.asarray(out)


def settled_index(errors, tolerance, hold):
    """First index from which hold values all lie within tolerance of their mean.

    A constant offset (the static phase error) does not stop the loop from
    counting as settled. Returns None when no such run exists.
    """
    errors = np.asarray(errors, dtype=float)
    if hold < 1:
        raise MeasureError("hold must be at least 1")
    for index in range(errors.size - hold + 1):
        window = errors[index:index + hold]
        if np.all(np.abs(window - window.mean()) <= tolerance):
            return index
    return None


def count_between(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def average_power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn out of vdd."""
    t, current = _check(t, current)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError("power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return vdd * float(np.mean(np.interp(grid, t, current)))


def loss_detection(time, reference, flag, vdd):
    """Reference edges and the rise of the loss flag after the last of them.

    The flag must fall while the reference runs and stay low until after
    its last rising edge.
    """
    half = vdd / 2
    edges = crossings(time, reference, half)
    if edges.size < 2:
        raise MeasureError("the reference never ran")
    last = edges[-1]
    falls = crossings(time, flag, half, "fall")
    falls = falls[(falls > edges[0]) & (falls < last)]
    if falls.size == 0:
        raise MeasureError("the loss flag never fell while the reference ran")
    rises = crossings(time, flag, half)
    if np.any((rises > falls[0]) & (rises <= last)):
        raise MeasureError("the loss flag rose while the reference was running")
    rises = rises[rises > last]
    if rises.size == 0:
        raise MeasureError("the loss flag never rose after the last reference edge")
    return edges, rises[0]

