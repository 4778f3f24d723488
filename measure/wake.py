"""Wake-up time after a long sleep, and headroom over both enable edges.

usage: python3 -m measure.wake
"""

import numpy as np

from . import chain, common, edges, headroom, spectrum
from .raw import WaveformError, time_axis, vector

WINDOW = 4e-9
STEP = chain.STEP
AFTER_RISE = 24e-9
AFTER_FALL = 6e-9
HOLD_WINDOWS = 2
SETTLED_DB = 1.0
FINAL_AGREE_DB = 0.2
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


def final_gain(gains):
    """The last window's gain, once the window before it agrees; None while the gain still moves."""
    if len(gains) < 2 or not all(np.isfinite(gains[-2:])):
        return None
    if abs(gains[-1] - gains[-2]) > FINAL_AGREE_DB:
        return None
    return gains[-1]


def later(times):
    """The later of the wake times, or None if any output never settled."""
    if not times or any(value is None for value in times):
        return None
    return max(times)


def main():
    waves = common.waveform("wake.raw")
    time = time_axis(waves, "wake.raw")
    enable = np.real(vector(waves, "v(en)"))
    level = 0.5 * common.supply_volts()
    rise = edges.single(time, enable, level, rising=True)
    fall = edges.single(time, enable, level, rising=False)
    if fall < rise + AFTER_RISE:
        raise WaveformError(f"enable falls {1e9 * (fall - rise):.2f} ns after it rises, inside the on windows")
    if time[-1] < fall + AFTER_FALL:
        raise WaveformError(f"the run ends {1e9 * (time[-1] - fall):.2f} ns after enable falls, too soon to watch the edge")

    off_starts = np.arange(grid_start(time[0]), rise - WINDOW + STEP / 2, WINDOW)
    if off_starts.size == 0:
        raise WaveformError("no whole off window before enable rises")
    on_starts = np.arange(grid_start(rise), rise + AFTER_RISE - WINDOW + STEP / 2, WINDOW)

    off_margin = float("-inf")
    times = []
    for name, (positive, negative) in OUTPUTS.items():
        output = differential(waves, positive, negative)
        gains = [window_gain(time, output, start) for start in on_starts]
        final = final_gain(gains)
        if final is None:
            raise WaveformError(f"{name} gain not steady over the last two windows before enable falls")
        common.emit(f"final_gain_{name.lower()}_db", final)
        off_gain = max(window_gain(time, output, start) for start in off_starts) - final
        off_margin = max(off_margin, off_gain)
        for start, gain in zip(on_starts, gains):
            common.note(f"{name} window from {1e9 * (start - rise):5.1f} ns: {gain - final:+7.2f} dB")
        times.append(wake_time(list(on_starts), gains, final, rise))
    common.emit("off_gain_db", off_margin)

    if not off_margin <= -OFF_BELOW_DB:
        raise WaveformError(f"off windows reach {off_margin:.1f} dB of the final gain, so the run never showed the receiver off")
    wake = later(times)
    if wake is None:
        raise WaveformError(f"gain of I or Q not settled within 1 dB over the last {HOLD_WINDOWS} windows of the run")
    common.emit("wake_ns", 1e9 * wake)

    full = common.waveform("wake_full.raw")
    devices = common.devices(full)
    (device, highest), _, _, _ = headroom.summary(full, devices)
    vce, _ = headroom.terminal_voltages(full, [row for row in devices if row[0] == device])[device]
    moment = time_axis(full, "wake_full.raw")[int(np.argmax(vce))]
    if moment < rise:
        phase = "asleep"
    elif moment < fall:
        phase = f"{1e9 * (moment - rise):.2f} ns after enable rises"
    else:
        phase = f"{1e9 * (moment - fall):.2f} ns after enable falls"
    common.emit("vce_max_v", highest)
    common.note(f"highest vce {highest:.3f} V at {device}, {phase}")


if __name__ == "__main__":
    common.guarded(main)
