"""Lowest real part of the impedance at the mixer quad bases, over injection modes and frequency.

usage: python3 -m measure.lopath
"""

import itertools
import os

import numpy as np

from . import common
from .raw import WaveformError, read, vector

DRIVEN_OHM = 1e-3
KICK_SPAN = (0.5e-6, 0.7e-6)
STARTED_SPAN = (1.5e-6, 2.0e-6)
STARTED_TOLERANCE = 0.01

# test source and the quad-base net it drives, in the deck's order
NETS = [
    ("irip", "xrx.xcore.xmixi_lo_p"),
    ("irin", "xrx.xcore.xmixi_lo_n"),
    ("irqp", "xrx.xcore.xmixq_lo_p"),
    ("irqn", "xrx.xcore.xmixq_lo_n"),
    ("iiip", "xrx.xifi.lo_p"),
    ("iiin", "xrx.xifi.lo_n"),
    ("iiqp", "xrx.xifq.lo_p"),
    ("iiqn", "xrx.xifq.lo_n"),
]


def impedance_matrix(columns, nets):
    """Frequencies and Z[k, j, f], the voltage at net j for a unit current into net k."""
    frequencies = None
    rows = []
    for waves in columns:
        frequency = np.real(vector(waves, "frequency"))
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
            raise WaveformError("frequency does not rise strictly")
        if frequencies is None:
            frequencies = frequency
        elif frequency.shape != frequencies.shape or np.any(frequency != frequencies):
            raise WaveformError("the injections were swept over different frequencies")
        row = [np.asarray(vector(waves, f"v({net})"), dtype=complex) for net in nets]
        rows.append(row)
    if len(rows) != len(nets):
        raise WaveformError(f"{len(rows)} injections for {len(nets)} nets")
    matrix = np.array(rows)

    # a test source on a misspelt net floats on gmin and leaves its own net untouched
    for index, net in enumerate(nets):
        if np.min(np.abs(matrix[index, index])) < DRIVEN_OHM:
            raise WaveformError(f"the test current meant for {net} does not reach it")
    return frequencies, matrix


def modes():
    """(name, signs) of every drive pattern, each net alone first."""
    result = []
    for index, (_, net) in enumerate(NETS):
        signs = np.zeros(len(NETS))
        signs[index] = 1.0
        result.append((f"{net} alone", signs))
    for pins, quadrature, stages in itertools.product((1, -1), repeat=3):
        signs = np.array([1, pins, quadrature, quadrature * pins,
                          stages, stages * pins, stages * quadrature, stages * quadrature * pins], dtype=float)
        name = ", ".join([
            "common" if pins > 0 else "differential",
            "I/Q alike" if quadrature > 0 else "I/Q opposed",
            "RF/IF alike" if stages > 0 else "RF/IF opposed",
        ])
        result.append((name, signs))
    return result


def active_resistance(matrix, signs):
    """Re(V/I) at every driven net for one drive pattern, as [net, frequency]; undriven nets are nan."""
    voltages = np.einsum("k,kjf->jf", signs, matrix)
    result = np.full(voltages.shape, np.nan)
    driven = signs != 0
    result[driven] = np.real(voltages[driven] / signs[driven, None])
    return result


def lowest(frequencies, matrix, nets, patterns):
    """The lowest resistance with its mode, net and frequency; ties go to the first found."""
    best = None
    per_net = {}
    for name, signs in patterns:
        resistance = active_resistance(matrix, signs)
        if np.all(np.isnan(resistance)):
            raise WaveformError(f"mode {name} drives no net")
        for index, net in enumerate(nets):
            if np.all(np.isnan(resistance[index])):
                continue
            point = int(np.nanargmin(resistance[index]))
            value = float(resistance[index, point])
            found = (value, name, net, float(frequencies[point]))
            if best is None or value < best[0]:
                best = found
            if net not in per_net or value < per_net[net][0]:
                per_net[net] = found
    return best, per_net


def span_mean(time, values, span):
    inside = (time >= span[0]) & (time <= span[1])
    if time[0] > span[0] or time[-1] < span[1] or not np.any(inside):
        raise WaveformError(f"the check run does not cover {span[0]:g} s to {span[1]:g} s")
    return float(np.mean(values[inside]))


def check_started(operating_current, time, current):
    """The operating-point supply current must match the end of the run that kicks the reference."""
    started = span_mean(time, current, STARTED_SPAN)
    if span_mean(time, current, KICK_SPAN) <= started * (1.0 + STARTED_TOLERANCE):
        raise WaveformError("the kick did not lift the supply current, so the started state is not known")
    if started <= 0.0 or abs(operating_current / started - 1.0) > STARTED_TOLERANCE:
        raise WaveformError(f"operating point draws {1e3 * operating_current:.4g} mA where the started state draws {1e3 * started:.4g} mA")
    return started


def main():
    folder = common.run_folder()
    operating = read(os.path.join(folder, "op.raw"))
    check = read(os.path.join(folder, "started.raw"))
    operating_current = -float(np.real(vector(operating, "i(vcc)"))[0])
    started = check_started(operating_current, np.real(vector(check, "time")), -np.real(vector(check, "i(vcc)")))
    common.emit("icc_op_ma", 1e3 * operating_current)
    common.emit("icc_started_ma", 1e3 * started)

    columns = [read(os.path.join(folder, source)) for source, _ in NETS]
    nets = [net for _, net in NETS]
    frequencies, matrix = impedance_matrix(columns, nets)
    (value, mode, net, frequency), per_net = lowest(frequencies, matrix, nets, modes())
    common.emit("re_min_ohm", value)
    common.note(f"lowest {value:.2f} ohm at {net}, {mode}, {frequency / 1e9:.1f} GHz")
    for name in nets:
        low, low_mode, _, low_frequency = per_net[name]
        common.note(f"{name}: {low:.2f} ohm, {low_mode}, {low_frequency / 1e9:.1f} GHz")


if __name__ == "__main__":
    common.guarded(main)
