"""Gain drop from -40 to -30 dBm input in one run with a step in level.

usage: python3 -m measure.compress
"""

import numpy as np

from . import chain, common, spectrum
from .raw import time_axis

WINDOW = 4e-9
LEVELS = ((4e-9, 3.1623e-3), (10e-9, 10.0e-3))


def main():
    waves = common.waveform()
    time = time_axis(waves)
    gains = []
    for start, incident in LEVELS:
        i_window, q_window = chain.baseband(waves, start, WINDOW)
        amplitude = spectrum.real_amplitude(i_window, chain.STEP, 250e6)
        gains.append(20.0 * np.log10(amplitude / incident))
    common.emit("gain_low_db", gains[0])
    common.emit("gain_high_db", gains[1])
    common.emit("drop_db", gains[0] - gains[1])
    if time[-1] < LEVELS[-1][0] + WINDOW - chain.STEP:
        common.note("run ends before the last window")


if __name__ == "__main__":
    common.guarded(main)
