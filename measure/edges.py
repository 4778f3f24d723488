"""Edge times of a logic waveform."""

import numpy as np

from .raw import WaveformError


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    result = []
    for index in starts:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return result


def single(time, values, level, rising=True):
    """The one edge of a direction; none or several is an error."""
    found = crossings(time, values, level, rising)
    if len(found) != 1:
        kind = "rising" if rising else "falling"
        raise WaveformError(f"expected one {kind} edge, found {len(found)}")
    return found[0]
