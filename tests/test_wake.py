import os
import shutil

import numpy as np
import pytest

import rawfile
from measure import edges, wake
from measure.raw import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 1e-12
SUPPLY = 2.5
AMPLITUDE = 10e-3
DEVICES = [("xrx.xa.xq1", "c1", "b1", "0"), ("xrx.xb.xq1", "c2", "b2", "0")]


def enable(fall=2e-9, rise=26e-9, step=1e-12, stop=40e-9, high=2.5):
    time = np.arange(0.0, stop, step)
    level = np.full(time.size, high)
    level[(time >= fall) & (time < rise)] = 0.0
    return time, level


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


def test_one_settled_window_at_the_end_is_not_enough():
    starts = [26e-9 + 4e-9 * index for index in range(4)]
    assert wake.wake_time(starts, [0.0, 5.0, 9.0, 12.0], 12.0, 26e-9) is None
    assert wake.wake_time(starts, [0.0, 5.0, 12.0, 12.0], 12.0, 26e-9) == pytest.approx(12e-9)


def test_the_later_output_sets_the_wake_time():
    assert wake.later([8e-9, 12e-9]) == pytest.approx(12e-9)
    assert wake.later([12e-9, 8e-9]) == pytest.approx(12e-9)
    assert wake.later([8e-9, None]) is None
    assert wake.later([None, 8e-9]) is None
    assert wake.later([]) is None


def test_window_gain_reads_a_known_amplitude():
    time = np.arange(0.0, 8e-9, 1e-12)
    signal = 10e-3 * np.cos(2 * np.pi * 250e6 * time)
    expected = 20 * np.log10(10e-3 / 3.1623e-3)
    assert wake.window_gain(time, signal, 4e-9) == pytest.approx(expected, abs=0.01)
    assert wake.window_gain(time, 2 * signal, 4e-9) == pytest.approx(expected + 6.02, abs=0.01)


def burst(time, start, phase):
    """Baseband output that is off before start and at full amplitude after it."""
    envelope = np.where(time >= start, AMPLITUDE, 1e-7 * AMPLITUDE)
    return envelope * np.cos(2 * np.pi * 250e6 * time + phase)


RISE = 4.05e-9
FALL = 28.15e-9


def write_runs(folder, i_wakes, q_wakes, off_leak=0.0, vce=(1.2, 1.3), fall=FALL, stop=34.2e-9, drift=0.0):
    """The wake run as the deck writes it, with I and Q settling after given delays."""
    time = np.arange(0.0, stop, STEP)
    enable = np.interp(time, [RISE - 50e-12, RISE + 50e-12, fall - 50e-12, fall + 50e-12], [0.0, SUPPLY, SUPPLY, 0.0])
    growth = 10 ** (drift * np.clip(time - RISE, 0.0, None) / 4e-9 / 20)
    i_out = growth * burst(time, RISE + i_wakes, 0.0) + off_leak * np.cos(2 * np.pi * 250e6 * time)
    q_out = burst(time, RISE + q_wakes, -np.pi / 2)
    rawfile.write(os.path.join(folder, "wake.raw"), {
        "time": time, "v(bbip)": i_out / 2, "v(bbin)": -i_out / 2,
        "v(bbqp)": q_out / 2, "v(bbqn)": -q_out / 2, "v(en)": enable})

    # first device peaks asleep, second after enable falls
    first = np.where(time < 2e-9, vce[0], 1.0)
    second = np.where(time > fall + 1e-9, vce[1], 1.0)
    rawfile.write(os.path.join(folder, "wake_full.raw"), {
        "time": time, "v(c1)": first, "v(b1)": np.full(time.size, 0.8),
        "v(c2)": second, "v(b2)": np.full(time.size, 0.8)})


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setattr(wake.common, "devices", lambda waves: DEVICES)
    return tmp_path


def figures(text):
    result = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("note"):
            name, value = line.split(" = ")
            result[name] = float(value)
    return result


@pytest.mark.parametrize("i_wakes, q_wakes", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_wake_reads_the_later_output(run_folder, capsys, i_wakes, q_wakes):
    write_runs(str(run_folder), i_wakes, q_wakes)
    wake.main()
    result = figures(capsys.readouterr().out)
    assert result["wake_ns"] == pytest.approx(12.0, abs=1e-3)
    assert result["final_gain_i_db"] == pytest.approx(20 * np.log10(AMPLITUDE / 3.1623e-3), abs=0.01)
    assert result["off_gain_db"] < -100


def test_headroom_covers_sleep_and_both_edges(run_folder, capsys):
    write_runs(str(run_folder), 6e-9, 6e-9, vce=(1.45, 1.3))
    wake.main()
    out = capsys.readouterr().out
    assert figures(out)["vce_max_v"] == pytest.approx(1.45)
    assert "asleep" in out
    write_runs(str(run_folder), 6e-9, 6e-9, vce=(1.3, 1.45))
    wake.main()
    out = capsys.readouterr().out
    assert figures(out)["vce_max_v"] == pytest.approx(1.45)
    assert "after enable falls" in out


def test_a_receiver_that_wakes_after_the_windows_fails(run_folder):
    write_runs(str(run_folder), 6e-9, 18e-9)
    with pytest.raises(WaveformError):
        wake.main()


def test_a_gain_still_moving_at_the_end_fails(run_folder):
    write_runs(str(run_folder), 6e-9, 6e-9, drift=0.3)
    with pytest.raises(WaveformError):
        wake.main()
    write_runs(str(run_folder), 6e-9, 6e-9, drift=0.1)
    wake.main()


def test_the_final_gain_needs_two_agreeing_windows():
    assert wake.final_gain([0.0, 12.0, 12.1]) == pytest.approx(12.1)
    assert wake.final_gain([0.0, 12.1, 12.0]) == pytest.approx(12.0)
    assert wake.final_gain([0.0, 11.5, 12.0]) is None
    assert wake.final_gain([0.0, 12.5, 12.0]) is None
    assert wake.final_gain([12.0]) is None
    assert wake.final_gain([float("-inf"), float("-inf")]) is None


def test_an_enable_that_falls_inside_the_windows_fails(run_folder):
    write_runs(str(run_folder), 6e-9, 6e-9, fall=20e-9, stop=30e-9)
    with pytest.raises(WaveformError):
        wake.main()


def test_a_run_that_stops_soon_after_the_fall_fails(run_folder):
    write_runs(str(run_folder), 6e-9, 6e-9, stop=31e-9)
    with pytest.raises(WaveformError):
        wake.main()


def test_a_receiver_that_is_never_off_fails(run_folder):
    write_runs(str(run_folder), 6e-9, 6e-9, off_leak=AMPLITUDE)
    with pytest.raises(WaveformError):
        wake.main()


def test_a_dead_receiver_fails(run_folder):
    write_runs(str(run_folder), 6e-9, 6e-9)
    time = np.arange(0.0, 34.2e-9, STEP)
    flat = np.zeros(time.size)
    enable = np.interp(time, [RISE - 50e-12, RISE + 50e-12, FALL - 50e-12, FALL + 50e-12], [0.0, SUPPLY, SUPPLY, 0.0])
    rawfile.write(os.path.join(str(run_folder), "wake.raw"), {
        "time": time, "v(bbip)": flat, "v(bbin)": flat, "v(bbqp)": flat, "v(bbqn)": flat, "v(en)": enable})
    with pytest.raises(WaveformError):
        wake.main()


@pytest.mark.parametrize("name", ["wake.raw", "wake_full.raw"])
def test_a_missing_run_fails(run_folder, name):
    write_runs(str(run_folder), 6e-9, 6e-9)
    os.remove(os.path.join(str(run_folder), name))
    with pytest.raises(WaveformError):
        wake.main()


def test_a_garbled_run_fails(run_folder):
    write_runs(str(run_folder), 6e-9, 6e-9)
    shutil.copy(os.path.join(CASES, "garbled.case"), os.path.join(str(run_folder), "wake.raw"))
    with pytest.raises(WaveformError):
        wake.main()


def test_a_failed_measurement_exits_non_zero(run_folder):
    with pytest.raises(SystemExit) as stop:
        wake.common.guarded(wake.main)
    assert stop.value.code == 1
