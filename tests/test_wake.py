import numpy as np
import pytest

from measure import edges, wake
from measure.raw import WaveformError


def enable(fall=2e-9, rise=26e-9, step=1e-12, stop=40e-9, high=2.5):
    time = np.arange(0.0, stop, step)
    level = np.full(time.size, high)
    level[(time >= fall) & (time < rise)] = 0.0
    return time, level


def test_swapped_edges_are_refused():
    time, level = enable()
    assert wake.enable_edges(time, level, 1.25) == (pytest.approx(2e-9, abs=1e-12), pytest.approx(26e-9, abs=1e-12))
    with pytest.raises(WaveformError):
        wake.enable_edges(time, 2.5 - level, 1.25)


def test_edges_are_found_in_their_own_direction():
    time, level = enable()
    assert edges.single(time, level, 1.25, rising=False) == pytest.approx(2e-9, abs=1e-12)
    assert edges.single(time, level, 1.25, rising=True) == pytest.approx(26e-9, abs=1e-12)


def test_a_missing_or_doubled_edge_fails():
    time, level = enable()
    with pytest.raises(WaveformError):
        edges.single(time, np.full(time.size, 2.5), 1.25)
    doubled = level.copy()
    doubled[(time >= 30e-9) & (time < 31e-9)] = 0.0
    with pytest.raises(WaveformError):
        edges.single(time, doubled, 1.25, rising=True)


def test_wake_time_counts_to_the_end_of_the_first_settled_window():
    starts = [26e-9 + 4e-9 * index for index in range(6)]
    gains = [-30.0, 8.0, 11.5, 12.2, 11.9, 12.0]
    assert wake.wake_time(starts, gains, 12.0, 26e-9) == pytest.approx(12e-9)


def test_a_late_dip_restarts_the_count():
    starts = [26e-9 + 4e-9 * index for index in range(6)]
    gains = [12.0, 12.0, 10.0, 12.0, 12.0, 12.0]
    assert wake.wake_time(starts, gains, 12.0, 26e-9) == pytest.approx(16e-9)


def test_an_unsettled_run_gives_no_time():
    starts = [26e-9 + 4e-9 * index for index in range(3)]
    assert wake.wake_time(starts, [0.0, 5.0, 9.0], 12.0, 26e-9) is None


def test_window_gain_reads_a_known_amplitude():
    time = np.arange(0.0, 8e-9, 1e-12)
    signal = 10e-3 * np.cos(2 * np.pi * 250e6 * time)
    expected = 20 * np.log10(10e-3 / 3.1623e-3)
    assert wake.window_gain(time, signal, 4e-9) == pytest.approx(expected, abs=0.01)
    assert wake.window_gain(time, 2 * signal, 4e-9) == pytest.approx(expected + 6.02, abs=0.01)
