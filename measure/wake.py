"""Wake-up time after a long sleep, and headroom over both enable edges.

usage: python3 -m measure.wake
"""

import numpy as np

from . import chain, common, edges, headroom, spectrum
from .raw import WaveformError, time_axis, vector

WINDOW = 4e-9
STEP = chain.STEP
FINAL_WINDOW = (2e-9, 6e-9)
AFTER_RISE = 24e-9
HOLD_WINDOWS = 2
SETTLED_DB = 1.0
OFF_BELOW_DB = 20.0
OUTPUTS = {"I": ("v(bbip)", "v(bbin)"), "Q": ("v(bbqp)", "v(bbqn)")}


def window_gain(time, output, start, tone=250e6):
    samples = spectrum.window(time, output, start, WINDOW, STEP)
    amplitude = spectrum.real_amplitude(samples, STEP, tone)
    if amplitude <= 0.0:
        return float("-inf")
    return 20.0 * np.log10(amplitude / chain.INCIDENT)


def differential(waves, positive, negative):
    return np.real(vector(waves, positive) - vector(waves, negative))


def grid_start(time_value):
    """The first 1-ps grid point at or after a time."""
    return np.ceil(time_value / STEP - 1e-6) * STEP


def wake_time(window_starts, gains, final_gain, rise):
    """Time from the rise to the end of the first window after which every window stays settled.

    The run must end on HOLD_WINDOWS settled windows, or it has not shown the gain staying put.
    """
    settled = [abs(gain - final_gain) <= SETTLED_DB for gain in gains]
    if len(settled) < HOLD_WINDOWS or not all(settled[-HOLD_WINDOWS:]):
        return None
    first = len(settled) - 1
    while first > 0 and settled[first - 1]:
        first -= 1
    return window_starts[first] + WINDOW - rise


def later(times):
    """The later of the wake times, or None if any output never settled."""
    if not times or any(value is None for value in times):
        return None
    return max(times)


def single_edge(waves, rising):
    time = time_axis(waves)
    enable = np.real(vector(waves, "v(en)"))
    return edges.single(time, enable, 0.5 * common.supply_volts(), rising=rising)


def main():
    fall_waves = common.waveform("fall.raw")
    fall_time = time_axis(fall_waves, "fall.raw")
    fall = single_edge(fall_waves, rising=False)
    if fall < FINAL_WINDOW[1]:
        raise WaveformError(f"enable falls at {1e9 * fall:.2f} ns, inside the final-gain window")
    final = {}
    for name, (positive, negative) in OUTPUTS.items():
        output = differential(fall_waves, positive, negative)
        final[name] = window_gain(fall_time, output, FINAL_WINDOW[0])
        if not np.isfinite(final[name]):
            raise WaveformError(f"no {name} output in the final-gain window")
        common.emit(f"final_gain_{name.lower()}_db", final[name])

    rise_waves = common.waveform("rise.raw")
    time = time_axis(rise_waves, "rise.raw")
    rise = single_edge(rise_waves, rising=True)
    off_starts = np.arange(grid_start(time[0]), rise - WINDOW + STEP / 2, WINDOW)
    if off_starts.size == 0:
        raise WaveformError("no whole off window before enable rises")
    on_starts = np.arange(grid_start(rise), rise + AFTER_RISE - WINDOW + STEP / 2, WINDOW)

    off_margin = float("-inf")
    times = []
    for name, (positive, negative) in OUTPUTS.items():
        output = differential(rise_waves, positive, negative)
        off_gain = max(window_gain(time, output, start) for start in off_starts) - final[name]
        off_margin = max(off_margin, off_gain)
        gains = [window_gain(time, output, start) for start in on_starts]
        for start, gain in zip(on_starts, gains):
            common.note(f"{name} window from {1e9 * (start - rise):5.1f} ns: {gain - final[name]:+7.2f} dB")
        times.append(wake_time(list(on_starts), gains, final[name], rise))
    common.emit("off_gain_db", off_margin)

    if not off_margin <= -OFF_BELOW_DB:
        raise WaveformError(f"off windows reach {off_margin:.1f} dB of the final gain, so the run never showed the receiver off")
    wake = later(times)
    if wake is None:
        raise WaveformError(f"gain of I or Q not settled within 1 dB over the last {HOLD_WINDOWS} windows of the run")
    common.emit("wake_ns", 1e9 * wake)

    devices = common.devices()
    peaks = {}
    for run, path in (("falling run", "fall_full.raw"), ("waking run", "rise_full.raw")):
        waves = common.waveform(path)
        (device, highest), _, _, _ = headroom.summary(waves, devices)
        vce, _ = headroom.terminal_voltages(waves, [row for row in devices if row[0] == device])[device]
        moment = time_axis(waves, path)[int(np.argmax(vce))]
        peaks[f"{device}, {1e9 * moment:.2f} ns into the {run}"] = highest
    where, highest = headroom.worst(peaks, max)
    common.emit("vce_max_v", highest)
    for where_run, value in sorted(peaks.items()):
        common.note(f"highest vce {value:.3f} V at {where_run}")


if __name__ == "__main__":
    common.guarded(main)
