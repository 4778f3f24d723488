import numpy as np
import pytest

from model import bench, receiver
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


TIME = np.arange(0.0, bench.SETTLE + bench.WINDOW + 0.5e-12, 1e-12)
NAMES = ("fundamental", "fold", "sum", "feedthrough")


def line(phasor, frequency):
    return np.real(phasor * np.exp(2j * np.pi * frequency * TIME))


def put(waves, pair, differential, common=0.0):
    waves[f"v({pair[0]})"] = differential / 2 + common
    waves[f"v({pair[1]})"] = -differential / 2 + common


def node_signals(lines, rf=bench.RF):
    """Differential and common-mode waveforms of the four if-node lines, given as raw phasors."""
    differential = (line(lines["fundamental"], rf - bench.LO) + line(lines["fold"], 3 * bench.LO - rf)
                    + line(lines["sum"], rf + bench.LO))
    return differential, line(lines["feedthrough"], rf)


def baseband(conversions, lines):
    return (conversions["fundamental"] * lines["fundamental"] + conversions["fold"] * np.conj(lines["fold"])
            + conversions["sum"] * lines["sum"] + conversions["feedthrough"] * lines["feedthrough"])


def synthetic_rf_run(mixer, conversions, drive=(8e-3, -8e-3j), rf_phase=0.3, if_phase=0.2):
    """Waveforms of the RF run: the drive A, the if-node lines that mixer gives per A, and their baseband."""
    from model import bench
    waves = {"time": TIME}
    for path, a in zip(("I", "Q"), drive):
        lines = {name: mixer[path][name] * (np.conj(a) if name == "fold" else a) for name in NAMES}
        put(waves, bench.FILTER_NODES[path], line(a, bench.RF))
        put(waves, bench.IF_NODES[path], *node_signals(lines))
        put(waves, bench.OUTPUTS[path], line(baseband(conversions[path], lines), bench.RF - 2 * bench.LO))
        name = path.lower()
        put(waves, (f"xrx.xif{name}.lo_p", f"xrx.xif{name}.lo_n"), np.cos(2 * np.pi * bench.LO * TIME + if_phase))
        put(waves, (f"xrx.xcore.xmix{name}_lo_p", f"xrx.xcore.xmix{name}_lo_n"), np.cos(2 * np.pi * bench.LO * TIME + rf_phase))
    return waves


def injection_runs(conversions, leak=0.0):
    """One run per line, each line at 15 mV with a leak of the next line."""
    from model import bench
    runs = {}
    for index, name in enumerate(NAMES):
        waves = {"time": TIME}
        for path, turn in (("I", 1.0), ("Q", -1j)):
            lines = {other: 0.0 for other in NAMES}
            lines[name] = 0.015 * turn
            lines[NAMES[(index + 1) % len(NAMES)]] = leak * 0.015j
            put(waves, bench.INJECTED_NODES[path], *node_signals(lines, bench.INJECTION_RF))
            put(waves, bench.OUTPUTS[path], line(baseband(conversions[path], lines), bench.INJECTION_RF - 2 * bench.LO))
        runs[name] = waves
    return runs


CONVERSIONS = {
    "I": {"fundamental": 1.8 * np.exp(-2.27j), "fold": 1.6 * np.exp(1.6j), "sum": 0.7 * np.exp(0.4j), "feedthrough": 0.2j},
    "Q": {"fundamental": 1.9 * np.exp(-2.2j), "fold": 1.3 * np.exp(1.2j), "sum": 0.6 * np.exp(0.5j), "feedthrough": -0.3},
}
MIXER = {
    "I": {"fundamental": 2.0 * np.exp(0.4j), "fold": 0.35 * np.exp(-1.1j), "sum": 0.3 * np.exp(2.0j), "feedthrough": 0.2},
    "Q": {"fundamental": 2.1 * np.exp(0.45j), "fold": 0.3 * np.exp(-1.0j), "sum": 0.28 * np.exp(2.1j), "feedthrough": 0.25j},
}


@pytest.mark.parametrize("leak", [0.0, 0.05])
def test_the_injection_runs_give_back_known_conversions(leak):
    from model import bench
    conversions = bench.if_conversions(injection_runs(CONVERSIONS, leak))
    for path in ("I", "Q"):
        for name in NAMES:
            assert conversions[path][name] == pytest.approx(CONVERSIONS[path][name], abs=1e-3)


def test_the_composed_paths_give_back_known_figures():
    from model import bench
    mixers = bench.mixer_figures(synthetic_rf_run(MIXER, CONVERSIONS))
    conversions = bench.if_conversions(injection_runs(CONVERSIONS, 0.03))
    paths = bench.composed_paths(mixers, conversions)
    for path in ("I", "Q"):
        conversion, mixer = CONVERSIONS[path], MIXER[path]
        wanted = conversion["fundamental"] * mixer["fundamental"]
        alpha = conversion["fold"] * np.conj(mixer["fold"]) / wanted
        beta = (conversion["sum"] * mixer["sum"] + conversion["feedthrough"] * mixer["feedthrough"]) / wanted
        assert paths[path]["alpha"] == pytest.approx(alpha, abs=1e-3)
        assert paths[path]["beta"] == pytest.approx(beta, abs=1e-3)
        assert paths[path]["rf"] == pytest.approx(mixer["fundamental"], abs=1e-3)
        assert paths[path]["if"] == pytest.approx(conversion["fundamental"], abs=1e-3)
        assert paths[path]["output"] == pytest.approx(mixers[path]["baseband"], abs=1e-5)
        assert mixers[path]["if_lo"] == pytest.approx(0.2, abs=1e-3)
    rf = paths["Q"]["rf"] / paths["I"]["rf"]
    if_ = paths["Q"]["if"] / paths["I"]["if"]
    total = {path: paths[path]["alpha"] + paths[path]["beta"] for path in ("I", "Q")}
    expected = (mixers["Q"]["baseband"] / -8e-3j) / (mixers["I"]["baseband"] / 8e-3)
    assert receiver.path_ratio(1.0, rf, if_, total["I"], total["Q"]) == pytest.approx(expected, abs=1e-4)


def test_a_gain_error_of_the_q_if_mixer_shows_in_its_stage():
    from model import bench
    mixer = {path: {"fundamental": 2.0, "fold": 0.35, "sum": 0.3, "feedthrough": 0.1} for path in ("I", "Q")}
    conversions = {"I": {"fundamental": 1.5, "fold": 1.4, "sum": 0.5, "feedthrough": 0.1},
                   "Q": {"fundamental": 1.65, "fold": 1.54, "sum": 0.55, "feedthrough": 0.11}}
    paths = bench.composed_paths(bench.mixer_figures(synthetic_rf_run(mixer, conversions)),
                                 bench.if_conversions(injection_runs(conversions)))
    assert abs(paths["Q"]["if"] / paths["I"]["if"]) == pytest.approx(1.1, abs=1e-3)
    assert abs(paths["Q"]["rf"] / paths["I"]["rf"]) == pytest.approx(1.0, abs=1e-3)
    assert paths["Q"]["alpha"] == pytest.approx(paths["I"]["alpha"], abs=1e-4)


def composed_suppression(conversions, fold_size):
    """Suppression of a receiver whose RF pair is balanced and folds fold_size of its fundamental."""
    ratios = {}
    for path, drive in (("I", 1.0), ("Q", -1j)):
        fundamental_conversion, fold_conversion = conversions[path]
        first, fold = 2.0 * drive, fold_size * 2.0 * np.exp(-0.5j) * np.conj(drive)
        ratios[path] = receiver.path_output(fundamental_conversion, fold_conversion, first, fold) / drive
    return receiver.suppression_db(ratios["Q"] / ratios["I"])


def test_the_fold_moves_the_prediction_only_when_the_if_pair_converts_its_lines_unlike():
    alike = {"I": (1.8, 1.6 * np.exp(0.5j)), "Q": (1.8 * 1.02 * np.exp(0.01j), 1.6 * 1.02 * np.exp(0.51j))}
    unlike = {"I": (1.8, 1.6 * np.exp(0.5j)), "Q": (1.8 * 1.02 * np.exp(0.01j), 1.6 * 0.92 * np.exp(0.42j))}
    assert composed_suppression(alike, 0.0) == pytest.approx(composed_suppression(alike, 0.3), abs=1e-9)
    assert composed_suppression(alike, 0.0) == pytest.approx(textbook_irr_db(0.02, 0.01), abs=1e-9)
    assert composed_suppression(unlike, 0.0) == pytest.approx(composed_suppression(alike, 0.0), abs=1e-9)
    for fold_size in (0.3, -0.3):
        turned = fold_size * np.exp(0.5j)
        r = (unlike["Q"][0] + turned * unlike["Q"][1]) / (unlike["I"][0] + turned * unlike["I"][1])
        assert composed_suppression(unlike, fold_size) == pytest.approx(textbook_irr_db(abs(r) - 1.0, np.angle(r)), abs=1e-9)
    assert composed_suppression(unlike, 0.3) < composed_suppression(unlike, 0.0) - 1.0
    assert composed_suppression(unlike, -0.3) < composed_suppression(unlike, 0.0) - 6.0


def test_path_output_and_fold_ratio_known_values():
    assert receiver.path_output(2.0, 1.0j, 1.0, 0.5j) == pytest.approx(2.0 + 0.5)
    assert receiver.fold_ratio(2.0, 1.0j, 1.0, 0.5j) == pytest.approx(0.25)
    with pytest.raises(ModelError):
        receiver.fold_ratio(0.0, 1.0, 1.0, 1.0)
    with pytest.raises(ModelError):
        receiver.path_output(1.0, float("nan"), 1.0, 1.0)


def test_injection_runs_that_hold_the_same_line_fail():
    from model import bench
    runs = injection_runs(CONVERSIONS)
    runs["fold"] = runs["fundamental"]
    with pytest.raises(ModelError):
        bench.if_conversions(runs)
    del runs["sum"]
    with pytest.raises(ModelError):
        bench.if_conversions(runs)


def test_a_mixer_run_without_its_nodes_fails():
    from model import bench
    waves = synthetic_rf_run(MIXER, CONVERSIONS)
    del waves["v(xrx.if_qp)"]
    with pytest.raises(ModelError):
        bench.mixer_figures(waves)
    runs = injection_runs(CONVERSIONS)
    del runs["feedthrough"]["v(if_in)"]
    with pytest.raises(ModelError):
        bench.if_conversions(runs)


def test_the_filter_ratio_needs_all_four_numbers():
    from model import bench
    values = {"ppf_i_re": 1.0, "ppf_i_im": 0.0, "ppf_q_re": 0.0, "ppf_q_im": -1.0}
    assert bench.filter_ratio(values) == pytest.approx(1.0)
    del values["ppf_q_im"]
    with pytest.raises(ModelError):
        bench.filter_ratio(values)
