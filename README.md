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

The datasheet is doc/datasheet.rst. The 60-GHz path uses npn13G2, bias and enable use sg13_hv MOS, and the filter uses rppd and cap_cmim. The supply is 2.38 to 2.63 V and the temperature range is -20 to 85 C. No HBT may see more than 1.5 V collector-emitter in any state, enable edges included, and at power-up from a supply rise of 50 us or longer with en at either level (10 us or longer with en following vcc). Faster rises take the LNA cascode over 1.5 V and are outside the rating (datasheet, Operating conditions).

## Results

The figures below come from the sign-off run in `.ci/run` on a fresh clone of commit d49081f with an empty HOME (`make signoff`, all three configurations, 36.5 minutes on 8 cores). Every row but hbt_vce_startup, which includes the start-up testbench's 50-us power-up with en held low, reads as in the sign-off run of commit bcba33b, and so do the planted faults and the model comparison below. Every receiver testbench simulates the drawn core (the filter and both RF mixers) from its capacitance-only extraction and the other blocks from their schematics, which carry estimated wire loads. The table was written by `make results` (measure/report.py) from that run's values.csv, and each cell is the worst value of the row at that corner. Corners are tt (2.5 V, 27 C), ss_hot (2.38 V, 85 C), ss_cold (2.38 V, -20 C), ff_cold (2.63 V, -20 C) and ff_hot (2.63 V, 85 C), with resistors, capacitors and HBTs at their worst case for ss and best case for ff. image_rejection is the worst of 20 fixed mismatch seeds at tt, suppression_mismatch and model_agreement_mismatch the worst of 5 and model_suppression_mismatch the worst of 20. The rows after input_p1db are the project's own limits. "extracted core" means the row's testbench ran with rx_core from its extraction and every other block from its schematic, and "model" that the figure is the model's (doc/model.rst), fed by block testbenches on the same netlists. suppression_mismatch is read from the chain testbench that the model testbench runs at seeds 1 to 5, so it is a transistor figure.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | from | status |
|---|---|---|---|---|---|---|---|---|
| suppression | >= 20 dB | 41.4 | 44.98 | 45.55 | 49.99 | 50.31 | extracted core | met |
| image_rejection | >= 25 dB | 35.9 (worst of 20) |  |  |  |  | extracted core | met |
| gain | >= 10 dB | 20.34 | 13.53 | 15.62 | 26.33 | 24.39 | extracted core | met |
| noise_figure | <= 9 dB | 4.695 | 6.941 | 5.104 | 3.175 | 4.468 | extracted core | met |
| return_loss | >= 8 dB | 17.85 | 13.34 | 14.96 | 19.58 | 20.34 | extracted core | met |
| wake_up | <= 100 ns | 16 | 16 | 16 | 12 | 12 | extracted core | met |
| power | <= 120 mW | 87.35 |  |  |  |  | extracted core | met |
| hbt_vce | <= 1.5 V | 1.29 | 1.309 | 1.253 | 1.319 | 1.344 | extracted core | met |
| hbt_vce_wake | <= 1.5 V | 1.325 | 1.302 | 1.336 | 1.422 | 1.351 | extracted core | met |
| hbt_vce_startup | <= 1.5 V | 1.328 | 1.296 | 1.311 | 1.416 | 1.379 | extracted core | met |
| function_typical | 249 to 251 MHz | 250 |  |  |  |  | extracted core | met |
| function | 249 to 251 MHz | 250 | 250 | 250 | 250 | 250 | extracted core | met |
| lna_stability | >= 1 | 1.173 | 1.173 | 1.173 | 1.173 | 1.172 | extracted core | met |
| startup | >= 10 mA | 34.88 | 32.8 | 24.7 | 38.08 | 48.46 | extracted core | met |
| model_agreement | -2 to 2 dB | -0.2341 |  |  |  |  | model (extracted core) | met |
| suppression_57g | >= 20 dB | 41.1 | 48.48 | 47.15 | 54.15 | 54.82 | extracted core | stretch, met |
| suppression_63g | >= 20 dB | 42.96 | 39.38 | 40.04 | 43.92 | 44.36 | extracted core | stretch, met |
| input_p1db | -1 to 1 dB | 0.2561 | 0.08838 | 0.2157 | 0.7679 | 0.3953 | extracted core | stretch, met |
| off_current | <= 50 uA | 5.16 | 5.405 | 4.183 | 5.571 | 7.265 | extracted core | met |
| hbt_vce_min | >= 0.55 V | 0.721 | 0.6598 | 0.7465 | 0.7715 | 0.6534 | extracted core | met |
| hbt_vbc_max | <= 0.3 V | 0.1576 | 0.1144 | 0.19 | 0.1773 | 0.1175 | extracted core | met |
| suppression_mismatch | >= 20 dB | 24.53 (worst of 5) |  |  |  |  | extracted core | met |
| startup_current_ratio | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 | extracted core | met |
| filter_common_mode | <= -20 dB | -48.57 | -40.5 | -41.06 | -49.09 | -48.6 | extracted core | met |
| replica_floor | <= -10 dB | -27.69 | -21.47 | -29.8 | -10.69 | -11.94 | extracted core | met |
| baseband_dc | <= 2 mV | 0.3799 | 0.4627 | 0.2716 | 0.4944 | 0.709 | extracted core | met |
| lo_path_resistance | >= 0 ohm | 6.507 | 11.4 | 9.264 | 3.58 | 4.91 | extracted core | met |
| model_suppression | >= 20 dB | 41.17 | 46.14 | 46.43 | 50.55 | 52.74 | model (extracted core) | met |
| model_suppression_mismatch | >= 20 dB | 21.17 (worst of 20) |  |  |  |  | model (extracted core) | met |
| model_agreement_mismatch | -2 to 2 dB | 1.607 (worst of 5) |  |  |  |  | model (extracted core) | met |
| model_evm | <= 10 % | 1.501 | 2.346 | 1.873 | 0.8528 | 0.9859 | model (extracted core) | met |

Every row is met, the stretch rows included. One item is open in signoff/pending: the planted fault ppf_q_capacitor_doubled is not caught (see Planted faults).

The I/Q path is balanced p against n as well as I against Q. The splitter's tail is resonated at 60 GHz by a lumped inductor and a MIM capacitor, and a common-mode trap at its collectors shorts what remains, so the filter outputs carry common mode 40.5 dB or more under the differential (filter_common_mode), where it was 9.2 dB under it before (design review DR23). That removed the +500-MHz line of replica_floor, which was LO phase modulation driven by that common mode, and the baseband DC that the LO's second harmonic had brought in through the splitter. The drawn RF mixers were redrawn double-balanced (see Drawn core), and the baseband DC is now 0.71 mV or less (baseband_dc, limit 2 mV; 1.6 to 11.2 mV before, DR25). That row holds the receiver without mismatch. Over 20 mismatch seeds at tt the DC reaches 3.1 to 112.5 mV (19 seeds, one found no operating point with KLU; a scratch run of commit 2ced635, extracted core), because the RF pair's current imbalance reaches the IF mixers as a 30-GHz line, so offset cancellation is left to the baseband calibration of later work (doc/design_notes.rst, Baseband DC under mismatch). The filter common mode stays at -35.3 dB or lower over the same 20 seeds. The line that then set replica_floor at ff_cold and ff_hot lay at -750 MHz, third-order distortion of the tone in the IF mixers, where the gain is highest. The tank shunts at 0.8 times their former resistance and 30-ohm IF emitter resistors instead of 20 ohm bring it to -10.7 dB against the replica at ff_cold. They cost gain: 13.5 dB at ss_hot, against 15.3 dB with the balanced splitter alone and 14.3 dB in the sign-off run of commit 282a142. They also meet the stretch row input_p1db (0.77 dB of drop at ff_cold).

Under mismatch, the RF transconductors set most of the suppression spread: their area spread unbalances each RF pair's DC current, which the quads chop into a 30-GHz line at the tank several times the wanted IF, and the IF transconductors compress on it unlike in I and Q (doc/design_notes.rst, Model suppression of 20.1 dB worst of 20 seeds). The lower tank shunts ease that compression. model_suppression_mismatch reads 21.2 dB worst of 20 seeds (20.1 dB before), and the five-seed chain row 41.8, 26.4, 24.5, 28.7 and 32.4 dB. The design review's aim of 26 dB at the worst model seed is not reached. It needs the RF transconductors split into separate devices, which quadruples their load on the filter outputs and needs the core redrawn. Fitted to the 20 seeds' I/Q gain and phase errors, a bivariate normal puts 0.96% of dice under 20 dB at tt (`make yield`, an estimate).

The model composes the RF mixers' four IF-node lines (fundamental, fold, sum product and common-mode feedthrough) with the IF mixers' own conversion of each, measured in injection runs on the same netlist, so the LO third-harmonic fold enters its prediction (DR24). It agrees with the chain at tt without mismatch to -0.23 dB (model_agreement), and at the five seeds of suppression_mismatch within 1.61 dB (model_agreement_mismatch). At the other corners, where both lie above 45 dB and r is within about 0.01 of 1, it reads 0.8 to 2.4 dB over the chain, for the reasons given in doc/model.rst. `make compare` on the same run gives the tables below, where away from tt the model testbench reads its chain over one 4-ns window:

| seed | chain (dB) | model (dB) | model - chain (dB) |
|---|---|---|---|
| 1 | 41.81 | 41.29 | -0.52 |
| 2 | 26.43 | 27.71 | +1.28 |
| 3 | 24.53 | 24.45 | -0.08 |
| 4 | 28.75 | 30.35 | +1.61 |
| 5 | 32.37 | 31.85 | -0.52 |

| corner | chain (dB) | model (dB) | first order (dB) | model - chain (dB) |
|---|---|---|---|---|
| tt | 41.40 | 41.17 | 41.25 | -0.23 |
| ss_hot | 45.05 | 46.14 | 46.09 | +1.09 |
| ss_cold | 45.58 | 46.43 | 46.44 | +0.86 |
| ff_cold | 49.79 | 50.55 | 51.03 | +0.76 |
| ff_hot | 50.39 | 52.74 | 52.96 | +2.35 |

The drawn core has a configuration of its own, signoff/rx_core.toml, which checks DRC and LVS with the kit's decks and judges the extracted core's image rejection at 60 GHz, driven through the splitter's output impedance and loaded as in the receiver. In the same run it passed DRC and LVS and gave 41.4, 48.3, 49.5, 58.2 and 56.8 dB of core image rejection at tt, ss_hot, ss_cold, ff_cold and ff_hot (limit 25 dB), ending in SIGNOFF PASS.

The crossed corners run in signoff/rx60_crossed.toml: fast MOS against slow HBTs and passives and the reverse, each at both supply ends and both temperature ends, and slow passives against fast transistors and the reverse at two of those ends (twelve corners). It holds the start-up testbench's highest VCE and the LO-path resistance there, the two figures that failed at some crossed corner while the second cut was designed. In the same run the highest start-up VCE was 1.445 V (ssmos_cold_high) and the lowest LO-path resistance 3.68 ohm (slowrc_cold_high), ending in SIGNOFF PASS. Image rejection, noise figure and return loss were run once at the same corners with the schematic core (commit 6ab58dd): 58.2 to 67.6 dB, 3.0 to 6.8 dB and 13.5 to 19.6 dB, all within their limits. The chain and wake testbenches were run once more, outside CI, at all twelve crossed corners on commit bcba33b (a scratch copy of rx60_crossed.toml with both testbenches and their headroom rows, extracted core). The highest VCE was 1.431 V in the chain (ffmos_hot_high) and 1.434 V over the wake run (ffmos_cold_high), the lowest VCE in the chain 0.645 V (slowrc_hot_low) and the highest VBC +0.258 V (ffmos_cold_low), all within their limits, with 44.7 to 50.8 dB of suppression, 14.2 to 26.5 dB of gain and wake times of 12 to 16 ns. At slowrc_hot_low the wake testbench's en-low operating point failed with KLU ("timestep too small"), as it had on commit b90a2c4; the same deck with ngspice's default solver found it and read 16 ns of wake time and 1.300 V of highest VCE there (single run outside signoff). The wake testbench keeps KLU in CI, where it finds the operating point at all five corners.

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
| if_q_lo_swapped | rx60 | the Q IF mixer's LO pair wired the wrong way round at the top level (circuit) | model_suppression | caught: model suppression -52.7 to -41.2 dB at every corner |
| output_probe_landing | rx_core | a 20 x 20 um Metal1 probe landing left on the pip test port of the drawn core (layout) | core_image_rejection | caught: core image rejection 18.7 to 19.0 dB at every corner |
| ppf_q_capacitor_doubled | rx60 | one second-stage filter capacitor of the Q branch at twice its area, in the schematic and the drawn filter | image_rejection | not caught, open: image rejection stays at 26.3 dB or more over the 20 seeds at tt (limit 25 dB; 29.7 dB in the run of commit 282a142, 27.5 dB at ss_cold in an earlier run of commit 44b6e1f), because the filter at 0.7 times its former impedance absorbs the slip |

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
| model/ | the receiver model (model/receiver.py), its command testbench (model/bench.py), the yield estimate (model/yield_fit.py) and the datasheet curves (model/curves.py) |
| measure/ | Python post-processing of the testbench waveforms, the results table (measure/report.py) and the p/n capacitance table of an extracted core (measure/couplings.py) |
| signoff/ | the sign-off configurations (rx60, rx_core, rx60_crossed), the locked limits, and the open items |
| tests/ | measurement tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet and its curves, model, design review record, testbench notes, design failure notes and the layout picture |

## Testbench run times

The whole run above took 201.7 CPU minutes (user and system time of `.ci/run`, 12012 s and 88 s) and 36.5 minutes of wall time on 8 cores of an idle machine, over the project's budget of 120 CPU minutes; a 2-core machine of the same speed would need about 100 minutes, close to CI's stop at 120 minutes. The run of commit 1947b0e, which changes only documents, gave the same values.csv and took 172.1 CPU minutes (10255 s and 73 s) and 29.3 minutes of wall time on the same idle machine, also over the budget, which is therefore not held on this machine (doc/design_notes.rst, Sign-off over its CPU budget on a slower machine). Runs of the same benches on the machine of the earlier runs took 87 to 108 CPU minutes and 16.0 to 19.0 minutes of wall time (commits bcba33b, 9d151f0, 1c69967 and 2ced635). The model testbench, unchanged since then, took 5116 CPU s over its 25 runs here (ngspice time that it notes in each run), against 2391 s in the run of commit bcba33b, and its planted fault 1265 s more against about 500 s, and the chain testbench at tt alone took 170 s here (commit d49081f) against 141 s with six runs at once there (commit 05f94c5), so this machine runs the sign-off about twice as slowly. The start-up testbench's power-up with en held low adds 9 s a run at tt alone (28.6 s against 19.3 s, commits 2fe6ab3 and d50df0f), and the start-up testbench runs 22 times in a sign-off (five corners, the planted fault enable_pulldown_open at five, and twelve crossed corners), about 3.4 CPU minutes. The next cuts to make are KLU with a fallback to the default solver for the model's seeded chain and mixer runs, and the model testbench's chain at the four corners away from tt, which its planted fault repeats. A full `make signoff` of commit 9d8d255, with the model's injection runs on a 2-ns window and two other ngspice runs on the machine for part of the time, took 113.7 CPU minutes, so the injection runs keep their 1-ns window (doc/model.rst). The CPU time of a whole run depends on what else runs on the machine: runs of the previous version took 107.1 to 130.0 CPU minutes with other work beside them, and 51 CPU minutes on an idle machine (commit 1a23a80).

CPU time of single testbench runs at tt, from `signoff sim signoff/rx60.toml BENCH --corner tt` (user time, extracted core, with other ngspice runs on the machine where noted):

| testbench | simulated | CPU time | run |
|---|---|---|---|
| chain | 20-ns transient, KLU | 141 s | commit 05f94c5, six runs at once (nominal and five seeds) |
| band57, band63 | 8-ns transients | 72 s each | commit 24afab7, two runs at once |
| compress | 14-ns transient, KLU | 123 to 153 s for the former 16-ns run | commit 5dfe760 at ss_hot, alone and with up to seven runs beside it |
| wake | 34.2-ns transient, KLU | 224 s | commit fab26d4, with one other run on the machine |
| model | .ac, .noise, a 3-ns mixer transient, four 1.5-ns injection transients, and the chain (20 ns at tt and seeds 1 to 5, 8 ns at the other corners) | 61 to 72 s a seed without the chain, 162 to 164 s with it, 101 to 122 s a corner | sign-off run of commit bcba33b, its own notes |
| startup | 19.1-us transient with a coarse step, then a 55-us transient with steps of at most 50 ns | 29 s | commit 2fe6ab3, alone (19 s for the first transient alone, commit d50df0f, alone) |
| lopath | operating point, 2-us check transient and eight .ac sweeps | 17 s | commit 6cea04c, six runs at once |
| irr | 20 mismatch samples of one .ac point | 40 s | commit 6cea04c, six runs at once |
| nf, s11, stability | .noise, .ac | 2 to 5 s each | commit 6cea04c |
