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
     - I baseband, differential, from 450-ohm collector loads to vcc (about
       2.07 V common mode at tt); specified into 1 kohm differential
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

RESULTS

Model
-----

MODEL

Curves
------

CURVES

Layout
------

.. image:: rx_core_layout.png

LAYOUT
