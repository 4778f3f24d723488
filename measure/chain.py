"""Figures of a chain run: suppression, gain, tone, floor, baseband dc, power and headroom.

usage: python3 -m measure.chain [--start S] [--length S] [--tone HZ] [--lo-at-if]
"""

import argparse

import numpy as np

from . import common, headroom, spectrum
from .raw import WaveformError, time_axis, vector

INCIDENT = 3.1623e-3
STEP = 1e-12
START = 4e-9
LENGTH = 16e-9
LO = 30e9
IF_NODES = {"I": ("v(xrx.if_ip)", "v(xrx.if_in)"), "Q": ("v(xrx.if_qp)", "v(xrx.if_qn)")}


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


def dc_figures(i_window, q_window):
    """Mean of each differential output over the window, and the larger magnitude, in mV."""
    i_window = np.asarray(i_window, dtype=float)
    q_window = np.asarray(q_window, dtype=float)
    if i_window.size == 0 or i_window.shape != q_window.shape:
        raise WaveformError("I and Q windows are empty or differ in length")
    if not (np.all(np.isfinite(i_window)) and np.all(np.isfinite(q_window))):
        raise WaveformError("baseband window holds values that are not finite")
    i_dc = 1e3 * float(np.mean(i_window))
    q_dc = 1e3 * float(np.mean(q_window))
    return {"bb_dc_i_mv": i_dc, "bb_dc_q_mv": q_dc, "bb_dc_mv": max(abs(i_dc), abs(q_dc))}


def lo_at_if(waves, start, length, frequency=LO):
    """Peak LO amplitude at each IF node pair, differential and at each node alone, in mV."""
    time = time_axis(waves)
    levels = {}
    for path, (positive, negative) in IF_NODES.items():
        p_side = spectrum.window(time, np.real(vector(waves, positive)), start, length, STEP)
        n_side = spectrum.window(time, np.real(vector(waves, negative)), start, length, STEP)
        levels[path] = tuple(1e3 * spectrum.real_amplitude(samples, STEP, frequency)
                             for samples in (p_side - n_side, p_side, n_side))
    return levels


def print_headroom(waves, mask=None):
    (device, highest), (low_device, lowest), (vbc_device, vbc), blocks = \
        headroom.summary(waves, common.devices(waves), mask)
    common.emit("vce_max_v", highest)
    common.note(f"highest vce {highest:.3f} V at {device}")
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
    parser.add_argument("--lo-at-if", action="store_true")
    arguments = parser.parse_args()

    waves = common.waveform()
    i_window, q_window = baseband(waves, arguments.start, arguments.length)
    for name, value in tone_figures(i_window, q_window, arguments.tone, INCIDENT).items():
        common.emit(name, value)
    frequencies, lines = spectrum.complex_spectrum(i_window, q_window, STEP)
    level, frequency = spectrum.floor_line(frequencies, lines, arguments.tone)
    common.note(f"largest other line {level:.1f} dB from the replica at {frequency / 1e6:+.1f} MHz")
    for name, value in dc_figures(i_window, q_window).items():
        common.emit(name, value)
    if arguments.lo_at_if:
        for path, (differential, positive, negative) in lo_at_if(waves, arguments.start, arguments.length).items():
            common.note(f"30-GHz lo at the {path} if nodes {differential:.2f} mV differential, "
                        f"{positive:.2f} and {negative:.2f} mV at p and n")

    time = time_axis(waves)
    inside = (time >= arguments.start - 0.5 * STEP) & (time < arguments.start + arguments.length)
    current = -np.real(vector(waves, "i(vcc)"))[inside]
    common.emit("power_mw", 1e3 * common.supply_volts() * float(np.mean(current)))
    print_headroom(waves, inside)


if __name__ == "__main__":
    common.guarded(main)
