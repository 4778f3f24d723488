"""Lowest real part of the impedance at the mixer quad bases, over injection modes and frequency.

usage: python3 -m measure.lopath
"""

import itertools
import os

import numpy as np

from . import common
from .raw import WaveformError, read, vector

DRIVEN_OHM = 1e-3

# test source and the quad-base net it drives, in the deck's order
NETS = [
    ("irip", "xrx.xcore.xmixi.lo_p"),
    ("irin", "xrx.xcore.xmixi.lo_n"),
    ("irqp", "xrx.xcore.xmixq.lo_p"),
    ("irqn", "xrx.xcore.xmixq.lo_n"),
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


def main():
    folder = common.run_folder()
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
