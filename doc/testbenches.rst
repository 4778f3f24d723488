Testbenches
===========

Every testbench drives the receiver's real ports through real impedances.
The antenna port is fed from a 50-ohm source, the LO from two 50-ohm sources
in antiphase (each an EMF of 0.447 V peak, so 0 dBm available differential),
en from a 100-ps edge where it moves, and each baseband pair is loaded with
1 kohm differential. The receiver is the whole rx60 netlist (spice/rx60.spice)
with every block on transistors and the reference supplying every bias.

Transient testbenches use trapezoidal integration with a 1-ps maximum step.
The start-up testbench uses gear integration, because the trapezoidal rule
stalls an HBT at near-zero current during the supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - Testbench
     - Analysis
     - Figures
   * - chain
     - Transient from the operating point to 20 ns with a 60.25-GHz tone at
       -40 dBm and a 30-GHz LO. The window from 4 to 20 ns is linearised at
       1 ps.
     - suppression_db, gain_db, tone_mhz, floor_db, power_mw, vce_max_v,
       vce_min_v, vbc_max_v, bb_dc_mv (the larger magnitude of the mean
       differential I and Q outputs over the window, with bb_dc_i_mv and
       bb_dc_q_mv), and notes naming the device behind each headroom
       figure, the worst device of every block, the frequency of the
       largest other line and the 30-GHz LO amplitude at the IF nodes
   * - band57, band63
     - As chain with 57.25 and 63.25 GHz and LOs of 28.5 and 31.5 GHz, to
       8 ns, with one 4-ns window from 4 to 8 ns
     - as chain
   * - compress
     - As chain, -40 dBm until 8 ns and -30 dBm after, to 14 ns, one 4-ns
       window at each level (4 to 8 ns and 10 to 14 ns; the windows from 10
       and from 12 ns gave the same drop to 0.001 dB at all five corners in
       the sign-off run of commit 5dfe760)
     - gain_low_db, gain_high_db, drop_db
   * - irr
     - .ac at 60 GHz, LO ports terminated at their DC bias, filter outputs
       read at the core's test ports, 20 mismatch seeds
     - irr_db
   * - balance
     - .ac at 60.25 GHz, LO ports terminated at their DC bias, the filter
       outputs read at the core's test ports
     - cm_db (common mode over differential at the filter outputs, the
       larger of I and Q), cm_i_db, cm_q_db, split_db (splitter output
       amplitudes, p over n)
   * - nf
     - .noise at 60 GHz at the differential filter I output
     - nf_db
   * - s11
     - .ac from 58 to 62 GHz, 41 points
     - return_loss_db (worst in the band)
   * - stability
     - LNA and reference alone, two .ac runs from 1 to 150 GHz with 50-ohm
       ports
     - mu_min
   * - startup
     - Two transients from zero, LO and RF terminated without drive. The
       first: a 10-us supply ramp with en following the supply, en low from
       12 to 14 us, then 100 uA pulled from the reference core's PMOS gate
       line from 16.2 to 16.7 us (100-ns ramps), to 19.1 us in all. The
       second: a 50-us supply ramp, the fastest that the datasheet rates
       with en low, with en held low through it and raised at 52 us, to
       55 us in all, with steps of at most 50 ns.
     - icc_ma (the lower of the two on-phases), ioff_ua, icc_ratio,
       vce_max_following_v up to 16 us of the first run,
       vce_max_held_low_v over the whole second run, vce_max_v (the higher
       of the two), icc_held_low_ma after the second run's enable edge
   * - wake
     - One run with LO and RF running from t = 0. It starts from the
       en-low operating point, raises en at 4 ns, drops it again at
       28.1 ns, and ends at 34.2 ns.
     - final_gain_i_db, final_gain_q_db, off_gain_db, wake_ns, vce_max_v
       over the whole run, and a note with the device of the peak and
       whether it came asleep or after which edge
   * - model
     - Command testbench: the filter .ac, a 3-ns mixer transient with a
       60.5-GHz tone, four 2.5-ns transients with one line injected at the
       IF nodes, the noise runs, and the chain at every corner without
       mismatch (to 8 ns with one 4-ns window away from tt) and at seeds 1
       to 5 (doc/model.rst)
     - suppression_db, evm_pct, the stage errors, alpha and beta of each
       path, LO skews, nf_db, snr_db, chain_suppression_db, error_db
       without mismatch and seed_error_db at seeds 1 to 5
   * - lopath
     - Operating point with en high and every port terminated, a 2-us
       check transient with the start-up kick, then eight .ac runs from 1
       to 300 GHz (100 points a decade), each with a 1-A test current into
       one mixer quad base after its stopper
     - icc_op_ma, icc_started_ma, re_min_ohm, and a note naming the net,
       mode and frequency of the lowest value at every quad base

Measurement rules
-----------------

The transient testbenches settle 4 ns before their first window. A chain run
at tt from 0 to 24 ns, read from 4 to 20 ns and from 8 to 24 ns, gave 39.85
and 39.83 dB of suppression and 20.47 dB of gain in both windows (extracted
core, commit a37df3b). The transient testbenches use ngspice's KLU solver,
which gave the same figures to 0.01 dB for about a quarter less CPU time in
the chain run. The noise testbench keeps the default solver, because KLU
breaks .noise, and so do the model's mixer and injection runs and its chain
runs at mismatch seeds, because KLU lost the operating point at one seed.

The band-edge testbenches use one 4-ns window, which holds one cycle of the
baseband tone and whole cycles of every other tone, so the lines at +250 and
-250 MHz still fall on their own bins. On the chain waveforms of commit
05f94c5 at tt, the 4-ns window from 4 to 8 ns gave the suppression of the
16-ns window to 0.04 dB and the gain to 0.004 dB, nominal and for seeds 1
and 5. The chain keeps its 16-ns window, which the suppression row names.

The complex spectrum is the FFT of I + jQ over a window that holds whole
cycles of every tone, with I = bbip - bbin and Q = bbqp - bbqn. A line must
fall exactly on a bin, or the measurement fails. Suppression is the line at
+250 MHz over the line at -250 MHz. Gain is the 250-MHz amplitude of I over
the incident amplitude at the antenna port (3.162 mV at -40 dBm, 10 mV at
-30 dBm). tone_mhz is the strongest line within 2 GHz, DC excluded.

floor_db is the largest line within 2 GHz other than DC, the tone (at
+250 MHz) and the replica (at -250 MHz), relative to the replica. Harmonics
of the baseband tone count as other lines. It must lie at least 10 dB under the
replica, so that neither a spur nor the transient's own numerical floor can
set the suppression. The chain run notes the frequency of that line.

The noise figure is F = 1 + (No - Ns) / (Ns x 290 / T), where No is the total
output noise density, Ns the part due to the 50-ohm source resistor and T the
simulation temperature in kelvin.

The stability factor is mu = (1 - abs(S11)^2) / (abs(S22 - D conj(S11)) +
abs(S12 S21)) with D = S11 S22 - S12 S21. The S-parameters come from two .ac
runs, because ngspice's sp analysis crashes on the kit's HBT.

Headroom figures read the collector, base and emitter of every HBT in the
receiver, found by walking the netlists (measure/probes.py writes the list
into build/probes at build time). vce_min_v and vbc_max_v are on-state
figures and come only from chain. Every worst-case pick is independent of the
order of the devices, with ties going to the first name.

The wake figures use 4-ns windows, each one baseband cycle, read on I and
on Q. The run starts from the en-low operating point, which stands for a
sleep long enough for every keeper-held line to reach its off level. The
window from 0 to 4 ns is the off window. The windows after the rise start at
the 50% point of the rising en edge and run to 24 ns after it. The final gain
of each output is its last window, from 20 to 24 ns after the rise, and the
run has no final gain, and so no wake_ns, unless the window before it agrees
within 0.2 dB. The run is also invalid unless the off window lies at least
20 dB under the final gain on both outputs. For each output, the wake time
runs from the rise to the end of the first window after which every window
stays within 1 dB of that output's final gain, and the run must end on two
such windows. wake_ns is the later of I and Q.

The longest wake that the run can show is therefore 20 ns. A receiver that
wakes later, or never, gives no wake_ns and fails wake_up, although the
limit is 100 ns. The windows must then be extended to put a figure on it.
Until commit 6cea04c the final gain came from a second run that started in
the on state. On the extracted core at tt and ss_cold (commit fab26d4), the
last two windows of the one-run form agree within 0.04 dB (I) and 0.10 dB
(Q), and the wake time is the same 16 ns as with the separate on-state run.

vce_max_v is the highest collector-emitter voltage of any HBT over the run
whole, so it covers the long-sleep state, the rising edge from it, the on
state and the falling edge with the LO running. The run watches 6 ns after
the falling edge. On the schematic (cells of commit 45946f4) the
falling-edge peak came 0.9 ns (ff_hot) to 4.0 ns (tt) after the edge at tt,
ss_hot, ff_cold and ff_hot, and runs that watched 20 ns (tt) and 52 ns
(ff_hot) after the edge found no later peak. The keeper-held lines go on
drifting for microseconds after that.

The wake deck has no rshunt. With the RF tails drawn as ten long fingers
(commit 05f94c5), the en-low operating point converges at all five corners
without it and fails at ss_cold with rshunt at 1 Tohm. Before that the
reverse held, and the deck set rshunt to 1 Tohm.

The receiver's headroom probes name the nets below the drawn core by their
flat extracted names (x1/n becomes x1_n). measure/probes.py writes that list
and the schematic's hierarchical one, every deck saves the nodes of both, and
ngspice ignores the names that do not exist in the netlist it runs. The
measurement takes the list whose every node the run saved, so the same
testbenches serve `signoff sim ... --schematic`. The lopath deck injects its
test currents at the quad bases by their extracted names and runs only on
the extracted core.

The start-up currents are averages over the last 0.5 us of each phase (11.5
to 12 us and 15.5 to 16 us on, 13.5 to 14 us off). The reference current is
the average from 18.5 to 19 us, after the kick. Pulling the core's PMOS gate
line down drives the self-biased core above its own state, and it then falls
back into the highest stable state, never into a lower one. The measurement
fails unless the current during the kick (16.5 to 16.7 us) lies above the
reference current. The kick is a testbench current source on the inner net
xrx.xref.pgate. On a renamed net it would float, lift nothing and so fail
the measurement. icc_ratio is the ratio of either on-phase current to the
reference current, whichever lies further from 1. A state held at a fraction
of the reference current, like the false state of 66% met while the
reference was designed, reads as that fraction. vce_max_v covers the run up
to 16 us only.

The LO-path testbench first proves its operating point. Its check transient
starts from that point and pulls 100 uA from the reference core's PMOS gate
line from 0.2 to 0.7 us, as the start-up testbench does. The measurement
fails unless the current during the kick (0.5 to 0.7 us) lies more than 1%
above the started current (the average from 1.5 to 2 us), and the
operating-point current lies within 1% of the started current.

The LO-path impedance comes from superposition. Each .ac run gives one column
of the 8-by-8 impedance matrix of the quad-base nets (lo_p and lo_n of both
RF mixers and both IF mixers). Every net is read alone, and in each of eight
modes: common or differential within each mixer, I and Q mixers alike or
opposed, and RF and IF mixers alike or opposed. In a mode, the impedance at a
net is its voltage over its own test current with every net driven.
re_min_ohm is the lowest real part over every net, mode and frequency. The
test sources connect to inner nets by name, and a source on a misspelt net
floats without an error from ngspice. The measurement therefore fails where
an injection leaves its own net below 1 mohm.

A missing, empty, short, garbled, non-uniform or non-finite waveform stops
the measurement with a message and a non-zero exit, so the row has no figure
and fails.

Run time
--------

The README gives the CPU time of each testbench on the present decks and
netlists and of the whole sign-off run. The wake testbench, the largest
single item, fell from 1252 CPU seconds a corner for the 16-ns warm restart
(first cut) to 438 s for the two long-sleep runs with KLU (extracted core,
commit 1db0bd6) and to 224 s at tt for the one 34.2-ns run with the RF
tails drawn as ten fingers (commit 05f94c5).

