import numpy as np
import pytest

from model import receiver
from model.receiver import ModelError


def textbook_irr_db(gain_error, phase_error):
    g = 1.0 + gain_error
    return 10 * np.log10((1 + 2 * g * np.cos(phase_error) + g ** 2) / (1 - 2 * g * np.cos(phase_error) + g ** 2))


@pytest.mark.parametrize("gain_error, phase_error", [(0.1, 0.0), (-0.05, 0.0), (0.0, np.radians(1.0)), (0.0, np.radians(-3.0))])
def test_a_pure_gain_or_phase_error_gives_the_textbook_ratio(gain_error, phase_error):
    r = receiver.gain_phase_ratio(gain_error, phase_error)
    assert receiver.suppression_db(r) == pytest.approx(textbook_irr_db(gain_error, phase_error), abs=1e-9)


def test_known_values():
    assert receiver.suppression_db(1.1) == pytest.approx(26.444, abs=1e-3)
    assert receiver.suppression_db(np.exp(1j * np.radians(1.0))) == pytest.approx(41.18, abs=0.01)
    assert receiver.suppression_db(1.0) == float("inf")


def test_no_fold_reduces_to_the_plain_quadrature_formula():
    ppf, rf, if_ = 1.02 * np.exp(0.01j), 0.98, np.exp(-0.02j)
    r = receiver.path_ratio(ppf, rf, if_)
    assert r == pytest.approx(ppf * rf * if_)
    gain = abs(ppf * rf * if_) - 1.0
    phase = np.angle(ppf * rf * if_)
    assert receiver.suppression_db(r) == pytest.approx(textbook_irr_db(gain, phase), abs=1e-9)


def test_an_equal_fold_on_both_paths_adds_no_replica():
    assert receiver.path_ratio(1.0, 1.0, 1.0, -0.3 + 0.1j, -0.3 + 0.1j) == pytest.approx(1.0)
    assert receiver.suppression_db(receiver.path_ratio(1.0, 1.0, 1.0, -0.3, -0.2)) < 40


def test_swapping_i_and_q_or_flipping_a_sign_inverts_the_result():
    u, v = 1.0 + 0.2j, 0.05 - 0.98j
    forward = receiver.suppression_db(receiver.outputs_ratio(u, v))
    assert forward > 20
    assert receiver.suppression_db(receiver.outputs_ratio(v, u)) == pytest.approx(-forward)
    assert receiver.suppression_db(receiver.outputs_ratio(u, -v)) == pytest.approx(-forward)


def test_the_fold_weights_the_lo_skews():
    alpha = -0.3
    rf_skew, if_skew = np.radians(0.5), np.radians(-0.4)
    exact = np.angle(receiver.skewed_ratio(alpha, rf_skew, if_skew))
    first_order = -(rf_skew * receiver.rf_skew_weight(alpha) + if_skew * receiver.if_skew_weight(alpha))
    assert exact == pytest.approx(first_order, rel=0.02)
    assert receiver.rf_skew_weight(0.0) == receiver.if_skew_weight(0.0) == 1.0
    assert receiver.rf_skew_weight(-0.3) == pytest.approx(0.1 / 0.7)


def test_evm_of_a_noiseless_balanced_path_is_zero():
    assert receiver.evm(1.0) == 0.0


@pytest.mark.parametrize("snr_db", [20.0, 35.0])
def test_evm_with_only_noise_follows_the_snr(snr_db):
    assert receiver.evm(1.0, snr_db) == pytest.approx(10 ** (-snr_db / 20), rel=0.01)


def test_evm_of_a_replica_is_its_ratio():
    r = receiver.gain_phase_ratio(0.1, 0.0)
    assert receiver.evm(r) == pytest.approx(abs(receiver.replica_ratio(r)))
    assert receiver.evm(r, 30.0) > receiver.evm(r)


def test_noise_figures():
    assert receiver.noise_snr_db(-40.0, 0.0, 500e6) == pytest.approx(-40 + 173.98 - 86.99, abs=0.02)
    assert receiver.cascade_noise_figure_db(5.0, 100.0, 20.0) == pytest.approx(5.0, abs=1e-6)
    assert receiver.cascade_noise_figure_db(5.0, 10.0, 15.0) > 5.0


def test_worst_pick_is_the_same_in_either_order():
    values = {"seed 3": 24.0, "seed 1": 21.5, "seed 2": 30.0}
    reverse = dict(reversed(list(values.items())))
    assert receiver.worst(values) == receiver.worst(reverse) == ("seed 1", 21.5)
    assert receiver.worst(values, max) == receiver.worst(reverse, max) == ("seed 2", 30.0)
    tie = {"b": 1.0, "a": 1.0}
    assert receiver.worst(tie) == receiver.worst(dict(reversed(list(tie.items())))) == ("a", 1.0)
    with pytest.raises(ModelError):
        receiver.worst({})


@pytest.mark.parametrize("bad", [None, "garbled", float("nan"), complex(1, float("inf"))])
def test_a_missing_or_garbled_block_figure_fails(bad):
    with pytest.raises(ModelError):
        receiver.path_ratio(bad, 1.0, 1.0)
    with pytest.raises(ModelError):
        receiver.path_ratio(1.0, 1.0, 1.0, alpha_q=bad)


def synthetic_run(x1, x3, if_phase, if_gain, rf_phase=0.3, drive=(8e-3, -8e-3j)):
    """Waveforms of one mixer run whose lines follow the model with known figures."""
    from model import bench
    time = np.arange(0.0, 2e-9 + 0.5e-12, 1e-12)
    waves = {"time": time}

    def real(phasor, frequency):
        return np.real(phasor * np.exp(2j * np.pi * frequency * time))

    for path, (p, n), (ip, in_), (op, on), a in (
            ("I", ("xrx.ppf_ip", "xrx.ppf_in"), ("xrx.if_ip", "xrx.if_in"), ("bbip", "bbin"), drive[0]),
            ("Q", ("xrx.ppf_qp", "xrx.ppf_qn"), ("xrx.if_qp", "xrx.if_qn"), ("bbqp", "bbqn"), drive[1])):
        first, fold = x1[path] * a, x3[path] * np.conj(a)
        output = if_gain[path] * np.exp(-1j * if_phase[path]) * (first + np.exp(2j * if_phase[path]) * np.conj(fold))
        for (positive, negative), signal in (((p, n), real(a, bench.RF)),
                                             ((ip, in_), real(first, bench.RF - bench.LO) + real(fold, 3 * bench.LO - bench.RF)),
                                             ((op, on), real(output, bench.RF - 2 * bench.LO))):
            waves[f"v({positive})"] = signal / 2
            waves[f"v({negative})"] = -signal / 2
        lo_if = np.cos(2 * np.pi * bench.LO * time + if_phase[path])
        lo_rf = np.cos(2 * np.pi * bench.LO * time + rf_phase)
        name = path.lower()
        waves[f"v(xrx.xif{name}.lo_p)"], waves[f"v(xrx.xif{name}.lo_n)"] = lo_if / 2, -lo_if / 2
        waves[f"v(xrx.xcore.xmix{name}_lo_p)"], waves[f"v(xrx.xcore.xmix{name}_lo_n)"] = lo_rf / 2, -lo_rf / 2
    return waves


def test_the_mixer_run_gives_back_known_figures():
    from model import bench
    x1 = {"I": 2.0 * np.exp(0.4j), "Q": 2.0 * np.exp(0.4j)}
    x3 = {"I": 0.35 * np.exp(-1.1j), "Q": 0.35 * np.exp(-1.1j)}
    if_phase = {"I": 0.2, "Q": 0.2}
    if_gain = {"I": 1.5, "Q": 1.5}
    paths = bench.mixer_figures(synthetic_run(x1, x3, if_phase, if_gain))
    for path in ("I", "Q"):
        alpha = np.exp(2j * if_phase[path]) * np.conj(x3[path] * np.conj(8e-3 if path == "I" else -8e-3j)) / (x1[path] * (8e-3 if path == "I" else -8e-3j))
        assert paths[path]["alpha"] == pytest.approx(alpha, abs=1e-3)
        assert paths[path]["if"] == pytest.approx(if_gain[path] * np.exp(-1j * if_phase[path]), abs=1e-3)
        assert paths[path]["if_lo"] == pytest.approx(if_phase[path], abs=1e-3)
    rf = paths["Q"]["rf"] / paths["I"]["rf"]
    if_ = paths["Q"]["if"] / paths["I"]["if"]
    assert receiver.path_ratio(1.0, rf, if_, paths["I"]["alpha"], paths["Q"]["alpha"]) == pytest.approx(1.0, abs=1e-3)


def test_a_gain_error_of_the_q_if_mixer_shows_in_its_stage():
    from model import bench
    x1 = {"I": 2.0, "Q": 2.0}
    x3 = {"I": 0.35, "Q": 0.35}
    paths = bench.mixer_figures(synthetic_run(x1, x3, {"I": 0.0, "Q": 0.0}, {"I": 1.5, "Q": 1.65}))
    if_ = paths["Q"]["if"] / paths["I"]["if"]
    assert abs(if_) == pytest.approx(1.1, abs=1e-3)
    assert abs(paths["Q"]["rf"] / paths["I"]["rf"]) == pytest.approx(1.0, abs=1e-3)


def test_a_mixer_run_without_its_nodes_fails():
    from model import bench
    waves = synthetic_run({"I": 2.0, "Q": 2.0}, {"I": 0.3, "Q": 0.3}, {"I": 0.0, "Q": 0.0}, {"I": 1.0, "Q": 1.0})
    del waves["v(xrx.if_qp)"]
    with pytest.raises(ModelError):
        bench.mixer_figures(waves)


def test_the_filter_ratio_needs_all_four_numbers():
    from model import bench
    values = {"ppf_i_re": 1.0, "ppf_i_im": 0.0, "ppf_q_re": 0.0, "ppf_q_im": -1.0}
    assert bench.filter_ratio(values) == pytest.approx(1.0)
    del values["ppf_q_im"]
    with pytest.raises(ModelError):
        bench.filter_ratio(values)
