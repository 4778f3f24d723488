"""Wake-up time from a run that turns the receiver off and on again.

usage: python3 -m measure.wake
"""

import numpy as np

from . import chain, common, edges, spectrum
from .raw import WaveformError, time_axis, vector

WINDOW = 4e-9
STEP = chain.STEP
FINAL_WINDOW = (20e-9, 24e-9)
OFF_SETTLE = 8e-9
AFTER_RISE = 108e-9
SETTLED_DB = 1.0
OFF_BELOW_DB = 20.0


def window_gain(time, i_out, start, tone=250e6):
    samples = spectrum.window(time, i_out, start, WINDOW, STEP)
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
    """Time from the rise to the end of the first window after which every window stays settled."""
    settled = [abs(gain - final_gain) <= SETTLED_DB for gain in gains]
    if not settled or not settled[-1]:
        return None
    first = len(settled) - 1
    while first > 0 and settled[first - 1]:
        first -= 1
    return window_starts[first] + WINDOW - rise


def enable_edges(time, enable, level):
    """The falling then rising enable edge of the run."""
    fall = edges.single(time, enable, level, rising=False)
    rise = edges.single(time, enable, level, rising=True)
    if rise <= fall:
        raise WaveformError("enable rises before it falls")
    return fall, rise


def main():
    reference = common.waveform("ref.raw")
    reference_time = time_axis(reference, "ref.raw")
    final_gain = window_gain(reference_time, differential(reference, "v(bbip)", "v(bbin)"), FINAL_WINDOW[0])
    common.emit("final_gain_db", final_gain)

    waves = common.waveform("wave.raw")
    time = time_axis(waves, "wave.raw")
    enable = np.real(vector(waves, "v(en)"))
    level = 0.5 * common.supply_volts()
    fall, rise = enable_edges(time, enable, level)
    i_out = differential(waves, "v(bbip)", "v(bbin)")

    off_starts = np.arange(grid_start(fall + OFF_SETTLE), rise - WINDOW + STEP / 2, WINDOW)
    if off_starts.size == 0:
        raise WaveformError("no whole off window between the enable edges")
    off_gains = [window_gain(time, i_out, start) for start in off_starts]
    off_gain = max(off_gains)
    common.emit("off_gain_db", off_gain - final_gain)

    on_starts = np.arange(grid_start(rise), rise + AFTER_RISE - WINDOW + STEP / 2, WINDOW)
    on_gains = [window_gain(time, i_out, start) for start in on_starts]
    for start, gain in zip(on_starts, on_gains):
        common.note(f"window from {1e9 * (start - rise):6.1f} ns: {gain - final_gain:+7.2f} dB")

    if off_gain > final_gain - OFF_BELOW_DB:
        raise WaveformError(f"off windows reach {off_gain - final_gain:.1f} dB of the final gain, so the run never showed the receiver off")
    wake = wake_time(list(on_starts), on_gains, final_gain, rise)
    if wake is None:
        raise WaveformError("gain not within 1 dB of its final value at the end of the run")
    common.emit("wake_ns", 1e9 * wake)

    full = common.waveform("full.raw")
    chain.print_headroom(full, on_state=False)


if __name__ == "__main__":
    common.guarded(main)
