"""Supply current after a supply ramp and after an enable toggle, against a reference state reached from above.

usage: python3 -m measure.startup
"""

import numpy as np

from . import chain, common
from .raw import WaveformError, time_axis, vector

ON_FIRST = (11.5e-6, 12.0e-6)
OFF = (13.5e-6, 14.0e-6)
ON_SECOND = (15.5e-6, 16.0e-6)
KICK = (16.5e-6, 16.7e-6)
REFERENCE = (18.5e-6, 19.0e-6)
TOGGLES_END = 16.0e-6


def mean_over(time, values, span):
    """Time average of a non-uniformly stepped waveform over a span."""
    start, stop = span
    if time[0] > start or time[-1] < stop:
        raise WaveformError(f"waveform does not cover {start:g} s to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def furthest_ratio(currents, reference):
    """The ratio to the reference that lies furthest from 1, up or down, taken on a log scale."""
    if reference <= 0.0:
        raise WaveformError(f"reference current {reference:g} A is not positive")
    ratios = [current / reference for current in currents]
    if not ratios or any(ratio <= 0.0 for ratio in ratios):
        raise WaveformError("a started current is not positive")
    return max(ratios, key=lambda ratio: abs(np.log(ratio)))


def main():
    waves = common.waveform()
    time = time_axis(waves)
    supply = -np.real(vector(waves, "i(vcc)"))
    first = mean_over(time, supply, ON_FIRST)
    off = mean_over(time, supply, OFF)
    second = mean_over(time, supply, ON_SECOND)
    kicked = mean_over(time, supply, KICK)
    reference = mean_over(time, supply, REFERENCE)
    common.emit("icc_first_ma", 1e3 * first)
    common.emit("icc_second_ma", 1e3 * second)
    common.emit("icc_ma", 1e3 * min(first, second))
    common.emit("ioff_ua", 1e6 * off)
    common.emit("icc_kick_ma", 1e3 * kicked)
    common.emit("icc_reference_ma", 1e3 * reference)
    if kicked <= reference:
        raise WaveformError(f"the kick drew {1e3 * kicked:.3g} mA, not above the {1e3 * reference:.3g} mA after it, so the reference state is not known to be reached from above")
    common.emit("icc_ratio", furthest_ratio([first, second], reference))
    chain.print_headroom(waves, time <= TOGGLES_END, on_state=False)


if __name__ == "__main__":
    common.guarded(main)
