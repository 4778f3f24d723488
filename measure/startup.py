"""Supply current after a supply ramp and after an enable toggle, and the off current.

usage: python3 -m measure.startup
"""

import numpy as np

from . import chain, common
from .raw import WaveformError, time_axis, vector

ON_FIRST = (11.5e-6, 12.0e-6)
OFF = (13.5e-6, 14.0e-6)
ON_SECOND = (15.5e-6, 16.0e-6)


def mean_over(time, values, span):
    """Time average of a non-uniformly stepped waveform over a span."""
    start, stop = span
    if time[0] > start or time[-1] < stop:
        raise WaveformError(f"waveform does not cover {start:g} s to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def main():
    waves = common.waveform()
    time = time_axis(waves)
    supply = -np.real(vector(waves, "i(vcc)"))
    first = mean_over(time, supply, ON_FIRST)
    off = mean_over(time, supply, OFF)
    second = mean_over(time, supply, ON_SECOND)
    common.emit("icc_first_ma", 1e3 * first)
    common.emit("icc_second_ma", 1e3 * second)
    common.emit("icc_ma", 1e3 * min(first, second))
    common.emit("ioff_ua", 1e6 * off)
    chain.print_headroom(waves, on_state=False)


if __name__ == "__main__":
    common.guarded(main)
