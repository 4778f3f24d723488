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
     - I baseband, differential, from 450-ohm collector loads to vcc (2.03 V
       common mode at tt, chain testbench of the sign-off run of commit
       bcba33b, extracted core); specified into 1 kohm differential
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
   * - Supply rise from 0 V
     - 50 us or longer from 0 V to vcc with en at either level: held low
       through the rise and raised 2 us or more after it, or following vcc.
       With en following vcc, 10 us or longer. Faster rises are outside the
       rating and fail the 1.5-V collector-emitter limit on the LNA cascode
       (xlna Q2): a 10-us rise with en held low reads 1.508 to 1.557 V at
       the five corners, a 20-us rise 1.503 V at ffmos_hot_high, and a
       10-ns rise with en following vcc 2.35 to 2.60 V at the five corners
       (a 1-us rise with en following vcc read 1.30 to 1.34 V there, and is
       not rated). These come from copies of the start-up testbench with en
       driven through 500 ohm, run outside the sign-off on commit d50df0f
       with the extracted core. The start-up testbench itself powers up in
       50 us with en held low and in 10 us with en following vcc, and
       hbt_vce_startup takes the higher of the two: 1.296 to 1.416 V at the
       five corners and 1.258 to 1.445 V at the twelve crossed corners
       (start-up testbench of commit 2fe6ab3, extracted core)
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
d49081f. It was written by `python3 -m measure.report --rst` from that run's
values.csv. Every row but hbt_vce_startup, which includes the start-up
testbench's 50-us power-up with en held low, reads as in the sign-off run of
commit bcba33b, and so do the model's figures below; the curves come from
that earlier run.
Each cell is the worst value at that corner; image_rejection is the worst of
20 mismatch seeds at tt, suppression_mismatch and model_agreement_mismatch
of 5 and model_suppression_mismatch of 20. "extracted core" means that the testbench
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
     - 41.4
     - 44.98
     - 45.55
     - 49.99
     - 50.31
     - extracted core
     - met
   * - image_rejection
     - >= 25 dB
     - 35.9 (worst of 20)
     -  
     -  
     -  
     -  
     - extracted core
     - met
   * - gain
     - >= 10 dB
     - 20.34
     - 13.53
     - 15.62
     - 26.33
     - 24.39
     - extracted core
     - met
   * - noise_figure
     - <= 9 dB
     - 4.695
     - 6.941
     - 5.104
     - 3.175
     - 4.468
     - extracted core
     - met
   * - return_loss
     - >= 8 dB
     - 17.85
     - 13.34
     - 14.96
     - 19.58
     - 20.34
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
     - 87.35
     -  
     -  
     -  
     -  
     - extracted core
     - met
   * - hbt_vce
     - <= 1.5 V
     - 1.29
     - 1.309
     - 1.253
     - 1.319
     - 1.344
     - extracted core
     - met
   * - hbt_vce_wake
     - <= 1.5 V
     - 1.325
     - 1.302
     - 1.336
     - 1.422
     - 1.351
     - extracted core
     - met
   * - hbt_vce_startup
     - <= 1.5 V
     - 1.328
     - 1.296
     - 1.311
     - 1.416
     - 1.379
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
     - 34.88
     - 32.8
     - 24.7
     - 38.08
     - 48.46
     - extracted core
     - met
   * - model_agreement
     - -2 to 2 dB
     - -0.2341
     -  
     -  
     -  
     -  
     - model (extracted core)
     - met
   * - suppression_57g
     - >= 20 dB
     - 41.1
     - 48.48
     - 47.15
     - 54.15
     - 54.82
     - extracted core
     - stretch, met
   * - suppression_63g
     - >= 20 dB
     - 42.96
     - 39.38
     - 40.04
     - 43.92
     - 44.36
     - extracted core
     - stretch, met
   * - input_p1db
     - -1 to 1 dB
     - 0.2561
     - 0.08838
     - 0.2157
     - 0.7679
     - 0.3953
     - extracted core
     - stretch, met
   * - off_current
     - <= 50 uA
     - 5.16
     - 5.405
     - 4.183
     - 5.571
     - 7.265
     - extracted core
     - met
   * - hbt_vce_min
     - >= 0.55 V
     - 0.721
     - 0.6598
     - 0.7465
     - 0.7715
     - 0.6534
     - extracted core
     - met
   * - hbt_vbc_max
     - <= 0.3 V
     - 0.1576
     - 0.1144
     - 0.19
     - 0.1773
     - 0.1175
     - extracted core
     - met
   * - suppression_mismatch
     - >= 20 dB
     - 24.53 (worst of 5)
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
   * - filter_common_mode
     - <= -20 dB
     - -48.57
     - -40.5
     - -41.06
     - -49.09
     - -48.6
     - extracted core
     - met
   * - replica_floor
     - <= -10 dB
     - -27.69
     - -21.47
     - -29.8
     - -10.69
     - -11.94
     - extracted core
     - met
   * - baseband_dc
     - <= 2 mV
     - 0.3799
     - 0.4627
     - 0.2716
     - 0.4944
     - 0.709
     - extracted core
     - met
   * - lo_path_resistance
     - >= 0 ohm
     - 6.507
     - 11.4
     - 9.264
     - 3.58
     - 4.91
     - extracted core
     - met
   * - model_suppression
     - >= 20 dB
     - 41.17
     - 46.14
     - 46.43
     - 50.55
     - 52.74
     - model (extracted core)
     - met
   * - model_suppression_mismatch
     - >= 20 dB
     - 21.17 (worst of 20)
     -  
     -  
     -  
     -  
     - model (extracted core)
     - met
   * - model_agreement_mismatch
     - -2 to 2 dB
     - 1.607 (worst of 5)
     -  
     -  
     -  
     -  
     - model (extracted core)
     - met
   * - model_evm
     - <= 10 %
     - 1.501
     - 2.346
     - 1.873
     - 0.8528
     - 0.9859
     - model (extracted core)
     - met

Every row is met, the stretch rows included. One item is open: the planted
fault ppf_q_capacitor_doubled is not caught (README, Planted faults). The
gain spans 13.5 (ss_hot) to 26.3 dB (ff_cold). The splitter, both RF mixers
and the LO buffer run on PTAT currents, so temperature moves the gain by
about 2 dB within a process corner, and the rest of the spread comes from the
HBT and resistor corners (design failure notes, Bias shaped in temperature).
model_suppression_mismatch is met at 21.2 dB worst of 20 seeds and the
five-seed chain row at 24.5 dB worst. A bivariate normal fitted to the 20
model seeds' I/Q errors puts 0.96% of dice under 20 dB at tt (``make yield``,
an estimate).

Model
-----

The model (doc/model.rst) predicts suppression and 16-QAM EVM from the
filter's I/Q ratio (.ac), the RF mixer pairs' lines at the IF nodes (a 3-ns
transient with a 60.5-GHz tone), the IF mixer pairs' conversion of each of
those lines (four injection runs), and the noise from .noise. The LO
third-harmonic fold enters as alpha and the sum product and common-mode
feedthrough as beta. Its figures at each corner, from the same run, with the
chain's suppression that the model testbench runs beside it:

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
     - 41.2
     - 46.1
     - 46.4
     - 50.5
     - 52.7
   * - gain (dB)
     - 20.3
     - 13.2
     - 15.4
     - 26.4
     - 24.4
   * - filter I/Q error (dB, degrees)
     - -0.04, 0.96
     - -0.07, -0.28
     - -0.07, -0.17
     - -0.02, 0.19
     - -0.02, 0.21
   * - RF mixer pair (dB, degrees)
     - -0.00, 0.01
     - -0.00, 0.01
     - -0.00, 0.02
     - -0.00, 0.01
     - -0.00, -0.01
   * - IF mixer pair (dB, degrees)
     - -0.00, -0.00
     - -0.00, -0.01
     - -0.00, -0.01
     - -0.01, 0.02
     - -0.00, 0.01
   * - alpha of the I path
     - 0.148 at -130 degrees
     - 0.113 at -98 degrees
     - 0.139 at -125 degrees
     - 0.181 at -155 degrees
     - 0.160 at -135 degrees
   * - beta of the I path
     - 0.042 at 90 degrees
     - 0.032 at 93 degrees
     - 0.024 at 95 degrees
     - 0.057 at 85 degrees
     - 0.063 at 88 degrees
   * - noise figure, front end (dB)
     - 4.70
     - 6.95
     - 5.11
     - 3.18
     - 4.48
   * - noise figure with the mixers' estimate (dB)
     - 8.7
     - 14.2
     - 12.1
     - 5.0
     - 6.6
   * - EVM at -40 dBm (%)
     - 1.50
     - 2.35
     - 1.87
     - 0.85
     - 0.99
   * - chain suppression (dB)
     - 41.4
     - 45.0
     - 45.6
     - 49.8
     - 50.4
   * - model less chain (dB)
     - -0.23
     - +1.09
     - +0.86
     - +0.76
     - +2.35

The filter sets the nominal replica at tt, and the mixer pairs add a few
hundredths of a dB and a few tenths of a degree in place. The mixers' noise
is an estimate from .noise with the LO held static, so it leaves out noise
folded by the switching. EVM assumes 16-QAM at 500 Mbaud with
root-raised-cosine pulses and a matched filter, whose noise bandwidth equals
the symbol rate, and is set by the replica and the noise in about equal parts.

At tt without mismatch the model's suppression is 0.23 dB under the chain's
(model_agreement). At the five seeds of the chain's mismatch row, where
suppression lies between 24 and 42 dB, the model testbench's own chain runs
give:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Seed
     - Chain (dB)
     - Model (dB)
     - Model less chain (dB)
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

Curves
------

The curves are drawn by model/curves.py (`make linearity` and `make curves`)
from the sign-off run of commit bcba33b, and each picture names its run.

Gain and replica suppression across the band at tt. The points are the
transistor runs with the extracted core (band57, chain and band63, each with
its own LO). The lines are the model, with the filter from an .ac sweep and
the mixers' figures (with alpha and beta) held at those of the 60.5-GHz run
with a 30-GHz LO, so they
leave out the IF tanks' detuning at the band edges.

.. image:: curve_band.png

Replica suppression over 20 mismatch seeds at tt, from the model, with the
five seeds of the chain's row marked.

.. image:: curve_seeds.png

Gain against input power at 60.25 GHz and tt, on transistors with the
extracted core. Each level is a run of its own from the compress testbench of
the sign-off run, 8 ns long with a 4-ns window (`make linearity`, all seven
levels ran). The gain falls 0.26 dB from -40 to -30 dBm and 0.87 dB at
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
168.6 x 76.4 um (12,883 um2) with 482.1 fF of extracted wiring capacitance,
and passes DRC and LVS with the kit's decks (rx_core.toml, same run). The
filter is a four-fold pinwheel, each slice a quarter turn of the previous one
with a dummy resistor at its end, and the two mixers are one cell placed
twice, mirrored about the signal axis, so the LO and IF routes of I and Q are
mirror images of equal length and neighbours. Within each mixer the IF leads
run on the outer sides of the quad and the LO lines cross between them, so
p and n couple alike to every quad base (within 0.023 fF in the extraction
of commit dca9c08), and the LO pins load 3.54 and 3.58 fF.
