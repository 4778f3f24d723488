Design failures and fixes
=========================

Each entry records a failure met while the first cut was designed, its cause
and its fix. Figures come from block testbenches on the schematic unless an
entry says otherwise.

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
