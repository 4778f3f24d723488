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
to 3 and 6 to 9). The RF mixer of path p leaves the line X1 at RF - LO and
the fold X3 at 3 LO - RF on its IF node, and the IF mixer converts them with
its own conversions C1 and C3. The fold reaches baseband through LO - f, so
it enters conjugated, and the path delivers::

    u_p = C1 X1 + C3 conj(X3) = C1 X1 (1 + alpha_p)
    alpha_p = C3 conj(X3) / (C1 X1)

With I and Q the real outputs, I + jQ holds (u + jv) / 2 at the tone and
conj(u - jv) / 2 at its replica, so::

    r = ppf x rf x if x (1 + alpha_Q) / (1 + alpha_I)
    suppression = 20 log10 |(1 + r) / (1 - r)|

where ppf = j A_Q / A_I, rf the Q-over-I ratio of X1 / A and if that of C1.
This is the image-rejection ratio of equation 11 of the same paper, with the
mixer errors and the fold kept apart instead of lumped into the filter as in
its Appendix A, which assumes a real, positive alpha and one LO phase at
every pair. The fold changes r only where the two paths fold unlike or the
IF pair converts the two lines unlike (C3_Q / C3_I differs from
C1_Q / C1_I). To first order a phase skew d_RF of the Q RF quads' LO and
d_IF of the Q IF quads' LO turns r by
d_RF (1 + 3 alpha) / (1 + alpha) + d_IF (1 - alpha) / (1 + alpha), and the
model prints both skews.

Two more lines on the IF nodes reach baseband, and the model adds them as
beta_p beside alpha_p::

    beta_p = (C_S X_S + C_F X_F) / (C1 X1)
    r = ppf x rf x if x (1 + alpha_Q + beta_Q) / (1 + alpha_I + beta_I)

X_S is the RF mixer's sum product at RF + LO, about 14% of X1, which the IF
mixer's third LO harmonic brings to baseband. X_F is the RF line that crosses
the RF quads in common mode, about 3 mV at tt, which reaches baseband through
the IF mixer's imbalance and second LO harmonic, so it grows with mismatch.
Without them (first_order_suppression_db) the model reads up to 4.6 dB over
the chain at seeds 1 to 5, and with them at most 1.6 dB (see Agreement with
the chain).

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
runs them with ngspice. Every deck holds the whole receiver with its
instances in the same order, so a mismatch seed draws the same values in
each of them and in the chain.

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
     - Transient of 3 ns from the operating point with a 60.5-GHz tone at
       -40 dBm and the LO running, one 2-ns window from 1 ns
     - per path the filter output, X1 (30.5 GHz), X3 (29.5 GHz), X_S
       (90.5 GHz) and X_F (60.5 GHz, common mode) at the IF nodes, the
       500-MHz baseband line and the 30-GHz LO phase at the RF and IF quad
       bases
   * - model_if.sp
     - Four transients of 1.5 ns with the antenna idle and the LO running,
       each with one of the four lines of a 61-GHz tone (31, 29, 91 and
       61 GHz) injected at the IF nodes of both paths, one 1-ns window
       from 0.5 ns
     - per path C1, C3, C_S and C_F, from the lines at the IF nodes and
       the 1-GHz baseband line
   * - model_noise.sp
     - .noise at 60.25 GHz at the filter's I output, and at 250 MHz at the
       I baseband output with the LO held static
     - the front-end noise figure, and the mixers' baseband noise
   * - chain.sp
     - The chain testbench itself, at every corner without mismatch and at
       seeds 1 to 5
     - chain_suppression_db, and error_db or seed_error_db

The mixer run uses a 60.5-GHz tone, 250 MHz above the chain's, because every
line is then a multiple of 500 MHz and a 2-ns window is coherent, where the
60.25-GHz tone needs 4 ns. The first model used a 61-GHz tone with a 1-ns
window. After the splitter and core changes of the third cut its mixer run's
own baseband read 29.18 dB at seed 2 against the chain's 26.39 dB, and the
model 3.39 dB over the chain, because the I/Q error of the filter and the
RF pair moves with frequency. With the 60.5-GHz tone the same seed reads
27.33 dB from the mixer run and 27.56 dB from the model, 1.17 dB over the
chain (seed 2 of ``signoff run signoff/rx60.toml --only spec`` on commit
1e4c4a8, rerun outside signoff on the same header and netlist). The
injection runs keep the lines of a 61-GHz tone and a 1-ns window, because
four of them are made at every seed and corner. Their conversions then
carry a phase offset of about 9 degrees and 0.24 dB that is common to I and
Q (compose_i_deg and compose_q_deg read -8.8 degrees at tt), which leaves
the predicted suppression within 0.05 dB of injection runs at the mixer
run's own lines: 41.43 against 41.39 dB at tt, 28.32 against 28.29 dB at
seed 2 and 20.72 against 20.76 dB at seed 20 (decks of the sign-off run of
commit 9d8d255, run outside signoff), for 36 s less CPU time a run. The RF mixer's lines are read in place, from the
filter output to the IF node. With the filter outputs forced in exact
quadrature by ideal sources instead, the mixer pairs read balanced to
0.001 dB, while in place they carry 0.1 dB and 0.16 degrees between them, so
forcing would have hidden part of the error that the chain sees.

The IF mixer conversions come from runs of their own, so that the fold and
the other lines enter the prediction with the IF pair's own gain and phase
for each of them. Each line is driven into the IF nodes of both paths, with
the Q line turned against the I line as the filter turns them (-90 degrees
for the lines that follow the tone, +90 degrees for the fold), from
sources at the supply voltage through one kit rppd resistor per node
(1 x 20 um, about 5.2 kohm). Each IF node sees about 270 ohm to ground at
31 GHz (the line at the node is about 5% of the source's), so the injection adds
about 5% to the node's conductance and the tanks still set the node
impedance. The sources sit at the supply voltage, so only about 3 uA of DC
reaches each node. A conversion is taken from
the voltage at the IF node to the baseband output, so the injection's own
impedance does not enter it. The lines reach about 15 mV (fundamental and fold)
and 2.4 mV (sum, and common mode) at the nodes, close to their
levels in the mixer run. The switching RF quads turn about 2% of each
injected line into another (the 31-GHz run carries a few tenths of a mV at 29 GHz), so
the four conversions of a path are solved from all four runs together. The
injection deck reaches the IF nodes through a copy of the receiver level
whose port list also names if_ip, if_in, if_qp and if_qn, with no instance
added or moved, and its injection resistors come after the receiver. At
seed 3 the operating point of this deck with its injection resistors left
open gives the differential DC of model_mixers.sp at both baseband outputs to
all ten printed digits (22.137858 and 7.718085 mV), and 22.137889 and
7.718095 mV with them in place, while without mismatch both outputs read
under 1 nV. The injection deck keeps ngspice's default solver, because with
KLU its operating point failed at seed 3 ("timestep too small"), and the
default solver took the same time (8.4 against 8.1 s for one run).

With every run at the lines of a 61-GHz tone, the baseband that the model
composed from the two kinds of run lay within 0.07 dB and 0.33 degrees of
the mixer run's own baseband on both paths at tt, and within 0.22 dB and
1.45 degrees at seed 1 (``signoff sim signoff/rx60.toml model --samples
20``, commit a5e9206), so the four lines account for the output. With the
mixer run at 60.5 GHz the same check (compose_i_db, compose_i_deg and the Q
figures) carries the common offset of the injection runs named above. The model also prints
mixer_run_suppression_db, the suppression of the mixer run's own baseband,
which is no prediction and serves only to separate the composition's error
from that of the 60.5-GHz run.

The noise figure adds to the front end's noise the mixers' baseband noise
density from .noise with the LO held static, referred to the filter output by
the mixers' conversion gain from the transient. This is an estimate, because
ngspice has no periodic noise analysis. It leaves out noise folded by the
switching, and the model prints it as nf_db beside front_nf_db.

Figures
-------

model.bench prints the figures below. A missing vector, an unprinted value or
an ngspice error stops it with a non-zero exit.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - suppression_db, gain_db, evm_pct, evm_replica_pct
     - the model's prediction
   * - iq_gain_error_db, iq_phase_error_deg
     - magnitude and phase of r, the whole receiver's I/Q error
   * - ``ppf_``, ``rf_``, ``if_`` and ``if_fold_`` with ``gain_error_db``
       and ``phase_error_deg``
     - Q over I of each stage, if_fold being the IF pair's conversion of
       the fold line
   * - alpha_i, beta_i, alpha_q, beta_q, each with _deg
     - the lines beyond the fundamental over the fundamental at baseband
   * - compose_i_db, compose_i_deg, compose_q_db, compose_q_deg
     - composed baseband over the mixer run's own, a check of the
       composition
   * - first_order_suppression_db
     - the prediction with alpha alone
   * - mixer_run_suppression_db
     - the suppression of the mixer run's own baseband (no prediction)
   * - rf_lo_skew_deg, if_lo_skew_deg
     - LO phase of the Q quads less that of the I quads
   * - front_nf_db, nf_db, snr_db
     - noise figures and the SNR at -40 dBm
   * - chain_suppression_db
     - the chain's suppression, at every corner without mismatch and at
       seeds 1 to 5
   * - chain_gain_db, gain_error_db, error_db
     - without mismatch: the chain's gain, and the model less the chain in
       gain and in suppression
   * - seed_error_db
     - at seeds 1 to 5: the model less the chain in suppression

gain_db is the product of the block gains: the filter's I output per
incident volt from the .ac run, times the I path's composed conversion from
its filter output to baseband. At tt it reads 21.63 dB against the chain's
21.74 dB, within the 1 dB that the design review asks of it (commit
a5e9206).

The row suppression_mismatch reads chain_suppression_db from this
testbench at seeds 1 to 5 rather than the chain testbench's own runs, so the
five chain runs are made once. The chain run of the model testbench gave
22.9038, 25.3691 and 40.5238 dB at seeds 1 and 2 and without mismatch, and
the chain testbench gave the same three values to all six printed digits
(working tree after commit 1a23a80, tt).

Agreement with the chain
------------------------

The model testbench runs the chain deck beside the model at every corner
without mismatch and at seeds 1 to 5, and prints the model less the chain as
error_db and seed_error_db. The locked row model_agreement judges error_db at
tt, and the row model_agreement_mismatch holds seed_error_db within 2 dB at
each of the five seeds. At tt and at the seeds the chain runs as its own
testbench does, to 20 ns with the 16-ns window. At the other corners no row
judges the comparison, and the chain stops at 8 ns and is read over one 4-ns
window from 4 ns, which takes about 40% of the CPU time. On 20-ns runs at
every corner (commit a5e9206) that window gave the 16-ns figure to within
0.35 dB.

The figures come from the sign-off run in .ci/run on a fresh clone of
commit bcba33b (extracted core, model and transistors, ``make compare`` on
that run). Away from tt the chain column is the 4-ns window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain (dB)
     - Model (dB)
     - First order (dB)
     - Model - chain (dB)
   * - tt
     - 41.40
     - 41.17
     - 41.25
     - -0.23
   * - ss_hot
     - 45.05
     - 46.14
     - 46.09
     - +1.09
   * - ss_cold
     - 45.58
     - 46.43
     - 46.44
     - +0.86
   * - ff_cold
     - 49.79
     - 50.55
     - 51.03
     - +0.76
   * - ff_hot
     - 50.39
     - 52.74
     - 52.96
     - +2.35

.. list-table::
   :header-rows: 1

   * - Seed at tt
     - Chain (dB)
     - Model (dB)
     - Model - chain (dB)
   * - 1
     - 41.81
     - 41.29
     - -0.52
   * - 2
     - 26.43
     - 27.71
     - +1.28
   * - 3
     - 24.53
     - 24.45
     - -0.08
   * - 4
     - 28.75
     - 30.35
     - +1.61
   * - 5
     - 32.37
     - 31.85
     - -0.52

Above 45 dB of suppression r lies within about 0.01 of 1, and the model
reads 0.8 to 2.4 dB over the chain there (+2.35 dB at ff_hot, at 50 dB).
Two things that the model leaves out set this. First, ppf comes from the
.ac run, in which the RF mixers are biased but do not switch, while the
mixer stages are referred to the filter outputs of the transient, in which
the switching quads load the filter. Second, the mixer lines are those of a
60.5-GHz tone, 250 MHz above the chain's, and the injection runs those of a
61-GHz tone. Both errors are a few hundredths of a dB and degree in the
stage ratios, so they matter only above about 40 dB. With the earlier
61-GHz mixer run and the receiver of commit a5e9206 the model read 8.6 and
9.7 dB over the chain at ss_hot and ss_cold, at 54 and 55 dB. In the
mixer run of that receiver the filter outputs themselves carried 43.7 and
45.0 dB of image rejection at ss_hot and ss_cold, against 47.5 and 48.9 dB
in the .ac run at 60.25 GHz, and a mixer run at 60.25 GHz with a 4-ns window
gave 55.9 and 56.5 dB from its own baseband outputs, close to the chain
(single runs outside the testbench).

Under ``signoff run``, a row with samples = 5 on a testbench that another row
runs at 20 samples judges exactly seeds 1 to 5 of the same 20 runs, so
chain_suppression_db and seed_error_db need only be printed there, and a
seed among 1 to 5 that prints neither fails the row (checked with a scratch
configuration and a stand-in command testbench). ``signoff sim --samples N``
instead applies N to every row that has samples, so there the five-seed rows
report seeds 6 to N as not measured.

Fraction under the limit
------------------------

``make yield`` reads iq_gain_error_db, iq_phase_error_deg and suppression_db
of the model's 20 seeds at tt from the last sign-off run
(build/signoff/rx60), fits a bivariate normal to the gain and phase errors
with scipy.stats, and integrates it outside the 20-dB contour of
``20 log10 |(1 + r) / (1 - r)|``. It prints the fit and the fraction as an
estimate. On the run above the seeds give a gain error of -0.21 dB mean and
0.49 dB sigma and a phase error of +0.84 degrees mean and 3.76 degrees
sigma, with a correlation of -0.21. None of the 20 seeds lies under 20 dB
(worst 21.17 dB, seed 20), and the fit puts 0.96% of dice under 20 dB at tt.
This is an estimate from 20 samples of the model, not a measured yield.

