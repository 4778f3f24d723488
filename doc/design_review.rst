Design review record
====================

The plan was reviewed twice before and during circuit work by readers who
had only the specification and the plan. Each finding below is a failing
case that they worked through by hand. The table gives its severity, the fix
or the reason for none, the testbench or run that covers it, and the result
where that run has been made. Every result comes from the schematic (no
block is drawn yet) in the sign-off run of the five corners on commit
00e1b09, unless it names an operating-point run.

Severity is high where the receiver would miss a binding row or break the
1.5-V collector-emitter rule, and medium where a testbench or budget would
have passed a faulty design.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - The LO third-harmonic fold subtracts. A compressive quad has
       a3/a1 near -0.3, so with the same LO phase at both mixer pairs the
       +250-MHz output is 0.68 of the fundamental path, where the plan had
       booked a gain.
     - high
     - The budget books the fold as a loss. The model will take the
       signed, complex ratio with the LO phase of each mixer pair.
     - chain gain_db at every corner (20.9 dB at ss_hot to 37.4 dB at ff_cold, limit 10 dB). The model part waits for
       the model, which is pending.
   * - DR2
     - The IF mixer gain left out the 1-kohm load. With 100 ohm of
       degeneration the IF mixer gave +1 dB, and the chain about +7 dB.
     - high
     - About 25 ohm of degeneration, with a replica bias that carries the
       same resistor.
     - chain gain_db at every corner (20.9 dB at ss_hot to 37.4 dB at ff_cold, limit 10 dB).
   * - DR3
     - The splitter input had no DC block, so 0.27 V lay across the pair and
       all 6 mA flowed in one device.
     - high
     - The input is AC-coupled inside the splitter, and both bases are fed
       from one node through equal resistors.
     - Operating point of the splitter in the chain run at tt: both collector currents 2.96 mA (1.4% under 3 mA and equal within 0.1%), from an operating point of the whole receiver.
   * - DR4
     - The headroom ladder used the wrong VBE slope and had no hot corner. At
       ss_hot the IF quad had 0.42 V VCE with VBC +0.40 V.
     - high
     - The ladder uses the kit's VBE at all five corners, and drops that set
       headroom come from temperature-flat currents.
     - Project rows hbt_vce_min (at least 0.55 V) and hbt_vbc_max (at most
       +0.3 V) on the chain run at every corner, with the lowest VCE and
       highest VBC of each block printed (lowest VCE 0.568 V (ff_cold, IF quad), highest VBC 0.306 V at ss_cold on the IF Gm, which misses the +0.3-V row and is listed in signoff/pending).
   * - DR5
     - Lower devices peak at 2.63 V and 85 C, a corner that the plan did not
       have. LNA Q1 reached 1.50 V there.
     - high
     - ff_hot is a locked corner, and the cascode base sits lower.
     - chain vce_max_v at ff_hot (1.359 V at ff_hot on LNA Q2, and 1.420 V at ff_cold on an RF quad as the highest of all corners).
   * - DR6
     - With every base pulled to vee when off, the enable edge drove current
       through upper HBTs at high VCE.
     - high
     - Keepers hold every line near its on-state level when off, and only
       tails and the reference switch.
     - wake vce_max_v over the whole run at every corner (1.37 to 1.47 V, and 1.499 V at ff_cold on an IF quad at the rising edge).
   * - DR7
     - In the off state the upper device of each stack held all of vcc.
     - high
     - The same keepers, within an off-current target of 50 uA.
     - startup vce_max_v and ioff_ua at every corner (ioff_ua 3.7 to 6.7 uA; vce_max_v 1.41 to 1.45 V at ss_hot, ff_hot and tt (1.48 V), but 1.510 V at ss_cold and 1.553 V at ff_cold on the IF quads at the rising enable edge, listed in signoff/pending).
   * - DR8
     - A reference core HBT under a diode-connected PMOS saw 1.6 to 1.8 V.
     - high
     - Both core HBTs are diode-connected, so each sees its own VBE.
     - chain, wake and startup vce_max_v cover the reference devices. The
       reference core reads VCE 0.79 V and 0.72 V (diode-connected) from an operating point at tt in the chain run at tt.
   * - DR9
     - The wake and startup testbenches could not fail on a dead enable,
       because no window was ever off and startup looked only at on-state
       currents.
     - medium
     - The wake run turns the receiver off before the windows and is invalid
       unless the off windows lie 20 dB under the final gain. startup prints
       ioff_ua, held to 50 uA by a project row.
     - wake off_gain_db and startup ioff_ua at every corner (off windows at least 126 dB under the final gain, ioff_ua 3.7 to 6.7 uA against 50). The
       planted fault enable_pulldown_open leaves the reference's enable
       pull-down on an open net and must fail the off-current row, which it
       did in both sign-off runs (65 uA at tt in a single-corner check).
   * - DR10
     - The CPU budget was undercounted, and a 10-us start-up ramp at a 1-ps
       step would take hours.
     - medium
     - A 24-ns wake reference run, 4-ns windows in compress, a coarse step
       in startup, a longer run limit on wake, and the planted fault aimed at
       an .ac row.
     - CPU time of each testbench at tt and the wall time of the whole
       sign-off run, in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR11
     - The LNA and IF mixers have no tail to switch off. With their bases
       held at the on-state level by keepers they would keep conducting, and
       no row checked that the receiver powers down.
     - high
     - When off, LNA Q1's base and the IF mixer Gm bases drop to about
       0.25 V or more below their on-state level, and the LNA cascode base
       follows. The project row off_current holds startup ioff_ua to 50 uA.
     - startup ioff_ua and vce_max_v at every corner (off windows at least 126 dB under the final gain, ioff_ua 3.7 to 6.7 uA against 50).
   * - DR12
     - Turning off with the LO running could push the IF mixer Gm over
       1.5 V, because its current dies while the quads still swing, and no
       testbench turned the receiver off.
     - high
     - The wake run starts on with LO and RF running, drops enable, and
       raises it again after the off windows. Its vce_max_v covers both
       edges.
     - wake vce_max_v at every corner (1.37 to 1.47 V, and 1.499 V at ff_cold on an IF quad at the rising edge).
   * - DR13
     - No configuration checked DRC, LVS or extraction of the drawn core, so a
       wrong layout would have passed with the schematic core in the
       receiver's testbenches.
     - high
     - A configuration of kind analog for rx_core with DRC, LVS and
       extraction, and receiver testbenches that include that extraction and
       fail without it.
     - Not built yet. The drawn core, its configuration and its layout fault
       are listed in signoff/pending.
