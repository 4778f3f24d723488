"""Coherent complex spectra of I + jQ and the figures taken from them."""

import numpy as np

from .raw import WaveformError


def window(time, values, start, length, step):
    """Samples of a uniformly stepped waveform over [start, start + length)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    count = int(round(length / step))
    if count < 8 or abs(count * step - length) > 1e-6 * step:
        raise WaveformError(f"window of {length:g} s is not a whole number of {step:g}-s steps")
    if time.size != values.size:
        raise WaveformError("time and value vectors differ in length")
    if not np.all(np.isfinite(values)):
        raise WaveformError("waveform holds values that are not finite")

    first = int(np.searchsorted(time, start - 0.01 * step))
    if first + count > time.size or abs(time[first] - start) > 0.01 * step:
        raise WaveformError(f"waveform does not cover {start:g} s to {start + length:g} s")
    spacing = np.diff(time[first:first + count])
    if np.any(np.abs(spacing - step) > 1e-3 * step):
        raise WaveformError(f"waveform is not uniformly stepped at {step:g} s in the window")
    return values[first:first + count]


def complex_spectrum(i_samples, q_samples, step):
    """Frequencies and complex line amplitudes of I + jQ."""
    i_samples = np.asarray(i_samples, dtype=float)
    q_samples = np.asarray(q_samples, dtype=float)
    if i_samples.shape != q_samples.shape or i_samples.size < 8:
        raise WaveformError("I and Q windows differ or are too short")
    signal = i_samples + 1j * q_samples
    lines = np.fft.fft(signal) / signal.size
    frequencies = np.fft.fftfreq(signal.size, step)
    return frequencies, lines


def line(frequencies, lines, frequency):
    """The complex line at a frequency, which must fall on a bin."""
    resolution = abs(frequencies[1] - frequencies[0])
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1e-6 * resolution:
        raise WaveformError(f"{frequency:g} Hz is not coherent with the window")
    return lines[index]


def real_amplitude(samples, step, frequency):
    """Peak amplitude of one real signal at a coherent frequency."""
    samples = np.asarray(samples, dtype=float)
    frequencies = np.fft.fftfreq(samples.size, step)
    lines = np.fft.fft(samples) / samples.size
    return 2.0 * abs(line(frequencies, lines, frequency))


def suppression_db(frequencies, lines, tone):
    """Wanted line at +tone over the replica at -tone, in dB."""
    wanted = abs(line(frequencies, lines, tone))
    replica = abs(line(frequencies, lines, -tone))
    if wanted == 0.0:
        raise WaveformError("no wanted tone in the spectrum")
    if replica == 0.0:
        return float("inf")
    return 20.0 * np.log10(wanted / replica)


def strongest_mhz(frequencies, lines, span=2e9):
    """Frequency of the strongest line within the span, DC excluded."""
    near = (np.abs(frequencies) <= span) & (frequencies != 0.0)
    if not np.any(near):
        raise WaveformError("no bins within the span")
    candidates = np.flatnonzero(near)
    best = candidates[np.argmax(np.abs(lines[candidates]))]
    return frequencies[best] / 1e6


def floor_line(frequencies, lines, tone, span=2e9):
    """Level in dB relative to the replica, and frequency, of the largest line within the span other than DC, the tone and its replica."""
    resolution = abs(frequencies[1] - frequencies[0])
    used = np.zeros(frequencies.shape, dtype=bool)
    for frequency in (0.0, tone, -tone):
        used |= np.abs(frequencies - frequency) < 0.5 * resolution
    spare = np.flatnonzero((np.abs(frequencies) <= span) & ~used)
    if spare.size == 0:
        raise WaveformError("no unused bins within the span")
    replica = abs(line(frequencies, lines, -tone))
    index = spare[np.argmax(np.abs(lines[spare]))]
    largest = abs(lines[index])
    if replica == 0.0:
        level = float("-inf") if largest == 0.0 else float("inf")
    elif largest == 0.0:
        level = float("-inf")
    else:
        level = 20.0 * np.log10(largest / replica)
    return level, float(frequencies[index])


def floor_db(frequencies, lines, tone, span=2e9):
    return floor_line(frequencies, lines, tone, span)[0]


def image_ratio_db(gain_error, phase_error_rad):
    """Suppression of a path whose Q has a relative gain and phase error."""
    gain = 1.0 + gain_error
    wanted = 1.0 + 2.0 * gain * np.cos(phase_error_rad) + gain * gain
    replica = 1.0 - 2.0 * gain * np.cos(phase_error_rad) + gain * gain
    return 10.0 * np.log10(wanted / replica)
