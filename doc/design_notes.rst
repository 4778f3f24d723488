Design failures and fixes
=========================

Each entry records a failure met while the receiver was designed, its cause
and its fix. Figures come from block testbenches on the schematic unless an
entry says otherwise. The sections up to Tools cover the first cut. The
section on mismatch and the drawn core covers the second cut, whose figures
come from single-corner runs of the sign-off testbenches
(``signoff sim signoff/rx60.toml BENCH``) on the commit named in each entry.

LNA
---

Noise of a small input device
   Q1 with four emitters has a base resistance near 29 ohm, which set the
   noise figure. Q1 was made eight emitters.

Low Q1 current
   A one-emitter replica fed with the 100-uA bias current gave Q1 only 4.1 mA.
   The replica is now fed 600 uA from a PMOS mirror, so it runs at Q1's
   current density, and a resistor in its own base copies Q1's base-current
   drop.

Cascode base stuck high when off
   The cascode base resistor went straight to vcc, and keepers of a few uA
   could not pull the line down with the bias off. A PMOS switch now sits in
   series with the drop resistor, with a keeper chain beside it.

Q1 VCE of 1.63 V on the falling enable edge
   At ff_hot the cascode-base sink stopped at once while the PMOS switch took
   about 30 ns to turn off, so the cascode base stayed high while Q1's base
   fell. A pull-up on the switch gate, a half-size switch and a 7-pF tracking
   capacitor from the cascode base to Q1's bias node bring the peak to 1.40 V.

Q1 VCE of 1.43 V at ff_cold wake-up
   Q1's base lagged its bias node while the cascode base followed that node.
   The bias node capacitor was raised from 1 to 3 pF, which gives 1.39 V.

Two-sided headroom squeeze
   The lower device peaks at ff_hot and the upper device at ss_cold. A
   three-emitter cascode device and a 0.45-V cascode drop at tt balance them.

Splitter
--------

Unbalanced outputs
   The drain capacitance of the sg13_hv tail put the two outputs 117 degrees
   apart, with common mode only 5 dB below the differential signal. A 70-ohm
   rppd between the emitters and the tail gives 145 degrees and -9.3 dB.

Tail mirror ratio short by 19%
   One wide multi-finger tail device did not copy the diode device. The tail
   is now 62 copies of the diode device.

Mixers
------

Mirror ratios off by 20% over corners
   The mirror devices used 1-um gates against a 0.45-um diode device. Every
   NMOS mirror device now uses 0.45 um.

RF gain of 17 dB into a bare tank
   The 30-GHz tank alone is about 2 kohm in parallel. A differential 0.8-kohm
   rppd shunt with 800-pH inductors sets the RF mixer gain near 10 dB at tt.

IF gain of 4.3 dB
   The one-emitter Gm reached only half of its ideal transconductance. A
   two-emitter Gm, 150-fF input coupling and 20 ohm of degeneration give
   6.9 dB for the IF mixer alone at tt.

IF quad VBC of +0.31 V
   A 60-GHz ripple of 0.2 V on the outputs forward-biased the quad
   base-collector junctions. A 0.2-pF capacitor on each output removes it.

Gm VCE of 2.0 V (RF) and 1.8 V (IF) on the falling enable edge
   Holding the bias lines near their on-state level does not work with the
   LO running, because the current-defined drops collapse before any switch
   can act. The Gm tails and feet are switched, the Gm bias lines are pulled
   to vcc when off, a PMOS clamp keeps the RF Gm line within one VGS of the
   quad line, and the IF quad line has a switched pull-up with a hold
   capacitor. The IF Gm peak at ff_hot is 1.43 V in the block testbench.

LO-path oscillation near 210 GHz at the fast corners
   The first sign-off run showed a 215-GHz line at the RF mixer outputs at
   ff_cold, with RF quad VCE of 1.92 V and IF quad VBC of +0.71 V. Each quad
   pair is an emitter follower driven through the inductive LO wire into a
   capacitive emitter load, so the LO pins of all four mixers formed series
   resonators with negative resistance (-2.5 ohm at ff_cold, +0.75 ohm at
   tt). A 50-ohm rppd stopper in series with every quad base, after the LO
   coupling capacitor, gives +7 ohm or more of margin in both the I/Q-alike
   and the I/Q-opposed modes for 0.24 dB of LO amplitude. Both mode
   injections are needed, because damping one mode uncovered the other.

RF quad VCE of 1.52 V once the oscillation was gone
   The whole chain carries 67 mV of IF per side and 59 mV of LO second
   harmonic at the quad bases, more than the block testbench had, and the
   quad line is set by the Gm-line clamp rather than by its resistor. The
   quad-line resistor was shortened, which raises the quad emitters by
   0.09 V at ff_cold and gives 1.43 V.

LO buffer
---------

LO swing too large
   The tank alone was about 340 ohm at 30 GHz, which gave 0.47 V peak at the
   mixer pins and 1.52 V VCE at tt. A 64-ohm rppd across each tank sets the
   swing near 0.3 V.

VCE of 1.475 V at ss_cold
   The 0.30-V base drop grew to 0.354 V from the rppd corner and 28 uA of base
   current through 1.41 kohm. The line now carries 300 uA through 816 ohm,
   which gives 1.40 V.

Slow tail and base line at wake-up
   The 100-uA bias took over 5 ns to charge the tail gate, and the base line
   recharged through two 1-pF DC blocks. A 400-uA second mirror stage, 0.45-um
   gates and 0.3-pF DC blocks bring both under 3 ns.

Reference
---------

Core settled in a false state
   With the diode-connected devices on the wrong sides of the loop, .op
   converged to an unstable equilibrium that looked correct, and a temperature
   sweep found a state held by the start-up at 66% of the current. The NMOS and
   PMOS diode sides were swapped. A self-biased loop is now always checked with
   a sweep or a transient start, never with .op alone.

Output not flat in temperature
   In strong inversion the node that drives the VBE/R resistor had half the
   VBE slope. The devices were moved to moderate inversion and the two shares
   trimmed, which gives 98.3 to 99.0 uA from -20 to 85 C at tt.

Wake-up of 24 ns
   A weak start-up pull-down, large gate lines and 1-um PMOS gates were the
   cause. The start-up is now armed while off, the core PMOS use 0.5-um gates
   and the core runs at 64 uA.

Mismatch, crossed corners and the drawn core
--------------------------------------------

Replica suppression of 16.6 dB under mismatch
   The chain at tt with the kit's mismatch models gave 16.6 to 34.9 dB over
   seeds 1 to 5 (schematic, commit 45946f4). With the mismatch of one group
   switched off at a time (instances given mm_ok=0), seed 1 gave 24.9 dB
   without the IF mixers, 28.4 dB without the RF mixers, 28.6 dB without the
   filter and no change without the reference. Each RF mixer mirrored its tail
   from its own reference output through a 4.5-um2 diode, and each IF mixer
   set its Gm current with an HBT replica, whose 10% area spread reaches the
   current. Both RF mixers now take one bias input, so their diodes sit in
   parallel and only the tails differ, and the IF mixers draw their Gm current
   from one shared long-gate NMOS tail with 20-ohm emitter resistors.

Gate-length spread of the MOS mismatch model
   The IF tails, at 0.45 um, still spread 0.94 to 1.04 in I/Q current over 12
   seeds. The kit draws each device length with a fixed 3-nm sigma that does
   not shrink with area, which gives about 3.3% of current sigma at 0.45 um.
   The IF tails and their mirrors use 1-um gates (0.5%). The RF tails were
   tried at 1 um too, which left the worst of five seeds unchanged (13.1 dB
   in that state of the design) and broke the drawn MOS rows, so they stay at
   0.45 um. Their extraction holds 29 separate 10-um fingers, each with its
   own draw.

Filter load spread
   With the RF transconductor's mismatch switched off, the worst of 20 seeds
   of image rejection rose from 25.9 to 40.8 dB: its base resistance and
   junction capacitances scale with the HBT's area. A 29-ohm emitter resistor
   on each transconductor, the filter at 0.7 times its impedance and 8-um-wide
   filter resistors give 33.5 dB worst of 20 (schematic, commit 8665046).
   Poles moved toward 60 GHz raised the nominal figure from 41.5 to 63.6 dB but
   left the worst seed at 32.4 dB, so the poles stay at 50 and 72 GHz.

RF transconductor degeneration below the minimum rppd length
   The 29-ohm emitter resistors were first 6 x 0.4 um, which LVS and rule
   Rppd.e refuse. They are 6.9 x 0.5 um for the same resistance.

LNA cascode at 1.53 V at a crossed corner
   With fast MOS against slow HBTs and resistors at 2.63 V and 85 C, Q2 sat at
   1.53 V in the on state. The pg pull-up resistor took 200 of the 300 uA
   mirror input, so the PMOS mirror outputs, the cascode drop among them, moved
   by about a fifth with the PMOS threshold. A first fix mirrored the cascode
   sink straight from the ibias diode, but at power-up the sink then came on
   before the PMOS switch and pulled Q2 to 1.83 V at the slow-MOS corners, so
   it was taken back. The pull-up is now 36 kohm on a 134-uA mirror input, and
   the LNA stays under 1.45 V at all twelve crossed corners.

Negative resistance at the RF quad bases after extraction
   With the extracted core the RF quad bases read -22.7 ohm near 165 GHz at
   ff_cold (common mode, I and Q opposed). A 100-ohm base stopper made it worse
   (-18.9 ohm), because the stopper lies in parallel with the quads as seen from
   the base net. Lower bias feeds from the bypassed quad line damp it: 816 ohm
   gave -10.6 ohm and 284 ohm gives +1.37 ohm at ff_cold and more elsewhere. A
   1-um-wide feed broke the pSD spacing, so the feeds are 0.7 x 0.5 um. The
   damping also lifted the five-seed suppression from 13.1 to 22.6 dB to 19.0
   to 36.4 dB, so the lightly damped LO path had been amplifying mismatch.

Five-seed suppression still under 20 dB
   After the fixes above, seeds 1 to 5 give 30.0, 28.6, 24.8, 36.4 and 19.0 dB
   (extracted core, commit 46addef). Seed 5 leaves the RF stage with 1.05 dB
   of I/Q gain error, and switching off the mismatch of the eight RF quad HBTs
   alone gives 34.9 dB. Attempts that did not help are recorded here. Each was
   run on seed 1 of the state before the LO-path damping, which read 13.0 dB.
   A 105-ohm or 140-ohm splitter tail resistor gave 13.4 and 13.8 dB. The
   estimated wire loads put back on the RF mixer gave 12.2 dB. The first-cut IF
   mixer in place of the new one gave 16.6 dB. The RF tails at 1 um gave 13.1
   dB. On seed 5 of the extracted core, 20-um LO coupling capacitors gave 19.2 dB
   and 25-ohm stoppers 18.4 dB, with the RF stage's 1.05-dB gain error
   unchanged, so the LO drive does not set it. In the sign-off run of commit
   1db0bd6, with wider IF tank shunts and the faster IF bias line, the seeds
   read 31.6, 30.2, 25.5, 40.2 and 19.9 dB.

   Redrawing the RF tails as ten long fingers (commit 05f94c5) changed the
   number of MOS instances in the extracted core, and with it every seed's
   draws. Seeds 1 to 5 then read 22.3, 34.8, 23.6, 28.1 and 21.7 dB at tt
   (chain alone). The five leaf schematics redrawn with wires changed the
   instance and net order once more, and the sign-off run of commit 4f0d154
   read 21.5, 29.6, 25.8, 20.6 and 29.3 dB. The matching itself did not
   change. The model over 20 seeds of that netlist gives 15.3 dB worst, with
   three seeds under 20 dB, so about one seed in seven misses, the 26-dB aim
   for the worst of five is not reached, and model_suppression_mismatch
   stood in signoff/pending until the IF transconductors were split
   (section Bias shaped in temperature).

Line at +500 MHz above the replica
   The replica_floor row misses at every corner because of one line, at
   +500 MHz in I + jQ, which lies 41 to 54 dB under the tone while the replica
   lies 40 to 55 dB under it (sign-off run of commit f1610e2). At ss_cold the
   chain's own waveforms put it at -48.4 dB at baseband, against -53.8 dB for
   the IF line at -29.5 GHz and -65.3 dB for the IF line at +30.5 GHz that
   mix to +500 MHz, and the line at -500 MHz is 16.5 dB lower. A line at +2 w
   with none at -2 w needs a cross term between the I and Q paths, (I + jQ)
   squared, rather than distortion of each output alone. Shared bias lines
   were the first suspect. Chain runs at ss_cold (copies of commit 893d4be,
   extracted core) with the IF mixers on
   separate reference outputs, with 20 pF on the shared IF bias line and with
   20 pF on the RF bias line read 6.12, 6.11 and 6.18 dB over the replica,
   against 6.14 dB, so neither line couples the paths. The shared LO lines,
   which both IF mixers load, are the next suspect. In the sign-off run of
   commit 5dfe760, after the IF quad-base feeds fell from 2 kohm to 650 ohm
   and the bias was shaped in temperature, the line reads -24.1 dB against
   the replica at tt but still -8.7 (ss_cold), -7.1 (ff_hot), -2.8 (ss_hot)
   and +1.3 dB (ff_cold). With the IF tails at 1.1 times (sign-off run of
   commit 282a142) it reads -16.1 (tt), -10.8 (ss_cold), -4.4 (ff_hot), -0.6
   (ss_hot) and +0.8 dB (ff_cold). The row stays open.

Gain compression at ff_cold
   input_p1db, a stretch row, reads 1.49 dB of drop from -40 to -30 dBm at
   ff_cold, where the gain is 27.1 dB. Stage amplitudes in the compress run
   at ff_cold (commit 44b6e1f) show the splitter losing 0.33 dB, the RF mixer
   0.15 dB and the IF mixer 1.0 dB (extracted core), with 126 mV at the IF mixer input at
   -30 dBm against a linear range of about 90 mV for 1 mA per side through
   20 ohm. Three attempts were run from the compress decks of that run at
   ff_cold and at ss_hot, the corner with the least gain (12.0 dB): 30-ohm IF emitter resistors gave 1.36 dB and
   11.3 dB, IF tank shunts of 3 x 7 um instead of 3 x 9.5 um gave 1.25 dB and
   10.4 dB, and IF tails 25% wider gave 1.24 dB and 12.6 dB. None brings the
   drop under 1 dB, and the first two take the gain at ss_hot toward its
   10-dB limit. The 15-dB gain spread over the corners is the cause.

   With the bias shaped in temperature (a fourth attempt, commit 5dfe760)
   the drop reads 1.16 dB at ff_cold in its sign-off run, where the gain is
   28.5 dB, and 0.56 dB or less elsewhere. In a compress run at ff_cold of a
   scratch copy with the same reference outputs but before the IF and
   splitter changes (drop 1.21 dB), the stage amplitudes show the splitter
   losing 0.32 dB, the RF mixer 0.16 dB and the IF mixer 0.78 dB, with
   126 mV still at the IF mixer input. The front end at ff_cold holds most
   of the gain spread that remains (previous section), so the IF mixer still
   sees the most signal there. With the IF tails at 1.1 times instead of 1.2
   (next section) the drop is 1.29 dB at ff_cold (sign-off run of commit
   282a142). The row stays a missed stretch row: 1.29 dB as the design
   stands, and 1.16 dB at best with 1.2-times IF tails, which the VBC row
   rules out at a crossed corner.

Transient runs slowed by the extracted tails
   The extraction makes one PSP instance of every gate finger, so the two
   29-finger RF tails added 56 instances to the receiver. Merged into
   one instance each, in a scratch copy of the extracted netlist of commit
   6cea04c, the chain at tt took 133 CPU seconds instead of 185 with the same
   figures to 0.14 dB. A
   maximum step of 2 ps instead of 1 ps saved only 3%, because the truncation
   error already holds the step near 1 ps (20,377 time points in 20 ns). The
   tails are now drawn as ten 29-um fingers turned on their side, in the
   footprint of the old tails and 6.6 um longer, and the chain at tt takes
   141 CPU seconds.

IF mixer bias detector never asserted
   Widening the PMOS mirror diode lowered the detector PMOS current below the
   hysteresis pull-down, so the bias lines stayed pulled up. The detector PMOS
   is 35 um wide instead of 7 um.

IF mixer tail in triode
   The replica resistor left about 0.15 V for the tail, which then gave
   0.73 mA per side. The resistor was lengthened and the tail widened.

IF quad line over corners
   A purely resistive step between the Gm and quad lines moved from 0.82 to
   1.04 V over corners, because the reference current moves about 1.5 times
   from ss to ff while the resistors move 1.25 times. At ff_cold the IF quads
   reached 0.35 V VCE and +0.50 V VBC. The step is now one VBE (Q8) plus 40 mV.

IF Gm VBC of +0.316 V at ff_cold
   The Gm base carries 63 mV of IF and 55 mV of 60-GHz common mode there. Q8
   has one emitter instead of two, R10 raises the step, and the 450-ohm load
   with a lower tail voltage keeps the quad VCE.

IF quad VCE of 1.54 V on the falling enable edge
   The tail current decays over about 7 ns while the quad line stays put, so
   the quad emitters sit low while the outputs return to vcc. The mixer takes
   en directly, and two PMOS pull-ups raise both bias lines while en is low,
   so the lines rise before the tail current falls. The start-up peak at
   ff_cold fell from 1.553 to 1.389 V.

Wake run would not start from the off state
   The operating point with en low failed in gmin stepping, source stepping
   and the transient operating point, with NaN at every node, because several
   high-impedance nodes sit behind HBTs at zero current. The wake deck set
   rshunt=1e12, which adds under 3 pA. With the RF tails redrawn as ten
   fingers the en-low operating point at ss_cold failed with that rshunt (the
   reference core's HBT stopped the step) and converged at all five corners
   without it, so the deck has no rshunt now. The crossed-corner run of
   commit b90a2c4 (outside CI) found no en-low operating point at
   slowrc_hot_low ("timestep too small"); the same run of commit 282a142,
   whose IF tails are narrower, converged at all twelve crossed corners. The
   en-low operating point stays a weak spot of this testbench.

Start-up run stopped at the kick at a crossed corner
   With the RF tails redrawn as ten fingers, the start-up run at
   ffmos_cold_high stopped in the sign-off run of commit f1610e2 at 16.205 us on a time step too small at the LO
   buffer's Q2, 5 ns into the 10-ns rise of the 100-uA kick. The kick now rises
   and falls in 100 ns, and the run completes at all five and all twelve
   crossed corners with the same currents at the five (extracted core,
   working tree of commit 24afab7).

Start-up run short of its averaging span
   The run ended at 18.99999 us against a span that ends at 19 us. It runs to
   19.1 us.

Filter route over 50 um
   A filter drawn in one row needed a 74-um link from branch m3 to C20, whose
   inductance a capacitance-only extraction cannot see. The filter is drawn as
   a four-fold pinwheel, each slice a quarter turn of the previous one.

Filter outputs loaded unequally
   The in and qn leads coupled by 1.05 fF, which cost 3.4 dB of image
   rejection, and the splitter's common mode then met in/qn loads 1.7 fF heavier
   than ip/qp. The leads cross once, in separate lanes between vee shields, and
   ip and qp carry matching shields, so the four outputs differ by under 0.1 fF.

Mismatch runs that did not converge
   Five of 20 seeds stopped on a singular matrix at floating dummy resistors.
   The dummies are tied to the substrate.

Layout script run three times at once
   Three scratch copies built their layout at the same time, and one stopped
   on a missing /tmp/via_stack_code_pre.py, because the kit's PCell library
   writes and deletes that fixed temporary file. Layouts are built one at a
   time.

Kit PCells outside KLayout's application
   The kit's PCells need its python and pycell4klayout-api folders on the
   module path when the layout script runs in plain Python. The MOS PCells
   come without wiring, so the script draws the gate bar, contacts, source
   rail and drain bar.

Bias shaped in temperature
--------------------------

The figures in this section come from the extracted core with every other
block from its schematic. "Model gain" is the model testbench's gain_db;
"chain" is the chain testbench.

Gain spread of 15 dB over the corners
   With every block on a flat 99 uA, the chain gain read 12.0 dB (ss_hot)
   to 27.1 dB (ff_cold) (sign-off run of commit f6fb15d). From that run's
   netlists, .ac runs of the LNA, splitter and filter at tt with one corner
   moved at a time gave -2.7 dB for slow HBTs and +2.7 dB for fast ones,
   -1.6 dB at 85 C and +1.3 dB at -20 C, and 0.3 dB or less for the
   resistor, capacitor and MOS corners. An operating point of the reference
   gave 86.5 uA from its flat output at both ss corners and 114.5 uA at both
   ff corners (98.8 uA at tt), since both of its shares run through rppd. So
   the spread has three parts: about 3 dB per stage of temperature, which a
   bias shaped in temperature can take out; the HBT corner's fT, which no
   current made from a resistor and a VBE can sense; and the reference's own
   spread with the rppd corner, which lowers the current where the HBTs are
   slow.

   Attempts, as model gain at ss_hot / ss_cold / ff_cold / ff_hot (scratch
   copies of commit d839d36 with the reference outputs edited in the
   netlist):

   * flat bias: 11.4 / 16.9 / 27.1 / 22.9 dB;
   * LNA, splitter and RF mixers from the PTAT gate line at their 27-C
     current: 12.6 / 14.6 / 26.0 / 24.5 dB;
   * LNA and splitter at 1.5 times that and the IF mixers at 1.25 times:
     14.8 / 17.6 / 28.8 / 26.8 dB, but the chain put the LNA cascode at
     1.717 V VCE at ff_hot, because the LNA's bias input also sets its
     cascode base drop; at 2 times, the ss_hot gain fell back to 14.1 dB;
   * RF mixers at 1.6 times: 12.3 dB at ss_hot, less than at 1 time;
   * LO buffer at 2 times its flat current: 16.5 / 17.8 / 27.9 / 26.7 dB,
     but the chain put the LO buffer at 1.728 V VCE and the IF quads at
     +0.444 V VBC at ff_cold.

   The design keeps the LNA and the IF mixers on flat currents, since each
   of their bias inputs also sets a drop under an HBT, and puts the splitter
   (1.34 times its old current at 27 C), both RF mixers and the LO buffer on
   the PTAT gate line. The LO swing then follows VT, as the quads need for
   the same switching. The IF inputs are 1.1 times wider, for linearity
   (1.2 times broke the VBC row at a crossed corner, below). In
   the sign-off run of commit 282a142 the chain gain reads 14.3 (ss_hot),
   16.8 (ss_cold), 21.7 (tt), 25.8 (ff_hot) and 28.1 dB (ff_cold), and the
   power 86.4 mW at tt (with 1.2-times IF tails, commit 5dfe760: 14.7 to
   28.5 dB). Hot against cold, the gain now moves 2.5 dB at ss and 2.3 dB
   at ff instead of 5.3 and 4.2 dB. The spread falls from 15.1 to 13.8 dB
   and the worst corner rises from 2.0 to 4.3 dB over its limit. The
   design review's aims, a spread under 8 dB and 6 dB of margin at the worst
   corner, are not reached: the HBT corner and the rppd corner together leave
   about 11 dB between ss and ff, and the currents that would buy it back at
   ss are held by the VCE and VBC rows at ff.

Splitter VCE of 1.509 V at a crossed corner
   With its tail on the PTAT line, the splitter's base drop grows with
   temperature, and the start-up run put its Q2 at 1.509 V VCE at
   ffmos_hot_high (rx60_crossed.toml on the working tree before commit
   5dfe760). The base feed is 1.2 kohm instead of 1.6 kohm, which gives
   1.427 V there and 1.441 V worst over the twelve crossed corners
   (ssmos_cold_high).

IF quad bases below zero ohm at the slow cold corners
   With the IF tails 1.2 times wider, the IF quad bases read -1.30 ohm at
   243.7 GHz at slowrc_cold_high (common mode, I and Q alike; 0.36 ohm
   before). A 65-ohm stopper instead of 50 ohm made it -2.91 ohm, because the
   stopper parts the base from the damped LO line. Bias feeds of 1.0 kohm
   instead of 2 kohm gave +0.33 ohm and feeds of 650 ohm +2.48 ohm, with the
   RF quad bases then the lowest (2.48 ohm or more over the twelve crossed
   corners, same working tree).

IF quad VBC of +0.338 V at a crossed corner
   The chain and wake testbenches at the twelve crossed corners (a scratch
   copy of rx60_crossed.toml with both testbenches and their headroom rows,
   commit b90a2c4) put the IF quads at +0.338 V VBC at ffmos_cold_low
   (limit +0.3 V): fast MOS with slow HBTs and passives, -20 C and 2.38 V,
   where the 1.2-times IF tail drops the most across the rppd loads. At
   1.1 times the same corner reads +0.265 V and at 1 time +0.195 V (chain at
   ffmos_cold_low, ssmos_cold_low and slowrc_cold_high, scratch copies of
   that commit with the reference edited). The IF inputs are 1.1 times
   their first value.

Model suppression at 19.1 dB on one seed of 20
   With the new bias, the model read 19.1 dB at seed 17 and 20.0 dB or more
   on the other 19 seeds. Its block testbenches at seed 17 put 1.03 dB of
   I/Q gain error in the IF mixers and 4.6 degrees of phase error in the RF
   stage. Runs of the model's mixer testbench at tt with the mismatch of only
   one group of devices (eight seeds each, mm_ok=0 on every other HBT) gave,
   as rms over the seeds: the RF transconductors 0.43 dB of RF gain error,
   the IF transconductors 4.2 degrees of RF phase error and 0.39 dB of IF gain
   error, and the quads, the LO buffer and the MOS and resistor mismatch 0.9
   degrees and 0.06 dB or less. The IF transconductors' input capacitance is
   part of the 30-GHz tank, so their spread detunes it. The kit draws a 10%
   area spread for each HBT instance whatever its Nx, so one double-emitter
   device spreads as much as a single-emitter one. Each IF transconductor is
   now two single-emitter devices in parallel, which leaves the nominal
   mixer figures unchanged to 0.01 dB. Four per side lowered the spread
   further but moved the tank phase by 22 degrees, so two were kept. In the
   sign-off run of commit 5dfe760 the model reads 21.2 dB worst of 20 seeds
   and the chain's five seeds 23.7 dB or more, so model_suppression_mismatch
   left signoff/pending. With the IF tails at 1.1 times (sign-off run of
   commit 282a142) they read 20.1 dB, met by 0.1 dB, and 22.9 dB or more.

Balance of the I/Q path
-----------------------

Common mode from the splitter
   The splitter's collectors swung 16.5 dB apart at 60.25 GHz, so the filter
   outputs carried common mode 9.2 dB under the differential at tt (balance
   testbench, extracted core, commit 1a23a80). Probing the pair in .ac showed
   collector currents only 1.3 dB apart, while the tail node moved with
   almost half the input: the 70-ohm tail resistor and the tail NMOS drain
   capacitance let about 14 mA/V of common-mode current through. The filter
   loads the differential drive heavily but leaves the common mode to the
   125-pH loads alone, which resonate near 60 GHz, so that small common-mode
   current became a large common-mode voltage. A lumped 500-pH inductor
   (Q 12) now feeds the tail from the NMOS, resonating with a 4 x 4 um MIM
   capacitor at the tail node, and a 0.6-pF MIM capacitor holds the NMOS
   drain at AC ground. A scan of inductance against capacitance over tt,
   ss_hot and ff_cold gave its flattest worst at 500 pH with the 4-um
   capacitor (-24.8 dB). The balance testbench now reads -27.9 (tt), -24.8
   (ss_hot), -24.9 (ss_cold), -28.9 (ff_cold) and -28.6 dB (ff_hot), with
   the splitter outputs 0.7 to 2.4 dB apart (commit 2014053, extracted
   core). At ss the residual is set by Q1's own base-collector feedthrough,
   which no tail impedance removes, so a common-mode trap was added at the
   collectors: a 15-fF MIM capacitor from each collector to one 234-pH
   inductor to vee. For the differential drive the trap node is a virtual
   ground and each capacitor is a plain shunt, which the collector loads
   absorb at 99 pH instead of 125 pH. For the common mode the trap is a
   series resonance near 60 GHz. With both, the filter outputs carry common
   mode -48.5 (tt), -40.5 (ss_hot), -41.0 (ss_cold), -49.1 (ff_cold) and
   -48.6 dB (ff_hot) under the differential, with the splitter outputs
   within 0.15 dB and the differential drive unchanged to 0.6% (working tree
   after commit 2014053, extracted core). The inductor also takes the 0.56-V
   drop of the tail resistor off the tail NMOS. The RF transconductors keep their
   MOS tails, since no drawn cell may hold an inductor.

Drawn RF mixers not double-balanced
   The outp column of each drawn RF mixer ran over Q3's base via and beside
   the lo_p column, both LO feed lines crossed only outn, and the lop
   TopMetal1 lead was 18 um longer than the lon lead, with its capacitor
   facing a larger bypass capacitor. In the extraction ifip coupled
   0.622 fF to lo_p against 0.123 fF from ifin, and the LO pins loaded
   6.91 fF against 4.80 fF. About 7 mV of 30-GHz LO reached the IF nodes at
   tt, and the IF mixers mixed it with itself into up to 11.2 mV of
   baseband DC. Each quad was redrawn with its IF columns on the outer
   sides, the LO lines crossing at the centre line between them, and
   matched crossings and LO leads (commit 53455ae). The largest p/n
   difference became 0.033 fF (``python3 -m measure.couplings``), and the
   part of the IF leak common to I and Q fell from 4.7 to 0.7 mV at tt.

LO second harmonic through the splitter
   With the quads balanced the baseband DC still read 3.9 mV at tt and
   9.1 mV at ff_hot (chain, extracted core, commit 53455ae), and it stayed
   with the RF source off, so it came from
   the LO. The RF quads' 60-GHz common-mode ripple (46 mV at tt) reaches the
   filter outputs through the transconductors' base-collector capacitance
   and returns to the splitter collectors, where the unequal base
   impedances of the splitter pair (the LNA on Q1, 0.6 pF on Q2) turned it
   into a 2-mV differential 60-GHz input to the filter. The RF mixers
   converted it to 30 GHz like the wanted tone. Q2's base behind 125 ohm
   cut the leak by a third and cost 2.7 dB of gain, so it was not kept.
   The common-mode trap of the entry above, at the splitter collectors,
   brought the worst DC to 1.1 mV.

Unequal LO coupling nodes in the drawn mixers
   After the quad redraw lo_couple_p ran on Metal4 under the quad-line bypass
   capacitor and climbed on Metal5 to its coupling capacitor, while
   lo_couple_n ran straight on Metal5: 16.2 against 11.2 fF (extraction of
   commit 1e4c4a8), with 4.6 mV of 30-GHz common mode at the quad bases at
   tt. Both nodes now run on Metal5 through the gap between the capacitor
   rows and rise into their own capacitors alike, and the lo_n node is
   widened to carry the load of the longer lo_p run. A first balanced
   version ran the two nodes side by side, with 2.8 fF between them, which
   damps nothing in common mode. The LO-path testbench then read -0.87 ohm
   at ff_cold and -0.22 ohm at ssmos_cold_high near 207 GHz (common mode,
   I and Q opposed). A vcc shield on Metal5 between the runs turns that
   coupling into load to ground. In the extraction of commit dca9c08 the
   coupling nodes carry 15.73 fF each and the quad bases 6.33 and 6.32 fF,
   the quad-base common mode reads 0.11 mV at tt, and the lowest quad-base
   resistance is 3.43 ohm at ff_cold and 3.18 ohm over the twelve crossed
   corners (slowrc_cold_high).

First-order model missed two IF-node lines
   Composed from the fundamental and the fold alone, the model read 4.6 dB
   over the chain at seed 1 (27.52 against 22.90 dB) and 3.0 to 4.5 dB over
   it at seeds 3 and 4 (``signoff sim signoff/rx60.toml model --samples 20``,
   commit a5e9206). Injecting each line alone at seed 1 showed two more
   paths to baseband: the RF mixer's sum product at RF + LO, about 14% of
   the fundamental, which the IF mixer's third LO harmonic brings down, and
   the RF line crossing the RF quads in common mode, about 3 mV, which
   reaches baseband through the IF mixer's imbalance and so grows with
   mismatch (5.2% of the Q output at seed 1). Both are injected and composed
   as beta, which leaves the model within 1.6 dB of the chain at seeds 1 to 5.

Operating point lost with KLU at one seed
   The model's injection deck stopped with "timestep too small" at seed 3
   with KLU and passed with the default solver in the same time. After the
   splitter and core changes the mixer deck and the chain deck failed the
   same way at seed 3, at a singular internal node of an extracted rppd of
   the core, while the default solver found the operating point. The model
   decks and the chain deck now use the default solver.

Model suppression of 20.1 dB worst of 20 seeds
   The model at tt read 20.09 dB worst over its 20 seeds (commit 1a23a80,
   extracted core). Runs with the mismatch of one group held at a time
   (model testbench at tt, 20 seeds each) gave the worst seed and the
   spreads (standard deviation over the seeds) below. A held device keeps
   its random draw but takes the nominal value, on copies of the kit's
   subcircuits made for the run, because the kit's mm_ok=0 skips the draw
   and so changes the draw of every device netlisted after it.

   ============================  =============  ==========  ==========  ===========
   Group held                    Worst (dB)     RF phase    IF phase    RF gain
   ============================  =============  ==========  ==========  ===========
   none                          20.09 (17)     1.90 deg    2.28 deg    0.42 dB
   IF transconductors            21.04 (17)     1.43 deg    2.10 deg    0.40 dB
   IF quads                      20.67 (17)     1.86 deg    1.94 deg    0.41 dB
   RF transconductors            23.52 (15)     1.62 deg    0.70 deg    0.12 dB
   RF quads                      20.83 (17)     1.92 deg    2.40 deg    0.41 dB
   tank shunts                   20.04 (17)     1.90 deg    2.28 deg    0.42 dB
   LO buffer                     19.85 (17)     1.89 deg    2.38 deg    0.42 dB
   filter                        20.04 (17)     1.90 deg    2.28 deg    0.42 dB
   other MOS, R and C            18.66 (17)     1.85 deg    2.38 deg    0.42 dB
   ============================  =============  ==========  ==========  ===========

   The RF transconductors set most of the spread. Their area spread
   unbalances the DC current of each RF pair, and the quads chop the
   difference into a 30-GHz line at the tank, 39.6 mV rms over the seeds
   and up to 85 mV against 20.6 mV of wanted IF, which falls to 7.8 mV rms
   with the RF transconductors held. The IF transconductors compress on that
   line by an amount that differs between I and Q, which moves the IF
   stage's gain and phase and, through their input capacitance, the tank's
   phase. The tank shunts are now about 680 ohm instead of 850 ohm (3.75 um
   wide instead of 3 um), which gave 22.3 dB worst of 20 seeds at 1.3 dB
   less gain (commit 588572f). Shunts of 0.65 times gave 22.7 dB for 2.5 dB
   less gain, and 30-ohm IF emitter resistors with the 0.8-times shunts
   22.8 dB for 2.3 dB less gain, so neither was kept. Holding the IF
   transconductors' mismatch entirely lifts the worst seed only to 21.0 dB,
   so they were not split further. Four single-emitter RF transconductors
   per side gave 25.0 dB worst of 19 seeds in a scratch edit of the
   extracted netlist, with one seed failing its operating point. That change
   quadruples the transconductors' input capacitance on the filter outputs
   and needs the drawn core redrawn, so it is left for the next revision of
   the core. On the receiver of the sign-off run of commit bcba33b, whose
   splitter changes re-drew every seed, the model reads 21.2 dB worst of 20
   seeds (seed 20, with 4.6 degrees of RF-stage phase error and 0.87 dB of
   IF-stage gain error) and 28.8 dB on average.

Start-up with the LO applied
   The start-up testbench's first run spans 19.1 us, which with the 1-ps
   step that the LO would need is about a day of simulation, so a shortened copy was run
   outside the sign-off with the LO sources of the chain testbench (commit
   588572f, extracted core): a 60-ns
   supply ramp with enable following it, enable low from 75 to 95 ns, end at
   120 ns. The LO-driven HBTs stayed at 1.38 V or less (RF mixers 1.23 V,
   IF mixers 1.14 V, LO buffer 1.38 V), and the LO ripple on the highest
   device was about 13 mV. The highest VCE was 2.01 V at ff_cold and 2.06 V
   at ff_hot, on the LNA cascode (xrx.xlna.xq2) at the end of the ramp,
   because a 60-ns ramp outruns the LNA's bias start-up; it had fallen to
   1.40 V at 119 ns. The start-up testbench with its 10-us ramp reads
   1.42 V at ff_cold. The LO is therefore not what sets the start-up VCE;
   the supply rise does. The cascode base (nb2) sits on about 7 pF and,
   with the reference off, charges only through about 390 kohm, while the
   cascode collector follows vcc at once, so a fast rise with en low leaves
   the cascode emitter far behind its collector. The datasheet rates supply
   rises of 50 us or longer with en at either level, and of 10 us or longer
   with en following vcc, whose reference charges nb2 during the rise;
   faster rises take the cascode over 1.5 V (datasheet, Operating
   conditions), and the start-up testbench powers up both ways.

Third-order line at -750 MHz
   With the splitter balanced, the +500-MHz line is gone and replica_floor
   is met at tt, ss_hot and ss_cold, but at ff_cold and ff_hot a line at
   -750 MHz in I + jQ lies 54 dB under the tone, about 4 dB above the
   replica, which is 50 dB down there. Each of I and Q carries a third
   harmonic at 750 MHz, and I^3 + jQ^3 puts it at -3 times the tone. The
   IF nodes themselves are clean (the line at 30.75 GHz lies 71 dB under the
   IF), and a 3-dB lower input lowers the line by 6.7 dB, so it is
   third-order distortion in the IF mixers, whose signal current at ff_cold
   is about half their bias because the gain is highest there (28.6 dB).
   Three attempts were aimed at it (chain at ff_cold, extracted core,
   scratch copies of the run of commit f724d20): the splitter trap itself
   took the floor from +0.8 to -4.3 dB, 30-ohm IF emitter resistors gave
   -6.6 dB for 0.9 dB less gain, and 40-ohm resistors -8.2 dB for 1.7 dB
   less gain, none reaching -10 dB. The lower tank shunts of the entry on
   model suppression lower the IF amplitude and brought the line to -8.5 dB
   at ff_cold and -10.4 dB at ff_hot (``signoff run`` of commit 9d8d255).
   With 30-ohm IF emitter resistors on top of them it reads -10.7 dB at
   ff_cold and -11.9 dB at ff_hot in the sign-off run of commit bcba33b,
   so the row is met at every corner, with 0.7 dB of margin at ff_cold. The
   cause is the gain spread over the corners (design review DR21): a
   third-order line grows 2 dB for each dB of gain.

Wake operating point lost with KLU at a crossed corner
   The chain and wake testbenches at the twelve crossed corners (a scratch
   copy of rx60_crossed.toml with both and their headroom rows, commit
   bcba33b) met every headroom row, but the wake run's en-low operating
   point failed at slowrc_hot_low with KLU, at singular internal nodes, as
   it had on commit b90a2c4. The same deck with the default solver found
   it and gave 16 ns and 1.300 V there. The wake testbench keeps KLU, which
   finds the operating point at the five sign-off corners and saves about a
   quarter of its CPU time.

Model 3.4 dB over the chain at one seed
   After the splitter and core changes re-drew every seed, the model read
   29.78 dB at seed 2 against the chain's 26.39 dB, outside the 2-dB row
   (``signoff run signoff/rx60.toml --only spec`` on commit 1e4c4a8). Its
   61-GHz mixer run itself gave 29.18 dB from its own outputs, so the error
   was the tone's 750-MHz offset, over which the filter and RF pair's I/Q
   error moves. The mixer run now uses a 60.5-GHz tone with a 2-ns window
   (27.56 dB against 26.39 dB at that seed, 1.17 dB over).

Sign-off at 113.7 CPU minutes with 2-ns injection runs
   With the injection runs on the 60.5-GHz lines and a 2-ns window as well,
   one model run took about 100 CPU s a seed, and the whole ``make
   signoff`` of commit 9d8d255 took 113.7 CPU minutes. The injection runs
   went back to the 61-GHz lines and a 1-ns window, which moved the
   predicted suppression by 0.05 dB or less at tt, seed 2 and seed 20 and
   took 36 s off each run (doc/model.rst).

Baseband DC under mismatch
   The baseband_dc row holds the receiver without mismatch, as its plan
   asked. Run over 20 mismatch seeds at tt (a scratch copy of rx60.toml with
   the chain and balance testbenches on samples, commit 2ced635, extracted
   core), the differential DC at the larger output is 3.1 to 112.5 mV over
   19 seeds (median about 50 mV), against 0.38 mV without mismatch. The
   seeds with the largest DC are those whose RF pair is most unbalanced: the
   quads chop the RF transconductors' current difference into a 30-GHz line
   at the tank (entry above on model suppression), and the IF mixers mix it
   with their own LO into DC. The same runs give the filter common mode
   -35.3 dB worst of 20 seeds (limit -20 dB) and replica_floor -33.7 to
   -9.5 dB. Seed 3 of the chain found no operating point with KLU, as in the
   entry on KLU above. The DC is not met under mismatch. Splitting the RF
   transconductors into separate devices would lower it with the 30-GHz
   line, and baseband offset cancellation belongs with the I/Q calibration
   that later work adds; neither is done.

Tools
-----

Inductor symbol not found
   xschem, run from build/cells, found no project symbol by its plain name and
   wrote "IS MISSING" into the netlist. The Makefile adds cells/ to the symbol
   path and refuses a netlist with a missing symbol.

Junction areas dropped
   The kit's sg13_hv symbols do not pass as, ad, ps and pd to the netlist.
   Each instance carries its own format attribute that does.

S-parameter analysis crash
   ngspice's sp analysis crashes on this kit's HBT. The stability testbench
   takes the S-parameters from two .ac runs.

Zero-time enable edge
   An enable step with no rise time stalled the reference's core HBT with
   "timestep too small". Every testbench uses 100-ps edges.

Enable edges that stopped the start-up testbench
   With steps of up to 100 ns, the start-up testbench's enable-low run
   stopped with "timestep too small" on the LO buffer's Q2 20 ns after the
   enable edge at ffmos_cold_high, and with en driven through 500 ohm its
   first run stopped the same way at ff_cold on the 14-us enable edge
   (signoff sim of the start-up testbench while commit 2fe6ab3 was made,
   extracted core). The cause is the step history into the 100-ps edge,
   not the circuit: at ffmos_cold_high, 50-ns steps, 20-ns steps or a
   1-ns edge each ran through, and a reset before the run did not help.
   The enable-low run takes steps of at most 50 ns, which runs through at
   all seventeen corners with peaks within 1 mV of 20-ns steps (tt,
   ff_cold, ffmos_hot_high), and en stays driven without a resistor.

Sign-off over its CPU budget on a slower machine
   The sign-off runs of commits d49081f and 1947b0e took 201.7 and 172.1
   CPU minutes, over the budget of 120, where the same benches had taken
   87 to 108 on the machine of the earlier runs. The model testbench,
   unchanged, took 5116 and 4281 CPU s against 2391 s in the run of commit
   bcba33b, so the machine set it, and the start-up testbench's enable-low
   run adds about 3.4 CPU minutes. Not fixed: the cuts named in the README
   (KLU with a fallback in the model's seeded runs, and the model's chain
   away from tt) are left for later work.

Worst of a two-sided row in the results table
   measure/report.py showed the first sample of a row with both a minimum
   and a maximum, so model_agreement_mismatch read -0.52 dB where seed 4
   stood at +1.61 dB. It now shows the sample nearest either limit, and the
   model testbench's chain figures (suppression_mismatch) are named as
   transistor figures rather than the model's.

