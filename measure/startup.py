"""Supply current after a supply ramp and after an enable toggle, against a reference state reached from above,
and the highest HBT collector-emitter voltage over that run and over a slow supply ramp with enable held low.

usage: python3 -m measure.startup
"""

import numpy as np

from . import common, headroom
from .raw import WaveformError, time_axis, vector

ON_FIRST = (11.5e-6, 12.0e-6)
OFF = (13.5e-6, 14.0e-6)
ON_SECOND = (15.5e-6, 16.0e-6)
KICK = (16.5e-6, 16.7e-6)
REFERENCE = (18.5e-6, 19.0e-6)
TOGGLES_END = 16.0e-6

# second run: supply ramp to 50 us with enable held low, enable raised at 52 us, end at 55 us
LOW_RUN = "wave_low.raw"
LOW_RAMP_END = 50.0e-6
LOW_ENABLE = 52.0e-6
LOW_END = 55.0e-6
LOW_STARTED = (54.4e-6, 54.9e-6)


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

    following = highest_vce(waves, time <= TOGGLES_END)
    low_waves = common.waveform(LOW_RUN)
    low_time = time_axis(low_waves)
    check_low_run(low_time, np.real(vector(low_waves, "v(vcc)")), np.real(vector(low_waves, "v(en)")),
                  common.supply_volts())
    held_low = highest_vce(low_waves, None)
    started = mean_over(low_time, -np.real(vector(low_waves, "i(vcc)")), LOW_STARTED)
    common.emit("vce_max_following_v", following[1])
    common.note(f"highest vce {following[1]:.3f} V at {following[0]} over the 10-us ramp with enable following it and the toggles")
    common.emit("vce_max_held_low_v", held_low[1])
    common.note(f"highest vce {held_low[1]:.3f} V at {held_low[0]} over the 50-us ramp with enable held low and the enable edge after it")
    common.emit("icc_held_low_ma", 1e3 * started)
    common.emit("vce_max_v", max(following[1], held_low[1]))


def highest_vce(waves, mask):
    """(device, volts) of the highest collector-emitter voltage of any HBT in a run."""
    (device, highest), _, _, _ = headroom.summary(waves, common.devices(waves), mask)
    return device, highest


def check_low_run(time, vcc, enable, supply):
    """The second run must ramp the supply over 50 us, hold enable low over the ramp, raise it after, and reach its end."""
    if time[-1] < LOW_END * (1.0 - 1e-6):
        raise WaveformError(f"the enable-low run ends at {time[-1]:g} s, before {LOW_END:g} s")
    halfway = float(np.interp(0.5 * LOW_RAMP_END, time, vcc))
    if abs(halfway - 0.5 * supply) > 0.02 * supply or abs(vcc[-1] - supply) > 0.01 * supply:
        raise WaveformError(f"the second run's supply is {halfway:.3g} V halfway up its ramp and {vcc[-1]:.3g} V at the end, "
                            f"not a 50-us ramp to {supply:g} V")
    if np.max(np.abs(enable[time <= LOW_RAMP_END])) > 0.1:
        raise WaveformError("enable is not held low over the second run's supply ramp")
    if np.min(enable[time >= LOW_ENABLE + 0.5e-6]) < 0.9 * supply:
        raise WaveformError("enable is not raised after the second run's supply ramp")


if __name__ == "__main__":
    common.guarded(main)
