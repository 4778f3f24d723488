import os

import numpy as np
import pytest

import rawfile
from measure import startup
from measure.raw import WaveformError

DEVICES = [("xrx.xa.xq1", "c1", "b1", "0")]


def test_ratio_furthest_from_one_in_either_order():
    assert startup.furthest_ratio([0.66, 1.0], 1.0) == pytest.approx(0.66)
    assert startup.furthest_ratio([1.0, 0.66], 1.0) == pytest.approx(0.66)
    assert startup.furthest_ratio([1.2e-3, 0.9e-3], 1e-3) == pytest.approx(1.2)
    assert startup.furthest_ratio([0.9e-3, 1.2e-3], 1e-3) == pytest.approx(1.2)
    assert startup.furthest_ratio([0.8e-3, 1.2e-3], 1e-3) == pytest.approx(0.8)


def test_ratio_refuses_a_dead_reference_or_current():
    with pytest.raises(WaveformError):
        startup.furthest_ratio([1e-3, 1e-3], 0.0)
    with pytest.raises(WaveformError):
        startup.furthest_ratio([0.0, 1e-3], 1e-3)


def test_mean_over_a_known_step():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    assert startup.mean_over(time, values, (0.0, 2.0)) == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(WaveformError):
        startup.mean_over(time, values, (2.0, 4.0))


def supply_current(time, first=32e-3, second=32e-3, kick=49e-3, reference=32e-3):
    current = np.full(time.size, 4.5e-6)
    current[(time > 10e-6) & (time <= 12.02e-6)] = first
    current[(time > 14e-6) & (time < 16.2e-6)] = second
    current[(time >= 16.2e-6) & (time < 16.8e-6)] = kick
    current[time >= 16.8e-6] = reference
    return current


def write_run(folder, collector=1.2, low_collector=1.2, ramp=50e-6, enable_at=52e-6, low_end=55e-6, **currents):
    time = np.concatenate([np.arange(0.0, 19.1e-6, 20e-9), [19.1e-6]])
    rawfile.write(os.path.join(folder, "wave.raw"), {
        "time": time, "v(en)": np.full(time.size, 2.5), "v(vcc)": np.full(time.size, 2.5),
        "i(vcc)": -supply_current(time, **currents),
        "v(c1)": np.full(time.size, collector), "v(b1)": np.full(time.size, 0.8)})
    write_low_run(folder, low_collector, ramp, enable_at, low_end)


def write_low_run(folder, collector, ramp, enable_at, end):
    """The second run: supply ramp to 2.5 V, enable held low until enable_at, a peak of collector at the ramp's end."""
    time = np.concatenate([np.arange(0.0, end, 100e-9), [end - 1e-12]])
    vcc = 2.5 * np.clip(time / ramp, 0.0, 1.0)
    enable = np.where(time < enable_at, 0.0, 2.5)
    current = np.where(time < enable_at, 4.5e-6, 32e-3)
    rawfile.write(os.path.join(folder, "wave_low.raw"), {
        "time": time, "v(en)": enable, "v(vcc)": vcc, "i(vcc)": -current,
        "v(c1)": np.where(np.abs(time - ramp) < 1e-7, collector, 1.2), "v(b1)": np.full(time.size, 0.8)})


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setattr(startup.common, "devices", lambda waves: DEVICES)
    return str(tmp_path)


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"no {name} printed")


def test_a_started_receiver_reads_one(run_folder, capsys):
    write_run(run_folder)
    startup.main()
    assert figure(capsys.readouterr().out, "icc_ratio") == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(21e-3, 32e-3), (32e-3, 21e-3)])
def test_a_partial_start_reads_its_fraction(run_folder, capsys, first, second):
    write_run(run_folder, first=first, second=second)
    startup.main()
    assert figure(capsys.readouterr().out, "icc_ratio") == pytest.approx(21 / 32, abs=1e-3)


def test_a_kick_that_does_not_lift_the_current_fails(run_folder):
    write_run(run_folder, kick=30e-3)
    with pytest.raises(WaveformError):
        startup.main()


def test_a_missing_or_short_run_fails(run_folder):
    with pytest.raises(WaveformError):
        startup.main()
    time = np.arange(0.0, 17e-6, 20e-9)
    rawfile.write(os.path.join(run_folder, "wave.raw"), {
        "time": time, "i(vcc)": -supply_current(time), "v(c1)": np.ones(time.size), "v(b1)": np.ones(time.size)})
    with pytest.raises(WaveformError):
        startup.main()


@pytest.mark.parametrize("collector, low_collector, highest", [(1.6, 1.3, 1.6), (1.3, 1.6, 1.6)])
def test_the_highest_vce_of_either_run_is_the_figure(run_folder, capsys, collector, low_collector, highest):
    write_run(run_folder, collector=collector, low_collector=low_collector)
    startup.main()
    out = capsys.readouterr().out
    assert figure(out, "vce_max_v") == pytest.approx(highest)
    assert figure(out, "vce_max_following_v") == pytest.approx(collector)
    assert figure(out, "vce_max_held_low_v") == pytest.approx(low_collector)
    assert figure(out, "icc_held_low_ma") == pytest.approx(32.0)


@pytest.mark.parametrize("change", [
    {"enable_at": 30e-6},   # enable raised during the ramp
    {"enable_at": 60e-6},   # enable never raised
    {"ramp": 10e-6},        # a 10-us ramp, not the rated 50 us
    {"low_end": 53e-6},     # run stopped before the enable edge has settled
])
def test_a_second_run_that_is_not_the_enable_low_power_up_fails(run_folder, change):
    write_run(run_folder, **change)
    with pytest.raises(WaveformError):
        startup.main()


def test_a_missing_second_run_fails(run_folder):
    write_run(run_folder)
    os.remove(os.path.join(run_folder, "wave_low.raw"))
    with pytest.raises(WaveformError):
        startup.main()
