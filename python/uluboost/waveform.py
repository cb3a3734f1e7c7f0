# ============================================================================
# waveform.py  crossings, intervals and means of sampled waveforms
# ============================================================================

import numpy as np


class MeasureError(Exception):
    pass


def vector(data, name):
    """Fetch a vector by exact name, or as v(name) or i(name) the way ngspice spells it."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in data:
            return data[key]
    raise MeasureError(f"missing vector {name}")


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(t, y, level, rising, start=-np.inf, stop=np.inf):
    """Interpolated times where y crosses level (scalar or per sample)."""
    d = np.asarray(y, dtype=float) - level
    if not rising:
        d = -d
    index = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    fraction = -d[index] / (d[index + 1] - d[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times[(times >= start) & (times < stop)]


def first_crossing(t, y, level, rising, start=-np.inf, stop=np.inf):
    times = crossings(t, y, level, rising, start, stop)
    return float(times[0]) if times.size else None


def last_crossing(t, y, level, rising, start=-np.inf, stop=np.inf):
    times = crossings(t, y, level, rising, start, stop)
    return float(times[-1]) if times.size else None


def at(t, y, time):
    return float(np.interp(time, t, y))


# ----------------------------------------------------------------------------
# Intervals
# ----------------------------------------------------------------------------

def intervals(t, y, level, above=True):
    """(start, end) spans where y is above (or below) level, ends interpolated.

    A span open at either end of the data is closed at the first or last
    sample.
    """
    d = np.asarray(y, dtype=float) - level
    if not above:
        d = -d
    state = d > 0
    change = np.flatnonzero(state[:-1] != state[1:])
    fraction = d[change] / (d[change] - d[change + 1])
    edges = t[change] + fraction * (t[change + 1] - t[change])

    spans = []
    begin = t[0] if state[0] else None
    for edge, index in zip(edges, change):
        if state[index + 1]:
            begin = edge
        else:
            spans.append((float(begin), float(edge)))
            begin = None
    if begin is not None:
        spans.append((float(begin), float(t[-1])))
    return spans


def intersect(first, second):
    """Overlaps of two sorted span lists, zero-length overlaps dropped."""
    overlaps = []
    i = j = 0
    while i < len(first) and j < len(second):
        begin = max(first[i][0], second[j][0])
        end = min(first[i][1], second[j][1])
        if end > begin:
            overlaps.append((begin, end))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return overlaps


# ----------------------------------------------------------------------------
# Means
# ----------------------------------------------------------------------------

def integral(t, y, start, stop):
    """Trapezoid integral of y over [start, stop], ends interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies "
                           f"outside the data")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([at(t, y, start)], y[inside], [at(t, y, stop)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def mean(t, y, start, stop):
    return integral(t, y, start, stop) / (stop - start)
