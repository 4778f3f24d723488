import json
import os

import numpy as np
import pytest

from measure import chain, spectrum
from measure.raw import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 1e-12
LENGTH = 16e-9
TONE = 250e6


def tone_pair(gain_error=0.0, phase_deg=0.0, amplitude=1e-2, count=16000):
    time = np.arange(count) * STEP
    phase = 2 * np.pi * TONE * time
    i_out = amplitude * np.cos(phase)
    q_out = (1 + gain_error) * amplitude * np.sin(phase + np.radians(phase_deg))
    return time, i_out, q_out


def suppression(i_out, q_out):
    frequencies, lines = spectrum.complex_spectrum(i_out, q_out, STEP)
    return spectrum.suppression_db(frequencies, lines, TONE)


def imbalance_cases():
    with open(os.path.join(CASES, "imbalance.json")) as handle:
        return json.load(handle)["cases"]


@pytest.mark.parametrize("case", imbalance_cases())
def test_known_imbalance_is_recovered(case):
    _, i_out, q_out = tone_pair(case["gain_error"], case["phase_deg"])
    assert suppression(i_out, q_out) == pytest.approx(case["suppression_db"], abs=0.1)


@pytest.mark.parametrize("case", imbalance_cases())
def test_closed_form_matches_the_cases(case):
    value = spectrum.image_ratio_db(case["gain_error"], np.radians(case["phase_deg"]))
    assert value == pytest.approx(case["suppression_db"], abs=0.01)


def test_swapping_i_and_q_inverts_the_result():
    _, i_out, q_out = tone_pair(0.05, 2.0)
    straight = suppression(i_out, q_out)
    assert straight > 25
    assert suppression(q_out, i_out) == pytest.approx(-straight, abs=1e-6)


def test_flipping_the_sign_of_q_inverts_the_result():
    _, i_out, q_out = tone_pair(-0.08, -3.0)
    straight = suppression(i_out, q_out)
    assert suppression(i_out, -q_out) == pytest.approx(-straight, abs=1e-6)


def test_tone_lands_at_plus_250_mhz_and_moves_with_the_sign():
    _, i_out, q_out = tone_pair()
    frequencies, lines = spectrum.complex_spectrum(i_out, q_out, STEP)
    assert spectrum.strongest_mhz(frequencies, lines) == pytest.approx(250.0)
    frequencies, lines = spectrum.complex_spectrum(i_out, -q_out, STEP)
    assert spectrum.strongest_mhz(frequencies, lines) == pytest.approx(-250.0)


def test_gain_tracks_amplitude_to_the_hundredth_of_a_db():
    _, i_out, q_out = tone_pair(amplitude=10e-3)
    figures = chain.tone_figures(i_out, q_out, TONE, chain.INCIDENT)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(10e-3 / chain.INCIDENT), abs=0.01)
    doubled = chain.tone_figures(2 * i_out, 2 * q_out, TONE, chain.INCIDENT)
    assert doubled["gain_db"] - figures["gain_db"] == pytest.approx(6.02, abs=0.01)


def test_gain_is_read_from_i_alone():
    _, i_out, q_out = tone_pair(gain_error=1.0, amplitude=10e-3)
    figures = chain.tone_figures(i_out, q_out, TONE, chain.INCIDENT)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(10e-3 / chain.INCIDENT), abs=0.01)


def floor_case(*extra):
    time, i_out, q_out = tone_pair(0.1, 0.0)
    for amplitude, frequency in extra:
        i_out = i_out + amplitude * np.cos(2 * np.pi * frequency * time)
    frequencies, lines = spectrum.complex_spectrum(i_out, q_out, STEP)
    replica = abs(spectrum.line(frequencies, lines, -TONE))
    return frequencies, lines, replica


def test_floor_sees_a_spur_off_the_harmonics():
    frequencies, lines, replica = floor_case((1e-5, 812.5e6))
    expected = 20 * np.log10(0.5e-5 / replica)
    assert spectrum.floor_db(frequencies, lines, TONE) == pytest.approx(expected, abs=0.1)


def test_floor_counts_harmonics_of_the_tone():
    frequencies, lines, replica = floor_case((1e-3, 500e6), (1e-5, 812.5e6))
    level, frequency = spectrum.floor_line(frequencies, lines, TONE)
    assert level == pytest.approx(20 * np.log10(0.5e-3 / replica), abs=0.1)
    assert abs(frequency) == pytest.approx(500e6)


def test_floor_leaves_out_dc_the_tone_and_the_replica():
    time, i_out, q_out = tone_pair(0.1, 0.0)
    spur = 1e-5 * np.cos(2 * np.pi * 812.5e6 * time)
    frequencies, lines = spectrum.complex_spectrum(i_out + spur + 0.3, q_out - 0.2, STEP)
    replica = abs(spectrum.line(frequencies, lines, -TONE))
    level, frequency = spectrum.floor_line(frequencies, lines, TONE)
    assert abs(frequency) == pytest.approx(812.5e6)
    assert level == pytest.approx(20 * np.log10(0.5e-5 / replica), abs=0.1)


def test_floor_tracks_a_spur_to_a_factor_of_two():
    frequencies, lines, _ = floor_case((1e-5, 812.5e6))
    single = spectrum.floor_db(frequencies, lines, TONE)
    frequencies, lines, _ = floor_case((2e-5, 812.5e6))
    assert spectrum.floor_db(frequencies, lines, TONE) - single == pytest.approx(6.02, abs=0.05)


def test_floor_ignores_lines_beyond_the_span():
    frequencies, lines, replica = floor_case((1e-3, 3e9), (1e-5, 812.5e6))
    assert spectrum.floor_db(frequencies, lines, TONE) == pytest.approx(20 * np.log10(0.5e-5 / replica), abs=0.1)


def test_incoherent_tone_is_refused():
    _, i_out, q_out = tone_pair(count=15999)
    frequencies, lines = spectrum.complex_spectrum(i_out, q_out, STEP)
    with pytest.raises(WaveformError):
        spectrum.suppression_db(frequencies, lines, TONE)


def test_window_refuses_short_and_uneven_waveforms():
    time, i_out, _ = tone_pair(count=8000)
    with pytest.raises(WaveformError):
        spectrum.window(time, i_out, 0.0, LENGTH, STEP)
    uneven = time.copy()
    uneven[100:] += 0.3 * STEP
    with pytest.raises(WaveformError):
        spectrum.window(uneven, i_out, 0.0, 4e-9, STEP)
    broken = i_out.copy()
    broken[10] = np.nan
    with pytest.raises(WaveformError):
        spectrum.window(time, broken, 0.0, 4e-9, STEP)


def test_window_starts_on_the_requested_sample():
    time, i_out, _ = tone_pair(count=20000)
    samples = spectrum.window(time, i_out, 2e-9, LENGTH, STEP)
    assert samples.size == 16000
    assert samples[0] == i_out[2000]
