import numpy as np
import pytest

from measure import chain
from measure.raw import WaveformError

STEP = 1e-12
COUNT = 16000


def waves(levels, offset=0.0):
    """IF node waveforms with a 30-GHz line of the given peak amplitude (V) at each node."""
    time = np.arange(COUNT + 200) * STEP
    phase = 2 * np.pi * chain.LO * time
    vectors = {"time": time}
    for (positive, negative), (p_level, n_level) in zip(chain.IF_NODES.values(), levels):
        vectors[positive] = 1.2 + offset + p_level * np.cos(phase)
        vectors[negative] = 1.2 + n_level * np.cos(phase + np.pi)
    return vectors


def outputs(i_dc, q_dc):
    phase = 2 * np.pi * 250e6 * np.arange(COUNT) * STEP
    return i_dc + 0.02 * np.cos(phase), q_dc + 0.02 * np.sin(phase)


def test_known_dc_is_read_in_millivolts_with_its_sign():
    figures = chain.dc_figures(*outputs(3e-3, -1.5e-3))
    assert figures["bb_dc_i_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["bb_dc_q_mv"] == pytest.approx(-1.5, abs=1e-6)
    assert figures["bb_dc_mv"] == pytest.approx(3.0, abs=1e-6)


def test_larger_magnitude_wins_whatever_its_sign_or_path():
    assert chain.dc_figures(*outputs(1e-3, -4e-3))["bb_dc_mv"] == pytest.approx(4.0, abs=1e-6)
    assert chain.dc_figures(*outputs(-4e-3, 1e-3))["bb_dc_mv"] == pytest.approx(4.0, abs=1e-6)
    assert chain.dc_figures(*outputs(-1e-3, 0.5e-3))["bb_dc_mv"] == pytest.approx(1.0, abs=1e-6)


def test_swapping_i_and_q_swaps_the_paths_and_keeps_the_worst():
    i_out, q_out = outputs(2e-3, -0.7e-3)
    straight = chain.dc_figures(i_out, q_out)
    swapped = chain.dc_figures(q_out, i_out)
    assert swapped["bb_dc_i_mv"] == pytest.approx(straight["bb_dc_q_mv"])
    assert swapped["bb_dc_q_mv"] == pytest.approx(straight["bb_dc_i_mv"])
    assert swapped["bb_dc_mv"] == pytest.approx(straight["bb_dc_mv"])


def test_lo_at_the_if_nodes_is_read_differential_and_single_ended():
    levels = chain.lo_at_if(waves([(5e-3, 3e-3), (2e-3, 2e-3)], offset=0.01), 0.0, COUNT * STEP)
    differential, positive, negative = levels["I"]
    assert differential == pytest.approx(8.0, rel=1e-3)
    assert (positive, negative) == (pytest.approx(5.0, rel=1e-3), pytest.approx(3.0, rel=1e-3))
    assert levels["Q"][0] == pytest.approx(4.0, rel=1e-3)


def test_common_mode_lo_cancels_in_the_differential_figure():
    vectors = waves([(0.0, 0.0), (0.0, 0.0)])
    phase = 2 * np.pi * chain.LO * vectors["time"]
    for positive, negative in chain.IF_NODES.values():
        vectors[positive] = vectors[positive] + 6e-3 * np.cos(phase)
        vectors[negative] = vectors[negative] + 6e-3 * np.cos(phase)
    levels = chain.lo_at_if(vectors, 0.0, COUNT * STEP)
    assert levels["I"][0] == pytest.approx(0.0, abs=1e-6)
    assert levels["I"][1] == pytest.approx(6.0, rel=1e-3)


def test_missing_if_node_fails():
    vectors = waves([(5e-3, 3e-3), (2e-3, 2e-3)])
    del vectors["v(xrx.if_qn)"]
    with pytest.raises(WaveformError, match="if_qn"):
        chain.lo_at_if(vectors, 0.0, COUNT * STEP)


def test_garbled_output_fails():
    i_out, q_out = outputs(1e-3, 1e-3)
    i_out[10] = np.nan
    with pytest.raises(WaveformError):
        chain.dc_figures(i_out, q_out)
