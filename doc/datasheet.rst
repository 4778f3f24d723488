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
     - I baseband, differential, from 450-ohm collector loads to vcc (2.02 V
       common mode at tt, chain testbench of the sign-off run of commit
       282a142, extracted core); specified into 1 kohm differential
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
282a142. It was written by `python3 -m measure.report --rst` from that run's
values.csv.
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
     - 40.52
     - 54.41
     - 55.34
     - 48.93
     - 44.44
     - extracted core
     - met
   * - image_rejection
     - >= 25 dB
     - 34.7 (worst of 20)
     -  
     -  
     -  
     -  
     - extracted core
     - met
   * - gain
     - >= 10 dB
     - 21.74
     - 14.33
     - 16.81
     - 28.12
     - 25.8
     - extracted core
     - met
   * - noise_figure
     - <= 9 dB
     - 4.816
     - 7.289
     - 5.313
     - 3.207
     - 4.549
     - extracted core
     - met
   * - return_loss
     - >= 8 dB
     - 17.92
     - 13.41
     - 15.04
     - 19.67
     - 20.4
     - extracted core
     - met
   * - wake_up
     - <= 100 ns
     - 16
     - 16
     - 16
     - 12
     - 12
     - extracted core
     - met
   * - power
     - <= 120 mW
     - 86.35
     -  
     -  
     -  
     -  
     - extracted core
     - met
   * - hbt_vce
     - <= 1.5 V
     - 1.291
     - 1.297
     - 1.252
     - 1.319
     - 1.341
     - extracted core
     - met
   * - hbt_vce_wake
     - <= 1.5 V
     - 1.325
     - 1.291
     - 1.336
     - 1.422
     - 1.351
     - extracted core
     - met
   * - hbt_vce_startup
     - <= 1.5 V
     - 1.305
     - 1.28
     - 1.275
     - 1.417
     - 1.36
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
     - 34.48
     - 32.08
     - 24.52
     - 37.75
     - 47.41
     - extracted core
     - met
   * - model_agreement
     - -2 to 2 dB
     - -0.02777
     -  
     -  
     -  
     -  
     - model (extracted core)
     - met
   * - suppression_57g
     - >= 20 dB
     - 41.5
     - 48.35
     - 52.05
     - 45.24
     - 43.05
     - extracted core
     - stretch, met
   * - suppression_63g
     - >= 20 dB
     - 42.26
     - 40.81
     - 41.97
     - 43.83
     - 42.02
     - extracted core
     - stretch, met
   * - input_p1db
     - -1 to 1 dB
     - 0.3629
     - 0.1107
     - 0.267
     - 1.29
     - 0.6125
     - extracted core
     - stretch, missed
   * - off_current
     - <= 50 uA
     - 5.152
     - 5.394
     - 4.175
     - 5.564
     - 7.256
     - extracted core
     - met
   * - hbt_vce_min
     - >= 0.55 V
     - 0.721
     - 0.6598
     - 0.7369
     - 0.7538
     - 0.6534
     - extracted core
     - met
   * - hbt_vbc_max
     - <= 0.3 V
     - 0.1605
     - 0.1167
     - 0.1921
     - 0.18
     - 0.1212
     - extracted core
     - met
   * - suppression_mismatch
     - >= 20 dB
     - 22.9 (worst of 5)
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
     - -16.07
     - -0.5542
     - -10.78
     - 0.847
     - -4.42
     - extracted core
     - missed
   * - lo_path_resistance
     - >= 0 ohm
     - 6.684
     - 12.33
     - 10.02
     - 2.392
     - 4.387
     - extracted core
     - met
   * - model_suppression
     - >= 20 dB
     - 40.5
     - 62.52
     - 66.75
     - 50.61
     - 45.89
     - model (extracted core)
     - met
   * - model_suppression_mismatch
     - >= 20 dB
     - 20.09 (worst of 20)
     -  
     -  
     -  
     -  
     - model (extracted core)
     - met
   * - model_evm
     - <= 10 %
     - 1.474
     - 2.201
     - 1.664
     - 0.8098
     - 1.046
     - model (extracted core)
     - met

Two items are open. replica_floor misses at ss_hot, ff_cold and ff_hot,
because one line at +500 MHz lies from 4.4 dB under (ff_hot) to 0.8 dB above
(ff_cold) the replica, against the 10 dB under it that the row asks; at tt
and ss_cold it lies 16.1 and 10.8 dB under it. The planted fault ppf_q_capacitor_doubled is
not caught (README, Planted faults). input_p1db, a stretch row, misses at
ff_cold (1.29 dB of drop at -30 dBm), where the gain is 28.1 dB. The gain
spans 14.3 (ss_hot) to 28.1 dB (ff_cold). The splitter, both RF mixers and
the LO buffer run on PTAT currents, so temperature moves the gain by about
2.4 dB within a process corner; the rest of the spread comes from the HBT
and resistor corners (design failure notes, Bias shaped in temperature).
model_suppression_mismatch is met at 20.1 dB worst of 20 seeds, by 0.1 dB,
and the five-seed chain row at 22.9 dB worst.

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
     - 40.5
     - 62.5
     - 66.7
     - 50.6
     - 45.9
   * - gain (dB)
     - 21.6
     - 13.8
     - 16.5
     - 28.2
     - 25.8
   * - filter I/Q error (dB, degrees)
     - -0.03, 0.94
     - -0.06, -0.30
     - -0.05, -0.20
     - -0.01, 0.18
     - -0.01, 0.20
   * - RF mixer pair (dB, degrees)
     - 0.01, 0.08
     - 0.02, 0.08
     - 0.02, 0.08
     - 0.00, 0.06
     - 0.01, 0.04
   * - IF mixer pair (dB, degrees)
     - 0.05, 0.14
     - 0.03, 0.14
     - 0.03, 0.13
     - 0.06, -0.09
     - 0.08, 0.06
   * - alpha of the I path
     - 0.153 at -152 degrees
     - 0.120 at -137 degrees
     - 0.143 at -150 degrees
     - 0.182 at -166 degrees
     - 0.166 at -154 degrees
   * - noise figure, front end (dB)
     - 4.83
     - 7.31
     - 5.33
     - 3.22
     - 4.56
   * - noise figure with the mixers' estimate (dB)
     - 8.1
     - 13.8
     - 11.4
     - 4.5
     - 6.2
   * - EVM at -40 dBm (%)
     - 1.47
     - 2.20
     - 1.66
     - 0.81
     - 1.05

The filter sets the nominal replica at tt, and the mixer pairs add a few
hundredths of a dB and a few tenths of a degree in place. The mixers' noise
is an estimate from .noise with the LO held static, so it leaves out noise
folded by the switching. EVM assumes 16-QAM at 500 Mbaud with
root-raised-cosine pulses and a matched filter, whose noise bandwidth equals
the symbol rate, and is set by the replica and the noise in about equal parts.

At tt without mismatch the model's suppression is 0.03 dB under the chain's
and its gain 0.18 dB under it (model_agreement). At the five seeds of the
chain's mismatch row, `make compare` on the same run gives:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Seed
     - Chain (dB)
     - Model (dB)
     - Model less chain (dB)
   * - 1
     - 22.90
     - 23.26
     - +0.35
   * - 2
     - 25.37
     - 25.07
     - -0.30
   * - 3
     - 31.28
     - 31.39
     - +0.10
   * - 4
     - 24.87
     - 25.03
     - +0.16
   * - 5
     - 26.96
     - 26.95
     - -0.02

Curves
------

The curves are drawn by model/curves.py (`make linearity` and `make curves`)
from the sign-off run of commit 282a142, and each picture names its run.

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
levels ran). The gain falls 0.36 dB from -40 to -30 dBm and 1.20 dB at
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
