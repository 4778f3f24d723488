# rx60

rx60 is a 60-GHz half-RF receiver front end in IHP SG13G2 for burst-mode wireless backhaul. It takes the antenna port in and gives quadrature baseband out, driven by one real 30-GHz LO. A two-stage RC polyphase filter after the LNA makes the spectrum at the RF mixers one-sided, so the LO third harmonic folds the band onto the channel coherently and the replica at the negative baseband frequency is set only by the I/Q balance of the path.

```
            +---------------------- rx_core ----------------------+
rfin - lna - splitter - ppf =I= rf_mixer_i =|- tank_i - if_mixer_i - bbip, bbin
                         |                  |
                         +=Q= rf_mixer_q ===|- tank_q - if_mixer_q - bbqp, bbqn
            +-----------------------^------------------------------+     ^
lop, lon - lo_buffer ---------------+------------------------------------+
en - reference - bias currents to every block
```

The datasheet is doc/datasheet.rst. The 60-GHz path uses npn13G2, bias and enable use sg13_hv MOS, and the filter uses rppd and cap_cmim. The supply is 2.38 to 2.63 V and the temperature range is -20 to 85 C. No HBT may see more than 1.5 V collector-emitter in any state, power-up and enable edges included.

## Results

The figures below come from the sign-off run in `.ci/run` on a fresh clone of commit 282a142 with an empty HOME (`make signoff`, all three configurations, 16.3 minutes on 8 cores). Every receiver testbench simulates the drawn core (the filter and both RF mixers) from its capacitance-only extraction and the other blocks from their schematics, which carry estimated wire loads. The table was written by `make results` (measure/report.py) from that run's values.csv, and each cell is the worst value of the row at that corner. Corners are tt (2.5 V, 27 C), ss_hot (2.38 V, 85 C), ss_cold (2.38 V, -20 C), ff_cold (2.63 V, -20 C) and ff_hot (2.63 V, 85 C), with resistors, capacitors and HBTs at their worst case for ss and best case for ff. image_rejection is the worst of 20 fixed mismatch seeds at tt, suppression_mismatch the worst of 5 and model_suppression_mismatch the worst of 20. The rows after input_p1db are the project's own limits. "extracted core" means the row's testbench ran with rx_core from its extraction and every other block from its schematic, and "model" that the figure is the model's (doc/model.rst), fed by block testbenches on the same netlists.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | from | status |
|---|---|---|---|---|---|---|---|---|
| suppression | >= 20 dB | 40.52 | 54.41 | 55.34 | 48.93 | 44.44 | extracted core | met |
| image_rejection | >= 25 dB | 34.7 (worst of 20) |  |  |  |  | extracted core | met |
| gain | >= 10 dB | 21.74 | 14.33 | 16.81 | 28.12 | 25.8 | extracted core | met |
| noise_figure | <= 9 dB | 4.816 | 7.289 | 5.313 | 3.207 | 4.549 | extracted core | met |
| return_loss | >= 8 dB | 17.92 | 13.41 | 15.04 | 19.67 | 20.4 | extracted core | met |
| wake_up | <= 100 ns | 16 | 16 | 16 | 12 | 12 | extracted core | met |
| power | <= 120 mW | 86.35 |  |  |  |  | extracted core | met |
| hbt_vce | <= 1.5 V | 1.291 | 1.297 | 1.252 | 1.319 | 1.341 | extracted core | met |
| hbt_vce_wake | <= 1.5 V | 1.325 | 1.291 | 1.336 | 1.422 | 1.351 | extracted core | met |
| hbt_vce_startup | <= 1.5 V | 1.305 | 1.28 | 1.275 | 1.417 | 1.36 | extracted core | met |
| function_typical | 249 to 251 MHz | 250 |  |  |  |  | extracted core | met |
| function | 249 to 251 MHz | 250 | 250 | 250 | 250 | 250 | extracted core | met |
| lna_stability | >= 1 | 1.173 | 1.173 | 1.173 | 1.173 | 1.172 | extracted core | met |
| startup | >= 10 mA | 34.48 | 32.08 | 24.52 | 37.75 | 47.41 | extracted core | met |
| model_agreement | -2 to 2 dB | -0.02777 |  |  |  |  | model (extracted core) | met |
| suppression_57g | >= 20 dB | 41.5 | 48.35 | 52.05 | 45.24 | 43.05 | extracted core | stretch, met |
| suppression_63g | >= 20 dB | 42.26 | 40.81 | 41.97 | 43.83 | 42.02 | extracted core | stretch, met |
| input_p1db | -1 to 1 dB | 0.3629 | 0.1107 | 0.267 | 1.29 | 0.6125 | extracted core | stretch, missed |
| off_current | <= 50 uA | 5.152 | 5.394 | 4.175 | 5.564 | 7.256 | extracted core | met |
| hbt_vce_min | >= 0.55 V | 0.721 | 0.6598 | 0.7369 | 0.7538 | 0.6534 | extracted core | met |
| hbt_vbc_max | <= 0.3 V | 0.1605 | 0.1167 | 0.1921 | 0.18 | 0.1212 | extracted core | met |
| suppression_mismatch | >= 20 dB | 22.9 (worst of 5) |  |  |  |  | extracted core | met |
| startup_current_ratio | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 | extracted core | met |
| replica_floor | <= -10 dB | -16.07 | -0.5542 | -10.78 | 0.847 | -4.42 | extracted core | missed |
| lo_path_resistance | >= 0 ohm | 6.684 | 12.33 | 10.02 | 2.392 | 4.387 | extracted core | met |
| model_suppression | >= 20 dB | 40.5 | 62.52 | 66.75 | 50.61 | 45.89 | model (extracted core) | met |
| model_suppression_mismatch | >= 20 dB | 20.09 (worst of 20) |  |  |  |  | model (extracted core) | met |
| model_evm | <= 10 % | 1.474 | 2.201 | 1.664 | 0.8098 | 1.046 | model (extracted core) | met |

Two items are open in signoff/pending with their figures. replica_floor is missed at ss_hot, ff_cold and ff_hot because one line, at +500 MHz, reaches -0.6, +0.8 and -4.4 dB against the replica; it lies at -16.1 dB at tt and -10.8 dB at ss_cold. It carries the signature of a cross term between the I and Q paths, and three attempts on the shared bias lines left it unchanged (doc/design_notes.rst). The planted fault ppf_q_capacitor_doubled is not caught (see Planted faults). input_p1db, a stretch row, is missed at ff_cold (1.29 dB), where the gain is 28.1 dB; four attempts are recorded in doc/design_notes.rst.

The splitter, both RF mixers and the LO buffer now run on PTAT currents from the reference core, and the LNA and IF mixers on flat ones, since their bias inputs also set drops under HBTs (design review DR21). Hot against cold, the gain moves 2.5 dB at ss and 2.3 dB at ff instead of 5.3 and 4.2 dB, and the worst corner, ss_hot, gained 2.3 dB (14.3 dB, 4.3 dB over its limit). The spread over the corners is still 13.8 dB, against the design review's aim of 8 dB: the HBT and resistor corners leave about 11 dB between ss and ff (doc/design_notes.rst, Bias shaped in temperature). Each IF transconductor is two single-emitter HBTs, each with its own area draw, which brought model_suppression_mismatch from 19.1 to 20.1 dB worst of 20 seeds (21.2 dB with the IF mixers at 1.2 times their first current), so it is met, by 0.1 dB. The five-seed chain row reads 22.9, 25.4, 31.3, 24.9 and 27.0 dB.

The model agrees with the chain at tt without mismatch to -0.03 dB (model_agreement), and its gain lies 0.18 dB under the chain's. Run against the chain at the five seeds of suppression_mismatch (`make compare` on the same run) it differs by -0.30 to +0.35 dB:

| seed | chain (dB) | model (dB) | model - chain (dB) |
|---|---|---|---|
| 1 | 22.90 | 23.26 | +0.35 |
| 2 | 25.37 | 25.07 | -0.30 |
| 3 | 31.28 | 31.39 | +0.10 |
| 4 | 24.87 | 25.03 | +0.16 |
| 5 | 26.96 | 26.95 | -0.02 |

The drawn core has a configuration of its own, signoff/rx_core.toml, which checks DRC and LVS with the kit's decks and judges the extracted core's image rejection at 60 GHz, driven through the splitter's output impedance and loaded as in the receiver. In the same run it passed DRC and LVS and gave 41.4, 48.3, 49.5, 58.4 and 57.0 dB of core image rejection at tt, ss_hot, ss_cold, ff_cold and ff_hot (limit 25 dB), ending in SIGNOFF PASS.

The crossed corners run in signoff/rx60_crossed.toml: fast MOS against slow HBTs and passives and the reverse, each at both supply ends and both temperature ends, and slow passives against fast transistors and the reverse at two of those ends (twelve corners). It holds the start-up testbench's highest VCE and the LO-path resistance there, the two figures that failed at some crossed corner while this version was designed. In the same run the highest start-up VCE was 1.445 V (ssmos_cold_high) and the lowest LO-path resistance 2.78 ohm (ssmos_cold_high), ending in SIGNOFF PASS. Image rejection, noise figure and return loss were run once at the same corners with the schematic core (commit 6ab58dd): 58.2 to 67.6 dB, 3.0 to 6.8 dB and 13.5 to 19.6 dB, all within their limits. The chain and wake testbenches were run once, outside CI, at all twelve crossed corners with the extracted core (commit 282a142, a scratch copy of rx60_crossed.toml with both testbenches and their headroom rows, ending in SIGNOFF PASS). The highest VCE was 1.431 V in the chain (ffmos_hot_high) and 1.434 V over the wake run (ffmos_cold_high), the lowest VCE in the chain 0.645 V (ffmos_cold_low) and the highest VBC +0.265 V (ffmos_cold_low), all within their limits. The same runs gave 45.4 to 61.7 dB of suppression, 15.3 to 28.1 dB of gain and wake times of 12 to 16 ns. The same run on commit b90a2c4, with the IF tails at 1.2 times, put the IF quads at +0.338 V VBC at ffmos_cold_low, and its wake run did not find the en-low operating point at slowrc_hot_low; at commit 282a142 both are met.

## Drawn core

![rx_core layout](doc/rx_core_layout.png)

rx_core is drawn by layout/rx_core.py from the kit's rppd, cap_cmim and MOS PCells and its fixed npn13G2 cell, with every route written out in the script. It is 168.6 x 76.4 um (12,883 um2) and holds 482.1 fF of extracted wiring capacitance (extraction of commit dca9c08).

The filter is a four-fold pinwheel around a central input hub. Each slice (stage-1 resistor and capacitor, stage-2 resistor and capacitor) is the previous one turned by 90 degrees, so every branch node and output sees the same geometry, and a dummy resistor ends each slice's resistor column. Both input lines run stacked on each channel centre, so every tap is drawn alike whichever input it takes. The four output leads are 43 um of Metal4 with vee shields, and the one place where two of them cross carries shields on both sides, so the extracted outputs differ by under 0.1 fF (10.37 to 10.47 fF in the extraction made while the core was drawn, commit c228810). The two RF mixers are one cell placed twice, mirrored about the signal axis, with their tails side by side at the axis on one bias line, so the LO and IF routes of I and Q are exact mirror images with equal lengths and neighbours (extracted LO and IF nets of I and Q equal to 0.01 fF in the same extraction). Each RF tail is drawn as ten 29-um fingers turned on their side, because the extraction makes one simulated device of every finger, and 29 short fingers per tail made every receiver transient a quarter slower.

Each RF mixer is double-balanced in the drawing as well as in the schematic. Its IF leads run on the outer sides of the quad and its two LO lines cross between them, so every quad base couples alike to both IF outputs, and its LO coupling nodes run on Metal5 through the gap between the capacitor rows, with a vcc shield between them, and rise into their capacitors alike. The extraction of commit dca9c08 gives the p/n pairs below (`python3 -m measure.couplings` on the extracted netlist). The Q mixer gives the same values, and the differences before the redraw (extraction of commit 1a23a80) were 0.50 fF (ifip and ifin to lo_p), 2.11 fF (LO pins) and 5.03 fF (LO coupling nodes).

| I mixer, p / n pair | p (fF) | n (fF) | p - n (fF) |
|---|---|---|---|
| ifip, ifin to lo_p | 0.127 | 0.135 | -0.009 |
| ifip, ifin to lo_n | 0.135 | 0.157 | -0.023 |
| LO pins (loip, loin), total | 3.536 | 3.576 | -0.041 |
| LO coupling nodes, total | 15.728 | 15.726 | +0.002 |
| quad bases (lo_p, lo_n), total | 6.333 | 6.316 | +0.017 |
| quad emitters, total | 5.042 | 5.048 | -0.006 |
| IF outputs (ifip, ifin), total | 3.595 | 3.534 | +0.061 |

## Use

Two commands cover normal work. Both are Makefile targets and build everything they need from source.

| command | what it does |
|---|---|
| `make sim` | netlists the cells and simulates the whole receiver at tt with a 60.25-GHz tone at -40 dBm, printing suppression, gain, tone frequency, power and headroom |
| `make check` | runs the measurement tests (pytest) |

`make signoff` runs `signoff run` on every configuration in signoff/ at all five corners, with mismatch where the rows ask for it, and the planted faults. `make pending` prints the open items. Four more targets stay out of CI and read the last sign-off run in build/signoff/rx60: `make compare` prints the model against the chain at the chain row's five seeds and at every corner, `make yield` estimates the fraction of dice under 20 dB of suppression at tt from a bivariate normal fitted to the I/Q gain and phase errors of the model's 20 seeds (an estimate, labelled as one), `make linearity` sweeps the input power at tt from -50 to -20 dBm on transistors with that run's compress testbench, and `make curves` draws the datasheet's curves (it needs matplotlib).

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug. Results are from the run above.

| fault | configuration | patch | must fail | result |
|---|---|---|---|---|
| enable_pulldown_open | rx60 | the reference's enable pull-down on the NMOS gate line left open (circuit) | off_current | caught: off_current 40 to 95 uA, over 50 uA at three corners |
| if_q_lo_swapped | rx60 | the Q IF mixer's LO pair wired the wrong way round at the top level (circuit) | model_suppression | caught: model suppression -66.7 to -40.5 dB at every corner |
| output_probe_landing | rx_core | a 20 x 20 um Metal1 probe landing left on the pip test port of the drawn core (layout) | core_image_rejection | caught: core image rejection 18.7 to 19.0 dB at every corner |
| ppf_q_capacitor_doubled | rx60 | one second-stage filter capacitor of the Q branch at twice its area, in the schematic and the drawn filter | image_rejection | not caught, open: image rejection stays at 29.7 dB or more over the 20 seeds at tt (limit 25 dB; 27.5 dB at ss_cold in an earlier run of commit 44b6e1f), because the filter at 0.7 times its former impedance absorbs the slip |

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. It runs the testbenches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | netlists the leaf cells with the kit's xschemrc |
| KLayout (Python module in `$PYTHON_EXE`) | draws the core with the kit's PCells and writes its picture |
| IHP SG13G2 PDK | at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) |
| Python 3 with numpy, scipy and pytest | measurement code, the model and tests (requirements.txt) |
| matplotlib | the datasheet's curves (`make curves`, outside CI) |

`.ci/run` installs the Debian and Python packages, builds, runs `make signoff`, prints signoff/pending and runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics: lna, splitter, ppf, rf_mixer, if_mixer, lo_buffer, reference, and the lumped inductor symbol |
| spice/ | hand-written levels above the leaves (rx_core, rx60), the lumped inductor (ind_q12, Q = 12 at f0) and the inter-block wire model |
| layout/ | the KLayout script that draws rx_core (its GDS goes to build/layout/ and is never committed) |
| benches/ | ngspice testbenches, one per figure group, and the model's block testbenches (model_*.sp) |
| model/ | the receiver model (model/receiver.py), its command testbench (model/bench.py) and the datasheet curves (model/curves.py) |
| measure/ | Python post-processing of the testbench waveforms |
| signoff/ | the sign-off configurations (rx60, rx_core, rx60_crossed), the locked limits, and the open items |
| tests/ | measurement tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet and its curves, model, design review record, testbench notes, design failure notes and the layout picture |

## Testbench run times

The whole run above took 107.1 CPU minutes (user and system time of `.ci/run`, 6370 s and 54 s) and 16.3 minutes of wall time on 8 cores, within the project's budget of 120 CPU minutes, so a 2-core machine needs about 54 minutes. The run of commit b90a2c4 took 111.4 CPU minutes, and the sign-off run of commit 5dfe760, with a 16-ns compress run, took 122.3 CPU minutes on the same day, over the budget, and earlier runs of the previous circuit took 95.1 to 105.5 CPU minutes (commits 44b6e1f, 4f0d154 and f6fb15d). Run side by side on the same machine at the same time, the chain, wake, compress, band-edge, model, start-up and LO-path testbenches at tt and ff_cold took 2039 CPU s for commit f6fb15d and 1995 CPU s for commit 5dfe760, so the temperature-shaped bias and the split IF transconductors did not add work, and the spread between whole runs comes from the machine: one compress run took 132 and 153 CPU s alone and 145 s with seven copies beside it, minutes apart. The compress run now ends at 14 ns, which took 2 ns off each of its five runs. The run of commit cbc2939, which changes only documents and gave the same values.csv in every configuration, took 130.0 CPU minutes (7731 s and 67 s) and 22.3 minutes of wall time an hour later, over the budget. So the budget is met on some runs and missed on others of the same work, and it is not held with margin on this machine; a 2-core machine would need 54 to 65 minutes of wall time. The previous version took 153.7 CPU minutes (commit 1db0bd6). The savings came from the RF tails drawn as ten long fingers instead of 29 short ones (each finger is a PSP instance in the extraction, and 56 of them made every transient about 28% slower), a wake testbench of one 34-ns run instead of runs of 14 and 28 ns, and band-edge testbenches with one 4-ns window. The model added its block testbenches at five corners and 20 seeds and its planted fault.

CPU time of single testbench runs at tt, from `signoff sim signoff/rx60.toml BENCH --corner tt` (user time, extracted core, with other ngspice runs on the machine where noted):

| testbench | simulated | CPU time | run |
|---|---|---|---|
| chain | 20-ns transient, KLU | 141 s | commit 05f94c5, six runs at once (nominal and five seeds) |
| band57, band63 | 8-ns transients | 72 s each | commit 24afab7, two runs at once |
| compress | 14-ns transient, KLU | 123 to 153 s for the former 16-ns run | commit 5dfe760 at ss_hot, alone and with up to seven runs beside it |
| wake | 34.2-ns transient, KLU | 224 s | commit fab26d4, with one other run on the machine |
| model | .ac, .noise and a 2-ns mixer transient, and at tt the chain | about 20 s a seed or corner, plus 141 s for the chain at tt | working tree after commit 3486fc1, 21 runs at once |
| startup | 19.1-us transient, coarse step | 22 s | commit 6cea04c, six runs at once |
| lopath | operating point, 2-us check transient and eight .ac sweeps | 17 s | commit 6cea04c, six runs at once |
| irr | 20 mismatch samples of one .ac point | 40 s | commit 6cea04c, six runs at once |
| nf, s11, stability | .noise, .ac | 2 to 5 s each | commit 6cea04c |
