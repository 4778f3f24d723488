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
     - Transient from the operating point to 24 ns with a 60.25-GHz tone at
       -40 dBm and a 30-GHz LO. The window from 8 to 24 ns is linearised at
       1 ps.
     - suppression_db, gain_db, tone_mhz, floor_db, power_mw, vce_max_v,
       vce_min_v, vbc_max_v, and a note naming the device behind each
       headroom figure and the worst device of every block
   * - band57, band63
     - As chain with 57.25 and 63.25 GHz and LOs of 28.5 and 31.5 GHz
     - as chain
   * - compress
     - As chain, -40 dBm until 12 ns and -30 dBm after, one 4-ns window at
       each level (8 to 12 ns and 20 to 24 ns)
     - gain_low_db, gain_high_db, drop_db
   * - irr
     - .ac at 60 GHz, LO ports terminated at their DC bias, filter outputs
       read at the core's test ports, 20 mismatch seeds
     - irr_db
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
     - 10-us supply ramp from zero with en following the supply, en low from
       12 to 14 us, LO and RF terminated without drive
     - icc_ma (the lower of the two on-phases), ioff_ua, vce_max_v
   * - wake
     - A 24-ns run with en held high for the final gain, then a 128-ns run
       that starts on with LO and RF running, drops en at 2 ns and raises it
       at 18 ns
     - final_gain_db, off_gain_db, wake_ns, vce_max_v over the whole second
       run

Measurement rules
-----------------

The complex spectrum is the FFT of I + jQ over a window that holds whole
cycles of every tone, with I = bbip - bbin and Q = bbqp - bbqn. A line must
fall exactly on a bin, or the measurement fails. Suppression is the line at
+250 MHz over the line at -250 MHz. Gain is the 250-MHz amplitude of I over
the incident amplitude at the antenna port (3.162 mV at -40 dBm, 10 mV at
-30 dBm). tone_mhz is the strongest line within 2 GHz, DC excluded.

floor_db is the largest line within 2 GHz that is neither DC nor a harmonic
of 250 MHz, relative to the replica. It must lie at least 20 dB under the
replica, so that the transient's own numerical floor cannot set the
suppression.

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

The wake figure uses 4-ns windows, each one baseband cycle. The final gain is
the 20-to-24-ns window of the run that stays on. The off windows start 8 ns
after en falls and end at its rise. The run is invalid, and gives no
wake_ns, unless every off window lies at least 20 dB under the final gain.
wake_ns runs from the 50% point of the rising en edge to the end of the first
window after which every window up to 108 ns stays within 1 dB of the final
gain. A run that has not settled by then gives no wake_ns.

The start-up currents are averages over the last 0.5 us of each phase (11.5
to 12 us and 15.5 to 16 us on, 13.5 to 14 us off).

A missing, empty, short, garbled, non-uniform or non-finite waveform stops
the measurement with a message and a non-zero exit, so the row has no figure
and fails.
