"""Fraction of dice under the suppression limit at tt, estimated from the model's mismatch seeds.

usage: python3 -m model.yield_fit [RUN_FOLDER]

Reads each seed's I/Q gain and phase error from the model testbench of a sign-off run, fits a
bivariate normal to them with scipy.stats and integrates it outside the 20-dB contour.
"""

import os
import sys

import numpy as np
from scipy import stats

from . import bench, receiver
from .receiver import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "rx60")
SEEDS = 20
LIMIT_DB = 20.0
GAIN = "iq_gain_error_db"
PHASE = "iq_phase_error_deg"

# the 20-dB contour lies within 1.75 dB and 11.5 degrees, so this grid holds it with margin
GAIN_SPAN_DB = 2.5
PHASE_SPAN_DEG = 16.0
GRID = 1201


def seed_figures(run=RUN, seeds=SEEDS):
    """Gain error, phase error and suppression of each seed, as arrays in seed order."""
    rows = []
    for seed in range(1, seeds + 1):
        path = os.path.join(run, "spec", "model", f"tt_sample_{seed}", "command.log")
        if not os.path.isfile(path):
            raise ModelError(f"no {path}: run make signoff first")
        with open(path) as handle:
            values = bench.printed_values(handle.read())
        try:
            row = [values[name] for name in (GAIN, PHASE, "suppression_db")]
        except KeyError as error:
            raise ModelError(f"seed {seed} printed no {error.args[0]}") from error
        if not np.all(np.isfinite(row)):
            raise ModelError(f"seed {seed} printed a value that is not finite")
        rows.append(row)
    rows = np.array(rows)
    return rows[:, 0], rows[:, 1], rows[:, 2]


def suppression_grid(gain_db, phase_deg):
    r = 10.0 ** (gain_db / 20.0) * np.exp(1j * np.radians(phase_deg))
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(np.abs((1.0 - r) / (1.0 + r)))


def fit(gain_db, phase_deg):
    """Mean and covariance of the maximum-likelihood bivariate normal, in dB and degrees."""
    samples = np.column_stack([gain_db, phase_deg])
    if samples.shape[0] < 3:
        raise ModelError("too few seeds to fit")
    mean, covariance = stats.multivariate_normal.fit(samples)
    return mean, covariance


def fraction_below(mean, covariance, limit_db=LIMIT_DB):
    """Probability of suppression under limit_db for the fitted distribution."""
    gain = np.linspace(-GAIN_SPAN_DB, GAIN_SPAN_DB, GRID)
    phase = np.linspace(-PHASE_SPAN_DEG, PHASE_SPAN_DEG, GRID)
    gain_grid, phase_grid = np.meshgrid(gain, phase, indexing="ij")
    density = stats.multivariate_normal(mean, covariance).pdf(np.dstack([gain_grid, phase_grid]))
    inside = suppression_grid(gain_grid, phase_grid) >= limit_db
    if inside[0, :].any() or inside[-1, :].any() or inside[:, 0].any() or inside[:, -1].any():
        raise ModelError("the suppression contour leaves the integration grid")
    cell = (gain[1] - gain[0]) * (phase[1] - phase[0])
    return 1.0 - float(np.sum(density[inside]) * cell)


def main(arguments):
    run = arguments[0] if arguments else RUN
    try:
        gain, phase, suppression = seed_figures(run)
        mean, covariance = fit(gain, phase)
        fraction = fraction_below(mean, covariance)
    except ModelError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    worst_seed, worst = receiver.worst({seed: value for seed, value in enumerate(suppression, start=1)})
    sigma = np.sqrt(np.diag(covariance))
    correlation = covariance[0, 1] / (sigma[0] * sigma[1])
    print(f"model, {len(gain)} mismatch seeds at tt from {run}")
    print(f"I/Q gain error {mean[0]:+.3f} dB mean, {sigma[0]:.3f} dB sigma")
    print(f"I/Q phase error {mean[1]:+.3f} deg mean, {sigma[1]:.3f} deg sigma, correlation {correlation:+.2f}")
    print(f"seeds under {LIMIT_DB:g} dB: {int(np.sum(suppression < LIMIT_DB))} of {len(gain)} (worst {worst:.2f} dB, seed {worst_seed})")
    print(f"estimate: {100.0 * fraction:.2f}% of dice under {LIMIT_DB:g} dB of suppression at tt "
          f"(bivariate normal fitted to {len(gain)} seeds)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
