rx60 datasheet
==============

rx60 is a 60-GHz half-RF receiver front end in IHP SG13G2. It takes a
single-ended antenna port and one real 30-GHz LO and delivers quadrature
baseband outputs. A cascode LNA and an emitter-coupled splitter drive a
two-stage RC polyphase filter, whose one-sided output feeds two RF Gilbert
mixers, 30-GHz tanks and two IF Gilbert mixers. Because the spectrum at the
RF mixers is one-sided, the LO third harmonic folds the band onto the channel
coherently, and the replica at the negative baseband frequency is set only by
the I/Q balance of the path. The filter and both RF mixers form the drawn
core, rx_core. A Delta-VBE reference with start-up and enable biases every
block.

Block diagram
-------------

::

               +---------------------- rx_core ----------------------+
   rfin - lna - splitter - ppf =I= rf_mixer_i =|- tank_i - if_mixer_i - bbip, bbin
                            |                  |
                            +=Q= rf_mixer_q ===|- tank_q - if_mixer_q - bbqp, bbqn
               +-----------------------^------------------------------+     ^
   lop, lon - lo_buffer ---------------+------------------------------------+
   en - reference - bias currents to every block

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Level and impedance
   * - rfin
     - input
     - antenna, 50 ohm, DC-blocked inside; return loss at least 8 dB from
       58 to 62 GHz
   * - lop, lon
     - input
     - LO, 30 GHz (28.5 to 31.5 GHz across the band), 0 dBm available
       differential (0.447 V peak EMF behind 50 ohm on each side),
       DC-blocked and terminated in 50 ohm per side inside
   * - bbip, bbin
     - output
     - I baseband, differential, from 450-ohm collector loads to vcc (2.07 V
       common mode at tt, chain testbench of the sign-off run of commit
       44b6e1f, extracted core); specified into 1 kohm differential
   * - bbqp, bbqn
     - output
     - Q baseband, as I
   * - en
     - input
     - enable, CMOS level referred to vcc, high is on, asynchronous
   * - vcc
     - supply
     - 2.38 to 2.63 V
   * - vee
     - ground
     - substrate and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vcc
     - 2.38 to 2.63 V
   * - Temperature
     - -20 to 85 C
   * - Corners judged
     - tt (2.5 V, 27 C), ss_hot (2.38 V, 85 C), ss_cold (2.38 V, -20 C),
       ff_cold (2.63 V, -20 C) and ff_hot (2.63 V, 85 C), with resistors,
       capacitors and HBTs at their worst case for ss and best case for ff,
       and twelve crossed corners for start-up and LO-path stability
   * - RF input
     - 57 to 63 GHz, -40 dBm for the specified figures
   * - Load
     - 1 kohm across each baseband pair

Characteristics
---------------

The table gives every row of the specification and the project's own rows
at each corner, from the sign-off run in .ci/run on a fresh clone of commit
44b6e1f. It was written by `make results` (measure/report.py) from that run.
Each cell is the worst value at that corner; image_rejection is the worst of
20 mismatch seeds at tt, suppression_mismatch of 5 and
model_suppression_mismatch of 20. "extracted core" means that the testbench
ran with the filter and both RF mixers from their extracted layout and the
other blocks from their schematics with estimated wire loads, and "model"
that the figure is the model's (Model, below). Power is limited at tt only.

.. list-table::
   :header-rows: 1
   :widths: 18 12 9 9 9 9 9 14 11

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - from
     - status
   * - suppression
     - >= 20 dB
     - 39.84
     - 52.45
     - 54.56
     - 43.57
     - 44.47
     - extracted core
     - met
   * - image_rejection
     - >= 25 dB
     - 34.54 (worst of 20)
     -  
     -  
     -  
     -  
     - extracted core
     - met
   * - gain
     - >= 10 dB
     - 20.3
     - 11.99
     - 17.34
     - 27.14
     - 22.95
     - extracted core
     - met
   * - noise_figure
     - <= 9 dB
     - 4.957
     - 7.651
     - 5.345
     - 3.247
     - 4.736
     - extracted core
     - met
   * - return_loss
     - >= 8 dB
     - 17.91
     - 13.39
     - 15.03
     - 19.64
     - 20.34
     - extracted core
     - met
   * - wake_up
     - <= 100 ns
     - 16
     - 16
     - 16
     - 12
     - 16
     - extracted core
     - met
   * - power
     - <= 120 mW
     - 79.32
     -  
     -  
     -  
     -  
     - extracted core
     - met
   * - hbt_vce
     - <= 1.5 V
     - 1.291
     - 1.283
     - 1.284
     - 1.324
     - 1.314
     - extracted core
     - met
   * - hbt_vce_wake
     - <= 1.5 V
     - 1.322
     - 1.238
     - 1.335
     - 1.418
     - 1.35
     - extracted core
     - met
   * - hbt_vce_startup
     - <= 1.5 V
     - 1.302
     - 1.28
     - 1.275
     - 1.414
     - 1.356
     - extracted core
     - met
   * - function_typical
     - 249 to 251 MHz
     - 250
     -  
     -  
     -  
     -  
     - extracted core
     - met
   * - function
     - 249 to 251 MHz
     - 250
     - 250
     - 250
     - 250
     - 250
     - extracted core
     - met
   * - lna_stability
     - >= 1
     - 1.173
     - 1.173
     - 1.173
     - 1.173
     - 1.172
     - extracted core
     - met
   * - startup
     - >= 10 mA
     - 31.67
     - 26.77
     - 26.32
     - 37.68
     - 38.35
     - extracted core
     - met
   * - model_agreement
     - -2 to 2 dB
     - 0.06416
     -  
     -  
     -  
     -  
     - model (extracted core)
     - met
   * - suppression_57g
     - >= 20 dB
     - 40.93
     - 47.12
     - 45.07
     - 40.37
     - 43.02
     - extracted core
     - stretch, met
   * - suppression_63g
     - >= 20 dB
     - 41.89
     - 40.71
     - 42.74
     - 42.03
     - 42.31
     - extracted core
     - stretch, met
   * - input_p1db
     - -1 to 1 dB
     - 0.4136
     - 0.1411
     - 0.2861
     - 1.487
     - 0.5835
     - extracted core
     - stretch, missed
   * - off_current
     - <= 50 uA
     - 5.084
     - 5.326
     - 4.122
     - 5.485
     - 7.146
     - extracted core
     - met
   * - hbt_vce_min
     - >= 0.55 V
     - 0.721
     - 0.6598
     - 0.7516
     - 0.7715
     - 0.6534
     - extracted core
     - met
   * - hbt_vbc_max
     - <= 0.3 V
     - 0.173
     - 0.156
     - 0.1783
     - 0.1791
     - 0.1665
     - extracted core
     - met
   * - suppression_mismatch
     - >= 20 dB
     - 20.6 (worst of 5)
     -  
     -  
     -  
     -  
     - extracted core
     - met
   * - startup_current_ratio
     - 0.95 to 1.05
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted core
     - met
   * - replica_floor
     - <= -10 dB
     - -7.579
     - -1.227
     - 6.122
     - 2.434
     - -2.494
     - extracted core
     - missed
   * - lo_path_resistance
     - >= 0 ohm
     - 6.625
     - 12.82
     - 9.38
     - 1.866
     - 4.449
     - extracted core
     - met
   * - model_suppression
     - >= 20 dB
     - 39.91
     - 56.9
     - 54.2
     - 44.27
     - 45.53
     - model (extracted core)
     - met
   * - model_suppression_mismatch
     - >= 20 dB
     - 15.35 (worst of 20)
     -  
     -  
     -  
     -  
     - model (extracted core)
     - missed
   * - model_evm
     - <= 10 %
     - 1.583
     - 2.648
     - 1.559
     - 0.9843
     - 1.156
     - model (extracted core)
     - met

Three items are open. replica_floor misses because one line at +500 MHz lies
41 to 54 dB under the tone while the replica lies 40 to 55 dB under it.
model_suppression_mismatch reads 15.3 dB at one seed of 20, and two more
seeds lie at 19.7 and 19.8 dB, so about one receiver in seven would show less
than 20 dB of replica suppression before calibration. The five-seed chain row
is met at 20.6 dB worst. input_p1db, a stretch row, misses at ff_cold
(1.49 dB of drop at -30 dBm), where the gain is 27.1 dB. The gain spans 12.0
(ss_hot) to 27.1 dB (ff_cold), because every bias current is flat in
temperature.

Model
-----

The model (doc/model.rst) predicts suppression and 16-QAM EVM from the
filter's I/Q ratio (.ac), the RF and IF mixer pairs' conversions and the LO
third-harmonic fold of each path (a 2-ns transient), and the noise from
.noise. Its figures at each corner, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - suppression (dB)
     - 39.9
     - 56.9
     - 54.2
     - 44.3
     - 45.5
   * - gain (dB)
     - 20.1
     - 11.5
     - 16.9
     - 27.2
     - 22.9
   * - filter I/Q error (dB, degrees)
     - -0.03, 0.94
     - -0.06, -0.30
     - -0.05, -0.20
     - -0.01, 0.18
     - -0.00, 0.20
   * - RF mixer pair (dB, degrees)
     - 0.01, 0.07
     - 0.02, 0.08
     - 0.02, 0.07
     - 0.00, 0.04
     - 0.01, 0.06
   * - IF mixer pair (dB, degrees)
     - 0.08, 0.17
     - 0.04, 0.14
     - 0.05, 0.23
     - 0.11, -0.14
     - 0.09, -0.04
   * - alpha of the I path
     - 0.177 at -154 degrees
     - 0.134 at -141 degrees
     - 0.185 at -146 degrees
     - 0.211 at -169 degrees
     - 0.166 at -162 degrees
   * - noise figure, front end (dB)
     - 4.97
     - 7.67
     - 5.36
     - 3.26
     - 4.75
   * - noise figure with the mixers' estimate (dB)
     - 8.7
     - 15.4
     - 10.8
     - 4.7
     - 7.2
   * - EVM at -40 dBm (%)
     - 1.58
     - 2.65
     - 1.56
     - 0.98
     - 1.16

The filter sets the nominal replica at tt, and the mixer pairs add a few
hundredths of a dB and a few tenths of a degree in place. The mixers' noise
is an estimate from .noise with the LO held static, so it leaves out noise
folded by the switching. EVM assumes 16-QAM at 500 Mbaud with
root-raised-cosine pulses and a matched filter, whose noise bandwidth equals
the symbol rate, and is set by the replica and the noise in about equal parts.

At tt without mismatch the model's suppression is 0.06 dB above the chain's
and its gain 0.20 dB under it (model_agreement). At the five seeds of the
chain's mismatch row, `make compare` on the same run gives:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Seed
     - Chain (dB)
     - Model (dB)
     - Model less chain (dB)
   * - 1
     - 21.49
     - 21.86
     - +0.37
   * - 2
     - 29.59
     - 29.09
     - -0.50
   * - 3
     - 25.77
     - 25.65
     - -0.12
   * - 4
     - 20.60
     - 20.76
     - +0.17
   * - 5
     - 29.29
     - 29.32
     - +0.03

Curves
------

The curves are drawn by model/curves.py (`make linearity` and `make curves`)
from the sign-off run of commit 44b6e1f, and each picture names its run.

Gain and replica suppression across the band at tt. The points are the
transistor runs with the extracted core (band57, chain and band63, each with
its own LO). The lines are the model, with the filter from an .ac sweep and
the mixers' figures held at those of the 61-GHz run with a 30-GHz LO, so they
leave out the IF tanks' detuning at the band edges.

.. image:: curve_band.png

Replica suppression over 20 mismatch seeds at tt, from the model, with the
five seeds of the chain's row marked.

.. image:: curve_seeds.png

Gain against input power at 60.25 GHz and tt, on transistors with the
extracted core. Each level is a run of its own from the compress testbench of
the sign-off run, 8 ns long with a 4-ns window (`make linearity`, all seven
levels ran). The gain falls 0.41 dB from -40 to -30 dBm and 1.39 dB at
-25 dBm.

.. image:: curve_compression.png

Wake-up from a long sleep: the gain of I and Q in each 4-ns window after
enable rises, against its final value, at tt, ss_cold and ff_hot (wake
testbench of the sign-off run).

.. image:: curve_wake.png

Input match from 50 to 70 GHz at tt, an .ac sweep of the s11 testbench's deck
from the sign-off run. The limit holds from 58 to 62 GHz (shaded).

.. image:: curve_s11.png

Layout
------

.. image:: rx_core_layout.png

The drawn core, rx_core, holds the polyphase filter and both RF mixers. It is
168.9 x 76.4 um (12,914 um2) with 470.5 fF of extracted wiring capacitance,
and passes DRC and LVS with the kit's decks (rx_core.toml, same run). The
filter is a four-fold pinwheel, each slice a quarter turn of the previous one
with a dummy resistor at its end, and the two mixers are one cell placed
twice, mirrored about the signal axis, so the LO and IF routes of I and Q are
mirror images of equal length and neighbours.
