Receiver model
==============

The model in model/ predicts the replica suppression and the 16-QAM EVM of
the receiver from figures of its blocks, each taken from a short testbench at
the corner being judged. It splits the receiver's I/Q error into the filter,
the RF mixer pair, the IF mixer pair and the fold of the LO third harmonic,
so a suppression figure can be traced to the stage that sets it, and it is
cheap enough to run over 20 mismatch seeds.

Equations
---------

A tone above the channel centre reaches the RF mixer inputs as the phasors
A_I and A_Q of the two filter outputs, ideally A_Q = -j A_I. Each RF mixer
passes it to the first IF through the LO fundamental and folds its conjugate
through the LO third harmonic, and each IF mixer brings both to baseband (A
New Transceiver Architecture for the 60-GHz Band, Section III-A, equations 1
to 3 and 6 to 9). A path p delivers the baseband output::

    u_p = K_p A_p (1 + alpha_p)

where K_p is the fundamental conversion of the two mixers, their LO phases
included, and alpha_p the fold over the fundamental at the output. With the
IF lines X1 (at RF - LO) and X3 (at 3 LO - RF) of a path and the LO phase
phi_F at its IF quads::

    alpha_p = exp(j 2 phi_F) conj(X3) / X1

With I and Q the real outputs, I + jQ holds (u + jv) / 2 at the tone and
conj(u - jv) / 2 at its replica, so::

    r = ppf x rf x if x (1 + alpha_Q) / (1 + alpha_I)
    suppression = 20 log10 |(1 + r) / (1 - r)|

where ppf = j A_Q / A_I, and rf and if are the Q-over-I ratios of the RF and
IF mixer conversions. This is the image-rejection ratio of equation 11 of the
same paper, with the mixer errors and the fold kept apart instead of lumped
into the filter as in its Appendix A, which assumes a real, positive alpha
and one LO phase at every pair. To first order a phase skew d_RF of the Q
RF quads' LO and d_IF of the Q IF quads' LO turns r by
d_RF (1 + 3 alpha) / (1 + alpha) + d_IF (1 - alpha) / (1 + alpha), and the
model prints both skews.

EVM is the RMS error over the RMS symbol of 16-QAM after the gain and phase
of the wanted term are corrected. Each symbol s arrives as s + rho conj(s)
with rho = (1 - r) / (1 + r), and noise adds 1 / SNR to the error power. The
signal is taken as 16-QAM at 500 Mbaud with root-raised-cosine pulses and a
matched filter, whose noise bandwidth equals the symbol rate, so that the
500-MHz noise bandwidth of the plan holds. The SNR is that of -40 dBm over
kT0 x 500 MHz and the receiver's noise figure. The replica term does not
depend on the pulse shape.

Block testbenches
-----------------

The command testbench model (python3 -m model.bench) writes its decks from
benches/model_*.sp with the corner's header and netlist from signoff, and
runs them with ngspice. Every deck holds the whole receiver, so a mismatch
seed draws the same values in each of them and in the chain.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Deck
     - Analysis
     - Figures taken
   * - model_ppf.sp
     - .ac at 60.25 GHz from the antenna, LO ports at their DC bias
     - A_I and A_Q at the core's test ports, so ppf with the mixers' load
   * - model_mixers.sp
     - Transient of 2 ns from the operating point with a 61-GHz tone at
       -40 dBm and the LO running, one 1-ns window from 1 ns
     - per path the filter output, the IF lines at 31 and 29 GHz, the
       1-GHz baseband line and the 30-GHz LO phase at the RF and IF quad
       bases, so rf, if, alpha_I and alpha_Q
   * - model_noise.sp
     - .noise at 60.25 GHz at the filter's I output, and at 250 MHz at the
       I baseband output with the LO held static
     - the front-end noise figure, and the mixers' baseband noise
   * - chain.sp
     - The chain testbench itself, at tt without mismatch only
     - chain_suppression_db and error_db

The mixer run uses a 61-GHz tone, 750 MHz above the chain's, because every
line is then a whole number of GHz and a 1-ns window is coherent, where the
60.25-GHz tone needs 4 ns. Over seeds 1 to 20 at tt the model's suppression
with the 61-GHz run lies within 1.3 dB (typically 0.6 dB) of the same model
with a 60.25-GHz run and a 4-ns window, and at tt without mismatch the two
give 39.9 and 39.4 dB against the chain's 39.8 dB (runs of the working tree
after commit 3486fc1). The mixer conversions are read in place, from each
mixer's own input to its own output. With the filter outputs forced in exact
quadrature by ideal sources instead, the mixer pairs read balanced to
0.001 dB, while in place they carry 0.1 dB and 0.16 degrees between them, so
forcing would have hidden part of the error that the chain sees.

The noise figure adds to the front end's noise the mixers' baseband noise
density from .noise with the LO held static, referred to the filter output by
the mixers' conversion gain from the transient. This is an estimate, because
ngspice has no periodic noise analysis. It leaves out noise folded by the
switching, and the model prints it as nf_db beside front_nf_db.

Figures
-------

model.bench prints suppression_db, gain_db, evm_pct, evm_replica_pct, the
gain and phase error of each stage (ppf, rf, if), alpha_i and alpha_q with
their phases, the LO skews at the RF and IF quads, front_nf_db, nf_db and
snr_db, and at tt without mismatch chain_suppression_db, chain_gain_db,
error_db and gain_error_db. gain_db is the product of the block gains: the
filter's I output per incident volt from the .ac run, times the I path's
conversion from its filter output to baseband in the mixer run. At tt it
reads 21.56 dB against the chain's 21.74 dB (sign-off run of commit 282a142), within
the 1 dB that the design review asks of it. A missing
vector, an unprinted value or an ngspice error stops it with a non-zero exit.
