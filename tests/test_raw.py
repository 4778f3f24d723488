import os

import numpy as np
import pytest

from measure import raw
from measure.raw import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("name", ["good.case", "good_ascii.case"])
def test_good_file_reads(name):
    waves = raw.read(os.path.join(CASES, name))
    assert set(waves) == {"time", "v(a)", "v(b)"}
    assert np.allclose(waves["v(b)"], 2 * waves["v(a)"])
    assert raw.time_axis(waves)[-1] == pytest.approx(63e-12)


@pytest.mark.parametrize("name", ["garbled.case", "truncated.case", "nonfinite.case", "missing.case"])
def test_bad_file_fails(name):
    with pytest.raises(WaveformError):
        raw.read(os.path.join(CASES, name))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(WaveformError):
        raw.read(str(path))


def test_vector_names_and_aliases():
    waves = {"time": np.arange(3.0), "bbip": np.ones(3), "vcc#branch": np.zeros(3)}
    assert raw.vector(waves, "v(bbip)")[0] == 1.0
    assert raw.vector(waves, "i(vcc)")[0] == 0.0
    with pytest.raises(WaveformError):
        raw.vector(waves, "v(bbin)")


def test_time_must_rise():
    with pytest.raises(WaveformError):
        raw.time_axis({"time": np.array([0.0, 1.0, 1.0])})
