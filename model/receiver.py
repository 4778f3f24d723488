"""Replica suppression and 16-QAM EVM of the half-RF receiver from its block figures.

A tone x = exp(j w t) above the channel centre reaches the RF mixer inputs as the phasors
A_I and A_Q of the two filter outputs, ideally A_Q = -j A_I. Each RF mixer passes it to
the first IF through the LO fundamental (X1 at RF - LO) and folds its conjugate through the
LO third harmonic (X3 at 3 LO - RF); each IF mixer brings both to baseband, with its own
conversion C1 of the first and C3 of the conjugate of the second. A path p then delivers

    u_p = C1 X1 + C3 conj(X3) = C1 X1 (1 + alpha_p)

where alpha_p is the fold over the fundamental, referred to the output, so that with one LO
phase at both pairs and alike conversions alpha_p = a3 / a1 of the RF quads (A New
Transceiver Architecture for the 60-GHz Band, Section III-A, equations (1) to (3) and (6)
to (9)). With I = Re{u exp(j w_b t)} and Q = Re{v exp(j w_b t)}, I + jQ holds (u + jv) / 2
at +w_b and conj(u - jv) / 2 at -w_b, so

    replica / wanted = (1 - r) / (1 + r),    r = j v / u
    r = ppf * rf * if * (1 + alpha_Q) / (1 + alpha_I)

with ppf = j A_Q / A_I, rf = X1 / A and if = C1 taken as Q-over-I ratios. r = 1 is a
balanced receiver, and 20 log10 |(1 + r) / (1 - r)| is the image-rejection ratio of
equation (11), here with the mixer errors and the fold kept apart rather than lumped into
the filter as in Appendix A. alpha enters r only where the IF pair converts the two lines
unlike (C3_Q / C3_I differs from C1_Q / C1_I) or the RF pair folds unlike. Lines beyond the
first order add to alpha in the same way (model.bench).

A small LO phase skew d_rf at the Q RF quads and d_if at the Q IF quads turns the
fundamental by -(d_rf + d_if) and the fold by -(3 d_rf - d_if), so to first order the
path turns by d_rf (1 + 3 alpha) / (1 + alpha) + d_if (1 - alpha) / (1 + alpha).
"""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

# 16-QAM, unit-spaced levels
LEVELS = np.array([-3.0, -1.0, 1.0, 3.0])
CONSTELLATION = (LEVELS[:, None] + 1j * LEVELS[None, :]).ravel()


class ModelError(ValueError):
    """A block figure that the model cannot use."""


def finite_complex(name, value):
    try:
        value = complex(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(value.real) or not np.isfinite(value.imag):
        raise ModelError(f"{name} is not finite: {value}")
    return value


def path_ratio(ppf, rf, if_, alpha_i=0.0, alpha_q=0.0):
    """r = j v / u of the whole receiver from its stage ratios and each path's lines beyond the fundamental."""
    ppf, rf, if_ = (finite_complex(name, value) for name, value in (("ppf", ppf), ("rf", rf), ("if", if_)))
    alpha_i, alpha_q = finite_complex("alpha_i", alpha_i), finite_complex("alpha_q", alpha_q)
    if 1.0 + alpha_i == 0.0:
        raise ModelError("alpha_i = -1 leaves the I path without output")
    return ppf * rf * if_ * (1.0 + alpha_q) / (1.0 + alpha_i)


def replica_ratio(r):
    """Replica over wanted line of I + jQ, as a complex ratio."""
    r = finite_complex("r", r)
    if 1.0 + r == 0.0:
        raise ModelError("r = -1 leaves no wanted line")
    return (1.0 - r) / (1.0 + r)


def suppression_db(r):
    """Wanted line over replica, in dB."""
    ratio = abs(replica_ratio(r))
    if ratio == 0.0:
        return float("inf")
    return -20.0 * np.log10(ratio)


def outputs_ratio(u, v):
    """r from the baseband phasors of I and Q."""
    u, v = finite_complex("u", u), finite_complex("v", v)
    if u == 0.0:
        raise ModelError("no I output")
    return 1j * v / u


def gain_phase_ratio(gain_error, phase_error):
    """r of a path whose Q side has a relative gain error and a phase error in radians."""
    return (1.0 + gain_error) * np.exp(1j * phase_error)


def rf_skew_weight(alpha):
    return (1.0 + 3.0 * alpha) / (1.0 + alpha)


def if_skew_weight(alpha):
    return (1.0 - alpha) / (1.0 + alpha)


def skewed_ratio(alpha, rf_skew, if_skew):
    """Exact r of an otherwise balanced receiver whose Q LO phase is off by rf_skew and if_skew."""
    fundamental = np.exp(-1j * (rf_skew + if_skew))
    fold = alpha * np.exp(-1j * (3.0 * rf_skew - if_skew))
    return (fundamental + fold) / (1.0 + alpha)


def noise_snr_db(input_dbm, noise_figure_db, bandwidth_hz):
    """SNR at the output of a receiver with this noise figure, over a noise bandwidth."""
    noise_dbm = 10.0 * np.log10(BOLTZMANN * T0 * bandwidth_hz / 1e-3) + noise_figure_db
    return input_dbm - noise_dbm


def cascade_noise_figure_db(first_db, first_gain_db, second_db):
    """Friis: the second stage's excess noise over the first stage's available gain."""
    first = 10.0 ** (first_db / 10.0)
    second = 10.0 ** (second_db / 10.0)
    return 10.0 * np.log10(first + (second - 1.0) / 10.0 ** (first_gain_db / 10.0))


def evm(r, snr_db=None, constellation=CONSTELLATION):
    """RMS error vector over RMS symbol of 16-QAM after gain and phase correction of the wanted term.

    Each symbol s arrives as s + rho conj(s) plus noise, rho the replica ratio, so the error is
    rho conj(s) and, with noise of the given SNR, its power adds 1 / SNR.
    """
    rho = replica_ratio(r)
    power = np.mean(np.abs(constellation) ** 2)
    error = np.mean(np.abs(rho * np.conj(constellation)) ** 2)
    if snr_db is not None:
        error += power * 10.0 ** (-snr_db / 10.0)
    return float(np.sqrt(error / power))


def worst(values, pick=min):
    """(key, value) that pick chooses, ties to the first key in sorted order."""
    if not values:
        raise ModelError("nothing to pick from")
    best = pick(values.values())
    return min(key for key, value in values.items() if value == best), best


def path_output(fundamental_conversion, fold_conversion, fundamental, fold):
    """Baseband phasor of one path: each IF line times the IF mixer's conversion of that line.

    The fold line lies at 3 LO - RF and reaches baseband through LO - f, so it enters conjugated.
    """
    values = [finite_complex(name, value) for name, value in (
        ("fundamental conversion", fundamental_conversion), ("fold conversion", fold_conversion),
        ("fundamental", fundamental), ("fold", fold))]
    fundamental_conversion, fold_conversion, fundamental, fold = values
    return fundamental_conversion * fundamental + fold_conversion * np.conj(fold)


def fold_ratio(fundamental_conversion, fold_conversion, fundamental, fold):
    """alpha of one path: the fold over the fundamental at its baseband output."""
    wanted = finite_complex("fundamental conversion", fundamental_conversion) * finite_complex("fundamental", fundamental)
    if wanted == 0.0:
        raise ModelError("no fundamental at baseband")
    return (path_output(fundamental_conversion, fold_conversion, fundamental, fold) - wanted) / wanted
