"""Figures of a chain run: suppression, gain, tone, floor, power and headroom.

usage: python3 -m measure.chain [--start S] [--length S] [--tone HZ]
"""

import argparse

import numpy as np

from . import common, headroom, spectrum
from .raw import time_axis, vector

INCIDENT = 3.1623e-3
STEP = 1e-12
START = 4e-9
LENGTH = 16e-9


def baseband(waves, start, length):
    time = time_axis(waves)
    i_out = np.real(vector(waves, "v(bbip)") - vector(waves, "v(bbin)"))
    q_out = np.real(vector(waves, "v(bbqp)") - vector(waves, "v(bbqn)"))
    i_window = spectrum.window(time, i_out, start, length, STEP)
    q_window = spectrum.window(time, q_out, start, length, STEP)
    return i_window, q_window


def tone_figures(i_window, q_window, tone, incident):
    frequencies, lines = spectrum.complex_spectrum(i_window, q_window, STEP)
    return {
        "suppression_db": spectrum.suppression_db(frequencies, lines, tone),
        "gain_db": 20.0 * np.log10(spectrum.real_amplitude(i_window, STEP, tone) / incident),
        "tone_mhz": spectrum.strongest_mhz(frequencies, lines),
        "floor_db": spectrum.floor_db(frequencies, lines, tone),
    }


def print_headroom(waves, mask=None, on_state=True):
    (device, highest), (low_device, lowest), (vbc_device, vbc), blocks = \
        headroom.summary(waves, common.devices(waves), mask)
    common.emit("vce_max_v", highest)
    common.note(f"highest vce {highest:.3f} V at {device}")
    if not on_state:
        return
    common.emit("vce_min_v", lowest)
    common.note(f"lowest vce {lowest:.3f} V at {low_device}")
    common.emit("vbc_max_v", vbc)
    common.note(f"highest vbc {vbc:.3f} V at {vbc_device}")
    for block, ((low, low_value), (high, high_value)) in sorted(blocks.items()):
        name = block.rsplit(".", 1)[-1]
        common.note(f"{name}: lowest vce {low_value:.3f} V at {low}, highest vbc {high_value:.3f} V at {high}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, default=START)
    parser.add_argument("--length", type=float, default=LENGTH)
    parser.add_argument("--tone", type=float, default=250e6)
    arguments = parser.parse_args()

    waves = common.waveform()
    i_window, q_window = baseband(waves, arguments.start, arguments.length)
    for name, value in tone_figures(i_window, q_window, arguments.tone, INCIDENT).items():
        common.emit(name, value)
    frequencies, lines = spectrum.complex_spectrum(i_window, q_window, STEP)
    level, frequency = spectrum.floor_line(frequencies, lines, arguments.tone)
    common.note(f"largest other line {level:.1f} dB from the replica at {frequency / 1e6:+.1f} MHz")

    time = time_axis(waves)
    inside = (time >= arguments.start - 0.5 * STEP) & (time < arguments.start + arguments.length)
    current = -np.real(vector(waves, "i(vcc)"))[inside]
    common.emit("power_mw", 1e3 * common.supply_volts() * float(np.mean(current)))
    print_headroom(waves, inside)


if __name__ == "__main__":
    common.guarded(main)
