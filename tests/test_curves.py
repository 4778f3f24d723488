import pytest

from model import curves, receiver


def test_incident_amplitude_at_known_powers():
    assert curves.incident_amplitude(-40) == pytest.approx(3.1623e-3, rel=1e-4)
    assert curves.incident_amplitude(-30) == pytest.approx(10.0e-3, rel=1e-4)


def test_printed_figures_are_read_and_notes_skipped(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("suppression_db = 39.5\nnote: a = b\ngarbled = x\ngain_db = -1e-3\n")
    assert curves.figures(str(path)) == {"suppression_db": 39.5, "gain_db": -1e-3}


def test_wake_windows_are_read_per_output(tmp_path):
    folder = tmp_path / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        "note: I window from   0.0 ns: -171.29 dB\nnote: Q window from   4.0 ns:  -1.49 dB\n")
    windows = curves.wake_windows(str(tmp_path), "tt")
    assert windows == {"I": [(0.0, -171.29)], "Q": [(4.0, -1.49)]}
    (folder / "post.log").write_text("note: I window from   0.0 ns: -1.0 dB\n")
    with pytest.raises(curves.CurveError):
        curves.wake_windows(str(tmp_path), "tt")


def test_balanced_stage_figures_rebuild_a_balanced_mixer_ratio():
    values = {"rf_gain_error_db": 0.0, "rf_phase_error_deg": 0.0, "if_gain_error_db": 0.0,
              "if_phase_error_deg": 0.0, "alpha_i": 0.2, "alpha_i_deg": -150.0, "alpha_q": 0.2, "alpha_q_deg": -150.0,
              "beta_i": 0.04, "beta_i_deg": 100.0, "beta_q": 0.04, "beta_q_deg": 100.0}
    assert curves.mixer_ratio(values) == pytest.approx(1.0)
    values["if_gain_error_db"] = 20 * 0.0413926851582
    assert abs(curves.mixer_ratio(values)) == pytest.approx(1.1, rel=1e-6)
    assert receiver.suppression_db(curves.mixer_ratio(values)) == pytest.approx(26.44, abs=0.01)
    values["if_gain_error_db"] = 0.0
    values["beta_q"] = 0.08
    assert curves.mixer_ratio(values) != pytest.approx(1.0, abs=1e-3)
