import os

import numpy as np
import pytest

import rawfile
from measure import lopath
from measure.raw import WaveformError

FREQUENCIES = np.array([1e9, 100e9, 200e9, 300e9])


def pair(own, coupled):
    """Two nets with equal own impedance and a mutual term, as Z[k, j, f]."""
    own = np.asarray(own, dtype=complex)
    coupled = np.asarray(coupled, dtype=complex)
    return np.array([[own, coupled], [coupled, own]])


def test_alike_and_opposed_drives_add_and_subtract_the_coupling():
    matrix = pair([30, 20, 10, 20], [5, 8, 15, 5])
    alike = lopath.active_resistance(matrix, np.array([1.0, 1.0]))
    opposed = lopath.active_resistance(matrix, np.array([1.0, -1.0]))
    assert alike[0] == pytest.approx([35, 28, 25, 25])
    assert opposed[1] == pytest.approx([25, 12, -5, 15])


def test_an_undriven_net_is_not_read():
    matrix = pair([30, 20, 10, 20], [5, 8, 15, 5])
    alone = lopath.active_resistance(matrix, np.array([1.0, 0.0]))
    assert alone[0] == pytest.approx([30, 20, 10, 20])
    assert np.all(np.isnan(alone[1]))


def test_lowest_finds_value_mode_net_and_frequency():
    matrix = pair([30, 20, 10, 20], [5, 8, 15, 5])
    patterns = [("alike", np.array([1.0, 1.0])), ("opposed", np.array([1.0, -1.0]))]
    (value, mode, net, frequency), per_net = lopath.lowest(FREQUENCIES, matrix, ["a", "b"], patterns)
    assert (value, mode, frequency) == (pytest.approx(-5), "opposed", 200e9)
    assert per_net["a"][0] == pytest.approx(-5)
    assert per_net["b"][0] == pytest.approx(-5)


def test_lowest_does_not_depend_on_the_order_of_modes_or_nets():
    matrix = np.array([[[40, 30], [1, 2]], [[1, 2], [25, 35]]], dtype=complex)
    patterns = [("alike", np.array([1.0, 1.0])), ("first", np.array([1.0, 0.0])), ("second", np.array([0.0, 1.0]))]
    forward = lopath.lowest(FREQUENCIES[:2], matrix, ["a", "b"], patterns)[0]
    swapped = lopath.lowest(FREQUENCIES[:2], matrix[::-1, ::-1], ["b", "a"], patterns[::-1])[0]
    assert forward[0] == pytest.approx(25)
    assert swapped[0] == pytest.approx(25)
    assert forward[2] == swapped[2] == "b"


def test_the_modes_cover_every_sign_pattern_of_the_mixers():
    patterns = lopath.modes()
    assert len(patterns) == 16
    assert len({name for name, _ in patterns}) == 16
    signs = {name: values for name, values in patterns}
    assert list(signs["common, I/Q alike, RF/IF alike"]) == [1] * 8
    assert list(signs["differential, I/Q alike, RF/IF alike"]) == [1, -1] * 4
    assert list(signs["common, I/Q opposed, RF/IF alike"]) == [1, 1, -1, -1, 1, 1, -1, -1]
    assert list(signs["common, I/Q alike, RF/IF opposed"]) == [1, 1, 1, 1, -1, -1, -1, -1]


def write_columns(folder, matrix, frequencies=FREQUENCIES):
    for (source, _), row in zip(lopath.NETS, matrix):
        vectors = {"frequency": frequencies.astype(complex)}
        for (_, net), column in zip(lopath.NETS, row):
            vectors[f"v({net})"] = column
        rawfile.write(os.path.join(folder, source), vectors)


def uncoupled(resistance):
    size = len(lopath.NETS)
    matrix = np.zeros((size, size, FREQUENCIES.size), dtype=complex)
    for index in range(size):
        matrix[index, index] = resistance + 1j * FREQUENCIES / 1e9
    return matrix


def write_checks(folder):
    rawfile.write(os.path.join(folder, "op.raw"), {"i(vcc)": np.array([-32e-3])})
    time, current = check_run()
    rawfile.write(os.path.join(folder, "started.raw"), {"time": time, "i(vcc)": -current})


def test_main_reads_the_injections(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_checks(str(tmp_path))
    matrix = uncoupled(np.array([50.0, 40.0, 30.0, 45.0]))
    matrix[2, 2, 3] = -3.0
    write_columns(str(tmp_path), matrix)
    lopath.main()
    out = capsys.readouterr().out
    assert "re_min_ohm = -3" in out
    assert "xrx.xcore.xmixq_lo_p alone" in out


def test_a_missing_injection_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_checks(str(tmp_path))
    write_columns(str(tmp_path), uncoupled(np.full(4, 50.0)))
    os.remove(os.path.join(str(tmp_path), lopath.NETS[5][0]))
    with pytest.raises(WaveformError):
        lopath.main()


def test_a_garbled_injection_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_checks(str(tmp_path))
    write_columns(str(tmp_path), uncoupled(np.full(4, 50.0)))
    path = os.path.join(str(tmp_path), lopath.NETS[0][0])
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data.replace(b"No. Points: 4", b"No. Points: x4"))
    with pytest.raises(WaveformError):
        lopath.main()


def test_an_injection_that_misses_its_net_fails():
    reached = {"frequency": FREQUENCIES, "v(a)": np.full(4, 30 + 0j), "v(b)": np.full(4, 5 + 0j)}
    missed = {"frequency": FREQUENCIES, "v(a)": np.full(4, 5 + 0j), "v(b)": np.zeros(4, dtype=complex)}
    with pytest.raises(WaveformError):
        lopath.impedance_matrix([reached, missed], ["a", "b"])


def test_injections_on_different_sweeps_fail():
    same = {"frequency": FREQUENCIES, "v(a)": np.ones(4, dtype=complex)}
    other = {"frequency": FREQUENCIES * 1.01, "v(a)": np.ones(4, dtype=complex)}
    with pytest.raises(WaveformError):
        lopath.impedance_matrix([same, other], ["a"])
    with pytest.raises(WaveformError):
        lopath.impedance_matrix([same], ["a", "b"])


def check_run(before=32e-3, kicked=49e-3, after=32e-3):
    time = np.arange(0.0, 2.0e-6 + 1e-9, 20e-9)
    current = np.where(time < 0.2e-6, before, after)
    current[(time >= 0.21e-6) & (time <= 0.7e-6)] = kicked
    return time, current


def test_a_started_operating_point_passes():
    time, current = check_run()
    assert lopath.check_started(32e-3, time, current) == pytest.approx(32e-3)


def test_an_operating_point_off_the_started_state_fails():
    time, current = check_run(before=21e-3)
    with pytest.raises(WaveformError):
        lopath.check_started(21e-3, time, current)
    with pytest.raises(WaveformError):
        lopath.check_started(32.5e-3, time, current)


def test_a_kick_that_lifts_nothing_fails():
    time, current = check_run(kicked=32e-3)
    with pytest.raises(WaveformError):
        lopath.check_started(32e-3, time, current)
    with pytest.raises(WaveformError):
        lopath.check_started(32e-3, time[time < 1.6e-6], current[time < 1.6e-6])
