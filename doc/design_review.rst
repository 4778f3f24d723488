Design review record
====================

The plan was reviewed twice before and during circuit work by readers who
had only the specification and the plan, and the first cut was reviewed once
more as a whole, and the second cut once more. Each finding below is a failing case that the reviewers
worked through. The tables give its severity, the fix or the reason for none,
the testbench or run that covers it, and the result where that run has been
made. Results in the first two tables come from the schematic in the sign-off
run of the five corners on commit 00e1b09, unless an entry names another run.
The third and fourth tables name their own runs.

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
     - chain gain_db at every corner (20.9 dB at ss_hot to 37.4 dB at ff_cold, limit 10 dB). The model
       (doc/model.rst) takes alpha per path as a signed complex ratio referred to the IF quads' LO phase,
       and prints the LO skew at each pair: alpha is 0.18 at -153 degrees at tt, and model_agreement reads
       +0.06 dB (sign-off run of commit 4f0d154).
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
       Power-up with en held low was not run; a 10-us rise reads 1.557 V
       (scratch run, commit d50df0f). The datasheet rates 50 us or more;
       startup runs that (1.258 to 1.421 V, commit 2fe6ab3), both extracted core.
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
     - CPU time of each testbench at tt and the CPU and wall time of the
       whole sign-off run, in the README (95.1 CPU minutes, sign-off run of
       commit 44b6e1f).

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
     - signoff/rx_core.toml checks DRC, LVS and the extraction of the drawn
       core, and signoff/rx60.toml simulates every receiver testbench with that
       extraction, with no schematic fallback. Results are under DR15 below.

Review of the first cut
-----------------------

The whole first cut was reviewed by reading its netlists, testbenches, logs and
results, with short runs of the sign-off decks (one mismatch seed or one extra
capacitor changed at a time). Results below come from the sign-off run named
in the README unless an entry names another run, with the core extracted from
its layout and the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR14
     - With the kit's mismatch models the chain at tt gave 16.6 dB (seed 1)
       and 20.3 dB (seed 2) of replica suppression, against 41.0 dB without
       mismatch. The I and Q tails were mirrored separately and the IF Gm
       current was set by an HBT replica.
     - high
     - Both RF mixers take one bias input with their diodes in parallel. The
       RF transconductors carry 29-ohm emitter resistors. The IF mixers draw
       their Gm current from one shared 1-um-gate tail with 20-ohm emitter
       resistors. The IF tank shunts are 3 um wide. Each IF transconductor is
       two single-emitter HBTs, each with its own area draw, since its input
       capacitance is part of the 30-GHz tank. Which devices set the worst
       seed is recorded in the design failure notes.
     - Project row suppression_mismatch, chain at tt over seeds 1 to 5:
       22.9, 25.4, 31.3, 24.9 and 27.0 dB (limit 20 dB), and
       model_suppression_mismatch over seeds 1 to 20: 20.1 dB worst, met by
       0.1 dB (sign-off run of commit 282a142). Before the IF transconductors were split the model read
       15.3 dB worst of 20 (commit 4f0d154). The 26-dB aim for the worst of
       five is not reached. Which devices set the worst seed and the attempts
       made are in the design failure notes. In the sign-off run of commit
       bcba33b the five chain seeds read 41.8, 26.4, 24.5, 28.7 and 32.4 dB
       (now from the chain runs of the model testbench) and the model 21.2 dB
       worst of 20 (DR26).
   * - DR15
     - Image rejection had 0.93 dB of margin (25.9 dB worst of 20), set by
       the spread of the RF transconductor's input, not by the filter.
     - high
     - The degenerated transconductor and a filter at 0.7 times its former
       impedance with 8-um-wide resistors (33.5 dB worst of 20 on the
       schematic before drawing). The drawn filter is a four-fold pinwheel
       whose outputs differ by under 0.1 fF.
     - image_rejection worst of 20 at tt on the extracted core: 34.5 dB (limit 25 dB), sign-off run of commit 44b6e1f. The
       core's own row core_image_rejection in rx_core.toml at every corner:
       41.4 dB at tt to 58.4 dB at ff_cold. The planted layout fault output_probe_landing, a probe
       landing left on one filter output, drops the core row to 18.7 to
       19.0 dB and is caught. With the redrawn RF mixers (DR25),
       image_rejection reads 35.9 dB worst of 20 and the core row 41.4 to
       58.2 dB, and the layout fault is still caught at 18.7 to 19.0 dB
       (sign-off run of commit bcba33b).
   * - DR16
     - The wake testbench slept 16 ns, a warm restart, and read I only.
     - high
     - One run starts from the en-low operating point with LO and RF
       running, wakes, and falls again, so the long sleep, both edges and the
       on state are in it. Wake time is the later of I and Q.
     - wake at every corner: wake_up 12 to 16 ns (limit 100 ns), hbt_vce_wake 1.291 to 1.422 V (sign-off run of commit 282a142).
   * - DR17
     - Headroom followed vcc and the HBT corner, so crossed corners broke the
       1.5-V rule: LNA Q2 at 1.53 V and the IF quads at 1.62 V with fast MOS
       against slow HBTs and passives (start-up run, commit 6ab58dd).
     - high
     - The IF bias lines follow the transistor stack (a VBE replica and one
       VBE step). The LNA mirror no longer loses two thirds of its input to the
       switch pull-up, so its cascode drop holds over the MOS corner.
     - rx60_crossed.toml, twelve crossed corners: hbt_vce_startup_crossed
       1.230 to 1.445 V and lo_path_resistance_crossed 2.78 ohm or more
       (sign-off run of commit 282a142). The other short testbenches were
       run once at the same corners (commit 6ab58dd): image rejection 58.2
       to 67.6 dB, noise figure 3.0 to 6.8 dB, return loss 13.5 to 19.6 dB,
       all within their limits. The chain and wake testbenches, run once at
       all twelve crossed corners with the extracted core (commit 282a142),
       gave VCE from 0.645 to 1.431 V and VBC up to +0.265 V in the chain and
       VCE up to 1.434 V over the wake run.
   * - DR18
     - The start-up row needed only 10 mA, so a state at 66% of the current
       would pass.
     - medium
     - The start-up run ends with a kick of the reference core from above and
       compares both started currents with the state it settles to.
     - Project row startup_current_ratio (0.95 to 1.05): 1.000 at every corner, with 26.8 to 38.7 mA started.
   * - DR19
     - floor_db was printed but held by no row.
     - medium
     - Project row replica_floor: every line within 2 GHz other than DC and
       the two tones at least 10 dB under the replica.
     - -16.1 dB at tt and -10.8 dB at ss_cold (met) to +0.8 dB at ff_cold,
       against -10 dB, missed at ss_hot, ff_cold and ff_hot (sign-off run of
       commit 282a142; -7.6 to +6.1 dB at commit 4f0d154).
       One line, at +500 MHz, exceeds the limit. It has the signature of a
       cross term between I and Q, and three attempts on the shared bias
       lines left it within 0.04 dB, so the row stands in signoff/pending
       with them. Since the splitter was balanced (DR23) the row is
       met at every corner, -10.7 dB worst at ff_cold (sign-off run of
       commit bcba33b).
   * - DR20
     - The LO path had no stability check.
     - high
     - An .ac testbench injects at every quad-base net in common and
       differential modes, I/Q alike and opposed, RF/IF alike and opposed, from
       1 to 300 GHz. With the extracted core the RF quad bases read -22.7 ohm
       at ff_cold, and 280-ohm quad bias feeds damp them.
     - Project row lo_path_resistance at every corner on the extracted core: 2.39 ohm at ff_cold to 12.3 ohm at ss_hot, sign-off run of commit 282a142. The IF quad bases, which fell to -1.30 ohm at a crossed corner with wider IF tails, have 650-ohm bias feeds instead of 2 kohm. After the mixer redraw of DR25 the value fell to 0.90 ohm at ff_cold until the LO coupling nodes were balanced with a vcc shield between them; it reads 3.58 ohm at ff_cold to 11.4 ohm at ss_hot, and 3.68 ohm worst over the crossed corners (sign-off run of commit bcba33b).
   * - DR21
     - Bias currents are temperature-flat everywhere, so gain spans a wide
       range over the corners and input P1dB misses at the fast corners.
     - medium
     - The splitter, both RF mixers and the LO buffer take PTAT currents
       from the reference core's gate line. The LNA and the IF mixers stay
       on flat currents, because each of their bias inputs also sets a drop
       under an HBT, and the IF inputs are 1.1 times wider for linearity.
       Attempts and the analysis of the spread that remains are in the design
       failure notes (Bias shaped in temperature).
     - chain gain_db 14.3 dB (ss_hot) to 28.1 dB (ff_cold), was 12.0 to
       27.1 dB; hot against cold it moves 2.5 dB at ss and 2.3 dB at ff, was
       5.3 and 4.2 dB. compress drop_db 0.11 to 1.29 dB, missed at ff_cold
       (stretch row). Every VCE and VBC row is met (chain VCE up to 1.34 V,
       wake 1.42 V, start-up 1.42 V, VBC +0.192 V), power 86.4 mW at tt
       (sign-off run of commit 282a142). The aims, a spread under 8 dB and 6 dB of margin at the worst
       corner, are not reached (13.8 dB and 4.3 dB): the HBT and rppd
       corners leave about 11 dB between ss and ff, which the VCE and VBC
       rows at ff keep the currents from buying back. In the sign-off run of commit
       bcba33b the gain spans 13.5 to 26.3 dB, and input_p1db is met at every
       corner (0.77 dB worst, ff_cold) with the lower tank shunts and 30-ohm
       IF emitter resistors of DR23 and DR26.
   * - DR22
     - The whole sign-off cost 184 CPU minutes, 57% of it in the wake
       testbench.
     - medium
     - One 34-ns wake run in place of runs of 24 and 128 ns.
     - The whole sign-off run, with the model at five corners and 20 seeds, took 107.1 CPU minutes and 16.3 minutes of wall time on 8 cores (sign-off run of commit 282a142, README), within the 120-minute budget; the run of commit 5dfe760 took 122.3 CPU minutes on the same day, and the run of commit cbc2939, with the same circuit, testbenches and figures, 130.0 CPU minutes. The README gives the side-by-side runs that put the difference on the machine rather than the circuit; the budget is not held with margin. Wake fell from 1252 CPU s a corner to 224 s, the RF tails drawn as ten long fingers took about a quarter off every receiver transient, the band edges use one 4-ns window, and KLU took about a quarter off every transient. The third cut's run (commit bcba33b), with the model's injection runs
       and its chain runs at every corner and at five seeds, took 87.3 CPU
       minutes and 16.0 minutes of wall time on 8 cores.
       The runs of commits d49081f and 1947b0e took 201.7 and 172.1 CPU
       minutes (36.5 and 29.3 minutes of wall time) on a machine about twice
       as slow, over the budget (README, design failure notes).

Review of the second cut
------------------------

The second cut (drawn core, model, datasheet, temperature-shaped bias) was
reviewed by reading its netlists, the extracted core, the model testbench and
the waveforms of a sign-off run, with the model and chain testbenches run on
a seed family that the sign-off does not use. Results below come from
the sign-off run in .ci/run on a fresh clone of commit bcba33b (README), with the core extracted from its layout and the other
blocks on the schematic, unless an entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR23
     - The splitter left common mode on the filter, 9.2 dB under the
       differential at tt, and the quads turned it into LO phase modulation
       common to I and Q, which set the +500-MHz line of replica_floor.
     - medium
     - A tail inductor resonating a MIM capacitor at 60 GHz, and a
       common-mode trap of two 15-fF capacitors to one 234-pH inductor at
       the splitter collectors (design failure notes, Balance of the I/Q
       path).
     - Project row filter_common_mode (balance testbench, .ac at
       60.25 GHz): -48.6 (tt), -40.5 (ss_hot), -41.1 (ss_cold), -49.1 (ff_cold) and
       -48.6 dB (limit -20 dB), and -35.3 dB worst over 20 mismatch seeds at
       tt (scratch run of commit 2ced635). The +500-MHz line is gone.
       replica_floor: -27.7 (tt), -21.5 (ss_hot), -29.8 (ss_cold), -10.7 (ff_cold)
       and -11.9 dB (limit -10 dB). The line that
       remained at ff_cold and ff_hot, at -750 MHz, is third-order
       distortion in the IF mixers, which the lower tank shunts of DR26 and
       30-ohm IF emitter resistors brought under the limit.
   * - DR24
     - The model's fold ratio cancelled out of its prediction, so
       model_agreement compared two windows of one receiver transient.
     - medium
     - The IF mixers' conversion of each IF-node line (fundamental, fold,
       sum product and common-mode feedthrough) is measured in injection
       runs of its own on the same netlist, and the model composes the
       stages with alpha and beta (doc/model.rst). The mixer run uses a
       60.5-GHz tone with a 2-ns window, because the 61-GHz tone left the
       model 3.4 dB over the chain at one seed of the new netlist.
     - tests/test_model.py shows that alpha moves the prediction when the
       IF pair converts the two lines unlike and leaves it when they convert
       alike. model_agreement at tt: -0.23 dB (limit 2 dB). Project row
       model_agreement_mismatch at seeds 1 to 5: -0.52, +1.28, -0.08, +1.61 and -0.52 dB. Model
       less chain at the other corners: +1.09 (ss_hot), +0.86 (ss_cold), +0.76 (ff_cold) and +2.35
       (ff_hot), where both lie above 45 dB (doc/model.rst) dB. ``make yield``
       estimates the fraction of dice under 20 dB at tt from the 20 seeds.
   * - DR25
     - The drawn RF mixers were not double-balanced: ifip coupled 0.62 fF
       to lo_p against 0.12 fF from ifin, and the LO pins loaded 6.91
       against 4.80 fF, so up to 11.2 mV of DC reached the baseband outputs.
     - medium
     - Each quad redrawn with its IF columns outside and the LO lines
       crossing between them, matched LO leads, and balanced LO coupling
       nodes with a vcc shield between them. The DC that remained came from
       the LO second harmonic through the splitter, which the common-mode
       trap of DR23 removed.
     - Extracted p/n couplings within 0.023 fF and LO pins within
       0.041 fF (README). Project row baseband_dc: 0.38 (tt), 0.46 (ss_hot), 0.27 (ss_cold), 0.49 (ff_cold) and
       0.71 mV (limit 2 mV).
       The chain notes the 30-GHz LO at the IF nodes. Under mismatch the DC
       is 3.1 to 112.5 mV over 19 of 20 seeds at tt (scratch run of commit
       2ced635), set by the RF pair's imbalance (DR26), and is not met.
   * - DR26
     - The defining figure had no margin under mismatch: 20.09 dB worst of
       the model's 20 seeds, and 18.0 dB worst on another seed family.
     - high
     - Group runs named the RF transconductors as the main source: their
       area spread unbalances each RF pair's DC current, which the quads
       chop into a 30-GHz line at the tank several times the wanted IF, on
       which the IF transconductors compress unlike in I and Q. The tank
       shunts are 0.8 times their former resistance (design failure notes,
       Model suppression of 20.1 dB worst of 20 seeds). The 26-dB aim needs
       the RF transconductors split into separate devices, which changes the
       filter load and the drawn core, and is not done.
     - model_suppression_mismatch: 21.2 dB worst of 20 seeds
       (limit 20 dB, aim 26 dB). suppression_mismatch: 41.8, 26.4, 24.5, 28.7 and 32.4 dB
       (limit 20 dB) The start-up testbench with the LO applied
       was run outside CI in a shortened form (60-ns supply ramp), and the
       LO-driven HBTs stayed at 1.38 V or less at ff_cold and ff_hot; the
       2.06-V peak on the LNA cascode comes from the fast ramp, not the LO
       (design failure notes, Start-up with the LO applied).

