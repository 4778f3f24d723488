import csv
import os

import numpy as np
import pytest

from model import yield_fit
from model.receiver import ModelError

CASE = os.path.join(os.path.dirname(__file__), "cases", "yield_seeds.csv")

# the made-up seeds lie on a ring whose bivariate normal has sigma 0.0817 in nepers and radians,
# and the 20-dB contour is |ln r| = 0.1993 to 0.2007, so exp(-rho^2 / 2 sigma^2) brackets the answer
SIGMA = 0.0817
LOW = np.exp(-0.20067 ** 2 / (2 * SIGMA ** 2))
HIGH = np.exp(-0.19934 ** 2 / (2 * SIGMA ** 2))


def made_up_seeds():
    with open(CASE) as handle:
        rows = list(csv.DictReader(handle))
    return rows


def write_run(folder, rows, drop=None, garble=None):
    for row in rows:
        seed = int(row["seed"])
        path = folder / "spec" / "model" / f"tt_sample_{seed}"
        path.mkdir(parents=True)
        lines = []
        for name in ("suppression_db", "iq_gain_error_db", "iq_phase_error_deg"):
            if seed == drop and name == "iq_phase_error_deg":
                continue
            value = "nan" if seed == garble and name == "iq_gain_error_db" else row[name]
            lines.append(f"{name} = {value}")
        (path / "command.log").write_text("\n".join(lines) + "\n")
    return str(folder)


def test_the_fit_of_the_made_up_seeds_gives_the_known_spread_and_fraction():
    rows = made_up_seeds()
    gain = np.array([float(row["iq_gain_error_db"]) for row in rows])
    phase = np.array([float(row["iq_phase_error_deg"]) for row in rows])
    mean, covariance = yield_fit.fit(gain, phase)
    assert mean == pytest.approx([0.0, 0.0], abs=1e-6)
    assert np.sqrt(covariance[0, 0]) == pytest.approx(20 / np.log(10) * SIGMA, rel=1e-3)
    assert np.sqrt(covariance[1, 1]) == pytest.approx(np.degrees(SIGMA), rel=1e-3)
    assert covariance[0, 1] == pytest.approx(0.0, abs=1e-6)
    assert LOW < 0.049 < HIGH < 0.052
    assert LOW <= yield_fit.fraction_below(mean, covariance) <= HIGH


def test_an_offset_of_either_sign_raises_the_fraction_alike():
    covariance = np.diag([0.3 ** 2, 2.0 ** 2])
    centred = yield_fit.fraction_below([0.0, 0.0], covariance)
    assert centred < 1e-6
    for mean in ([1.2, 0.0], [-1.2, 0.0]):
        assert yield_fit.fraction_below(mean, covariance) == pytest.approx(yield_fit.fraction_below([1.2, 0.0], covariance), rel=1e-3)
    assert yield_fit.fraction_below([1.2, 0.0], covariance) > 0.02
    assert yield_fit.fraction_below([0.0, 8.0], covariance) == pytest.approx(yield_fit.fraction_below([0.0, -8.0], covariance), rel=1e-3)


def test_the_run_reader_gives_the_seeds_in_order(tmp_path):
    rows = made_up_seeds()
    run = write_run(tmp_path, list(reversed(rows)))
    gain, phase, suppression = yield_fit.seed_figures(run)
    assert gain[0] == pytest.approx(float(rows[0]["iq_gain_error_db"]))
    assert phase[19] == pytest.approx(float(rows[19]["iq_phase_error_deg"]))
    assert suppression.min() == pytest.approx(24.7564)
    assert yield_fit.main([run]) == 0


@pytest.mark.parametrize("fault", ["missing seed", "missing figure", "garbled figure"])
def test_a_missing_or_garbled_seed_fails(tmp_path, fault):
    rows = made_up_seeds()
    if fault == "missing seed":
        run = write_run(tmp_path, rows[:19])
    elif fault == "missing figure":
        run = write_run(tmp_path, rows, drop=7)
    else:
        run = write_run(tmp_path, rows, garble=7)
    with pytest.raises(ModelError):
        yield_fit.seed_figures(run)
    assert yield_fit.main([run]) == 1
