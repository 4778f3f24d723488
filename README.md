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

The 60-GHz path uses npn13G2, bias and enable use sg13_hv MOS, and the filter uses rppd and cap_cmim. The supply is 2.38 to 2.63 V and the temperature range is -20 to 85 C. No HBT may see more than 1.5 V collector-emitter in any state, power-up and enable edges included.

## Results

The figures below come from the sign-off run in `.ci/run` on a fresh clone of commit 1db0bd6 with an empty HOME (`make signoff`, all three configurations, 22 minutes on 8 cores). Every receiver testbench simulates the drawn core (the filter and both RF mixers) from its capacitance-only extraction and the other blocks from their schematics, which carry estimated wire loads. The table was written by `make results` (measure/report.py) from that run's values.csv, and each cell is the worst value of the row at that corner. Corners are tt (2.5 V, 27 C), ss_hot (2.38 V, 85 C), ss_cold (2.38 V, -20 C), ff_cold (2.63 V, -20 C) and ff_hot (2.63 V, 85 C), with resistors, capacitors and HBTs at their worst case for ss and best case for ff. image_rejection is the worst of 20 fixed mismatch seeds at tt and suppression_mismatch the worst of 5. The rows after input_p1db are the project's own limits. "extracted core" means the row's testbench ran with rx_core from its extraction and every other block from its schematic.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | from | status |
|---|---|---|---|---|---|---|---|---|
| suppression | >= 20 dB | 39.85 | 52.45 | 54.84 | 43.74 | 44.51 | extracted core | met |
| image_rejection | >= 25 dB | 35.13 (worst of 20) |  |  |  |  | extracted core | met |
| gain | >= 10 dB | 20.47 | 12.08 | 17.49 | 27.39 | 23.09 | extracted core | met |
| noise_figure | <= 9 dB | 4.958 | 7.653 | 5.347 | 3.248 | 4.737 | extracted core | met |
| return_loss | >= 8 dB | 17.91 | 13.39 | 15.03 | 19.64 | 20.34 | extracted core | met |
| wake_up | <= 100 ns | 16 | 16 | 16 | 12 | 12 | extracted core | met |
| power | <= 120 mW | 80.32 |  |  |  |  | extracted core | met |
| hbt_vce | <= 1.5 V | 1.291 | 1.283 | 1.284 | 1.324 | 1.314 | extracted core | met |
| hbt_vce_wake | <= 1.5 V | 1.322 | 1.285 | 1.332 | 1.418 | 1.351 | extracted core | met |
| hbt_vce_startup | <= 1.5 V | 1.302 | 1.28 | 1.275 | 1.414 | 1.356 | extracted core | met |
| function_typical | 249 to 251 MHz | 250 |  |  |  |  | extracted core | met |
| function | 249 to 251 MHz | 250 | 250 | 250 | 250 | 250 | extracted core | met |
| lna_stability | >= 1 | 1.173 | 1.173 | 1.173 | 1.173 | 1.172 | extracted core | met |
| startup | >= 10 mA | 32.06 | 27.02 | 26.76 | 38.28 | 38.67 | extracted core | met |
| model_agreement | -2 to 2 dB |  |  |  |  |  | none | no figure |
| suppression_57g | >= 20 dB | 40.98 | 47.15 | 45.27 | 40.3 | 43.04 | extracted core | stretch, met |
| suppression_63g | >= 20 dB | 41.8 | 40.81 | 42.86 | 41.89 | 42.27 | extracted core | stretch, met |
| input_p1db | -1 to 1 dB | 0.4195 | 0.1408 | 0.2892 | 1.532 | 0.5918 | extracted core | stretch, missed |
| off_current | <= 50 uA | 5.235 | 5.454 | 4.259 | 5.67 | 7.309 | extracted core | met |
| hbt_vce_min | >= 0.55 V | 0.721 | 0.6598 | 0.7523 | 0.7715 | 0.6534 | extracted core | met |
| hbt_vbc_max | <= 0.3 V | 0.1729 | 0.1559 | 0.1783 | 0.18 | 0.1662 | extracted core | met |
| suppression_mismatch | >= 20 dB | 19.87 (worst of 5) |  |  |  |  | extracted core | missed |
| startup_current_ratio | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 | extracted core | met |
| replica_floor | <= -10 dB | -7.753 | -1.267 | 6.08 | 2.207 | -2.87 | extracted core | missed |
| lo_path_resistance | >= 0 ohm | 6.524 | 12.83 | 9.263 | 1.484 | 4.21 | extracted core | met |

Two rows are missed and stand open in signoff/pending with their figures. suppression_mismatch reads 31.6, 30.2, 25.5, 40.2 and 19.9 dB over seeds 1 to 5, and seed 5 carries a 1-dB I/Q gain error from the RF quads' 10% area spread (the attempts are recorded in doc/design_notes.rst). replica_floor is missed because the baseband harmonics of the wanted tone at +500 and -750 MHz lie above the row's limit, up to 6.1 dB over the replica at ss_cold. Lines that are not harmonics of the tone lie under it, and the row waits for the IF linearity that input_p1db, a stretch row missed at ff_cold (1.53 dB), also needs. model_agreement has no figure because the model is not built yet, and the model, its planted fault and the datasheet are open too. The planted fault ppf_q_capacitor_doubled edits the filter schematic, which the receiver no longer simulates, so it is not caught and stands open. The layout fault below guards image rejection. The gain at ss_hot, 12.1 dB, has 2.1 dB of margin.

The drawn core has a configuration of its own, signoff/rx_core.toml, which checks DRC and LVS with the kit's decks and judges the extracted core's image rejection at 60 GHz, driven through the splitter's output impedance and loaded as in the receiver. In the same run it passed DRC and LVS and gave 41.4, 48.3, 49.5, 58.4 and 57.0 dB of core image rejection at tt, ss_hot, ss_cold, ff_cold and ff_hot (limit 25 dB), ending in SIGNOFF PASS.

The crossed corners run in signoff/rx60_crossed.toml: fast MOS against slow HBTs and passives and the reverse, each at both supply ends and both temperature ends, and slow passives against fast transistors and the reverse at two of those ends (twelve corners). It holds the start-up testbench's highest VCE and the LO-path resistance there, the two figures that failed at some crossed corner while this version was designed. In the same run the highest start-up VCE was 1.443 V (ssmos_cold_high) and the lowest LO-path resistance 0.31 ohm (slowrc_cold_high), ending in SIGNOFF PASS. Image rejection, noise figure and return loss were run once at the same corners with the schematic core (commit 6ab58dd): 58.2 to 67.6 dB, 3.0 to 6.8 dB and 13.5 to 19.6 dB, all within their limits. The chain testbench was run once, outside CI, at four of the crossed corners with the extracted core (commit 518a670): the highest VCE was 1.377 V (ffmos_cold_high), the lowest 0.712 V and the highest VBC +0.195 V, with 39.4 to 55.2 dB of suppression and 17.1 to 27.1 dB of gain at ffmos_cold_high, slowrc_cold_high, ssmos_cold_low and fastrc_cold_low.

## Drawn core

![rx_core layout](doc/rx_core_layout.png)

rx_core is drawn by layout/rx_core.py from the kit's rppd, cap_cmim and MOS PCells and its fixed npn13G2 cell, with every route written out in the script. It is 162.3 x 76.4 um (12,407 um2) and holds 469.0 fF of extracted wiring capacitance (run above).

The filter is a four-fold pinwheel around a central input hub. Each slice (stage-1 resistor and capacitor, stage-2 resistor and capacitor) is the previous one turned by 90 degrees, so every branch node and output sees the same geometry, and a dummy resistor ends each slice's resistor column. Both input lines run stacked on each channel centre, so every tap is drawn alike whichever input it takes. The four output leads are 43 um of Metal4 with vee shields, and the one place where two of them cross carries shields on both sides, so the extracted outputs differ by under 0.1 fF (10.37 to 10.47 fF in the extraction made while the core was drawn, commit c228810). The two RF mixers are one cell placed twice, mirrored about the signal axis, with their tails side by side at the axis on one bias line, so the LO and IF routes of I and Q are exact mirror images with equal lengths and neighbours (extracted LO and IF nets of I and Q equal to 0.01 fF in the same extraction).

## Use

Two commands cover normal work. Both are Makefile targets and build everything they need from source.

| command | what it does |
|---|---|
| `make sim` | netlists the cells and simulates the whole receiver at tt with a 60.25-GHz tone at -40 dBm, printing suppression, gain, tone frequency, power and headroom |
| `make check` | runs the measurement tests (pytest) |

`make signoff` runs `signoff run` on every configuration in signoff/ at all five corners, with mismatch where the rows ask for it, and the planted faults. `make pending` prints the open items.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| fault | configuration | patch | must fail | result |
|---|---|---|---|---|
| enable_pulldown_open | rx60 | the reference's enable pull-down on the NMOS gate line left open | off_current | caught: off_current 40 to 96 uA, over 50 uA at three corners |
| output_probe_landing | rx_core | a 20 x 20 um Metal1 probe landing left on the pip test port of the drawn core | core_image_rejection | caught: core image rejection 18.7 to 19.0 dB at every corner |
| ppf_q_capacitor_doubled | rx60 | one second-stage filter capacitor of the Q branch at twice its area in the schematic | image_rejection | not caught, open: the receiver simulates the extracted filter, not this schematic |

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. It runs the testbenches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | netlists the leaf cells with the kit's xschemrc |
| KLayout (Python module in `$PYTHON_EXE`) | draws the core with the kit's PCells and writes its picture |
| IHP SG13G2 PDK | at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) |
| Python 3 with numpy and pytest | measurement code and tests (requirements.txt) |

`.ci/run` installs the Debian and Python packages, builds, runs `make signoff`, prints signoff/pending and runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics: lna, splitter, ppf, rf_mixer, if_mixer, lo_buffer, reference, and the lumped inductor symbol |
| spice/ | hand-written levels above the leaves (rx_core, rx60), the lumped inductor (ind_q12, Q = 12 at f0) and the inter-block wire model |
| layout/ | the KLayout script that draws rx_core (its GDS goes to build/layout/ and is never committed) |
| benches/ | ngspice testbenches, one per figure group |
| measure/ | Python post-processing of the testbench waveforms |
| signoff/ | the sign-off configurations (rx60, rx_core, rx60_crossed), the locked limits, and the open items |
| tests/ | measurement tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review record, testbench notes, design failure notes and the layout picture |

## Testbench run times

The whole run above took 153.7 CPU minutes (user and system time of `.ci/run`) and 21.8 minutes of wall time on 8 cores. That is over the project's budget of 120 CPU minutes, so on a 2-core machine it would take about 77 minutes. The transient testbenches dominate: chain, band57, band63, compress and wake at five corners and five chain seeds at tt. The drawn core's extraction splits each RF tail into 29 fingers, which made one chain run at tt take 362 CPU seconds against 209 s with the schematic core (commit a37df3b, before the switch to KLU). The next savings are merging the wake's falling run into its waking run and fewer, wider tail fingers.

CPU time of single testbench runs at tt, from `signoff sim signoff/rx60.toml BENCH --corner tt` (user time, extracted core, two to four other ngspice runs on the machine):

| testbench | simulated | CPU time | run |
|---|---|---|---|
| chain | 20-ns transient, KLU | 206 s | commit 1db0bd6 |
| chain, five seeds | five 20-ns transients | about 5 x 206 s | estimate from the single run |
| band57, band63 | 20-ns transients | about 206 s each | not measured separately, same deck as chain |
| compress | 16-ns transient, KLU | about 170 s | estimate from chain by length |
| wake | 14-ns and 28-ns transients, KLU | 438 s | commit 1db0bd6 testbench |
| startup | 19.1-us transient, coarse step | 17 s | commit 89a2139, schematic |
| lopath | operating point, 2-us check transient and eight .ac sweeps | 8 s | commit 89a2139, schematic |
| irr | 20 mismatch samples of one .ac point | under 30 s | |
| nf, s11, stability | .noise, .ac | a few seconds each | |
