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

Every figure below comes from the schematic: no block is drawn or extracted yet. They are the worst value of each row at each corner in the sign-off run of all five corners on commit 00e1b09 (`make signoff`, 32 minutes on 8 cores, SIGNOFF FAIL there because the two missed rows were not yet listed as open). The table was written by `make results` (measure/report.py) from that run's values.csv. Corners are tt (2.5 V, 27 C), ss_hot (2.38 V, 85 C), ss_cold (2.38 V, -20 C), ff_cold (2.63 V, -20 C) and ff_hot (2.63 V, 85 C), with resistors, capacitors and HBTs at their worst case for ss and best case for ff. Image rejection is the worst of 20 fixed mismatch seeds at tt. The last three rows are the project's own limits.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | from | status |
|---|---|---|---|---|---|---|---|---|
| suppression | >= 20 dB | 41.03 | 46.49 | 43.02 | 39.12 | 40.25 | schematic | met |
| image_rejection | >= 25 dB | 25.93 (worst of 20) |  |  |  |  | schematic | met |
| gain | >= 10 dB | 29.88 | 20.94 | 26.95 | 37.42 | 32.33 | schematic | met |
| noise_figure | <= 9 dB | 4.472 | 6.785 | 4.779 | 3.019 | 4.332 | schematic | met |
| return_loss | >= 8 dB | 17.92 | 13.25 | 14.84 | 19.85 | 20.82 | schematic | met |
| wake_up | <= 100 ns | 12 | 12 | 12 | 8 | 8 | schematic | met |
| power | <= 120 mW | 81.22 |  |  |  |  | schematic | met |
| hbt_vce | <= 1.5 V | 1.336 | 1.267 | 1.348 | 1.42 | 1.359 | schematic | met |
| hbt_vce_wake | <= 1.5 V | 1.449 | 1.372 | 1.47 | 1.499 | 1.401 | schematic | met |
| hbt_vce_startup | <= 1.5 V | 1.481 | 1.414 | 1.51 | 1.553 | 1.449 | schematic | missed |
| function_typical | 249 to 251 MHz | 250 |  |  |  |  | schematic | met |
| function | 249 to 251 MHz | 250 | 250 | 250 | 250 | 250 | schematic | met |
| lna_stability | >= 1 | 1.173 | 1.173 | 1.173 | 1.173 | 1.172 | schematic | met |
| startup | >= 10 mA | 32.35 | 26.52 | 26.84 | 40.03 | 39.19 | schematic | met |
| model_agreement | -2 to 2 dB |  |  |  |  |  | none | no figure |
| suppression_57g | >= 20 dB | 52.02 | 45.98 | 48.11 | 41.1 | 39.29 | schematic | stretch, met |
| suppression_63g | >= 20 dB | 35.55 | 53.7 | 46.5 | 36.92 | 37.88 | schematic | stretch, met |
| input_p1db | -1 to 1 dB | 1.228 | 0.3134 | 0.6416 | 3.634 | 2.034 | schematic | stretch, missed |
| off_current | <= 50 uA | 4.527 | 4.539 | 3.657 | 5.103 | 6.695 | schematic | met |
| hbt_vce_min | >= 0.55 V | 0.715 | 0.6598 | 0.6214 | 0.5682 | 0.6534 | schematic | met |
| hbt_vbc_max | <= 0.3 V | 0.188 | 0.1672 | 0.3056 | 0.2848 | 0.188 | schematic | missed |

Two rows are missed and stand open in signoff/pending with their figures:
- hbt_vce_startup: the IF mixer quads overshoot to 1.553 V at ff_cold and 1.510 V at ss_cold about 5 ns after en rises.
- hbt_vbc_max: the IF mixer Gm reaches +0.306 V base-collector at ss_cold.

model_agreement has no figure because the model is not built yet, and the drawn core, its extraction, the layout fault, the model fault and the datasheet are open too (signoff/pending). Suppression and image rejection are specified with the core extracted, so their figures here are the schematic's until the core is drawn. Input P1dB is a stretch row and is missed at tt, ff_cold and ff_hot. Noise in the mixers is not estimated yet, and the noise figure row covers the LNA through the filter only, as specified.

## Use

Two commands cover normal work. Both are Makefile targets and build everything they need from source.

| command | what it does |
|---|---|
| `make sim` | netlists the cells and simulates the whole receiver at tt with a 60.25-GHz tone at -40 dBm, printing suppression, gain, tone frequency, power and headroom |
| `make check` | runs the measurement tests (pytest) |

`make signoff` runs `signoff run` on every configuration in signoff/ at all five corners, with mismatch where the rows ask for it, and the planted faults. `make pending` prints the open items.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| fault | patch | must fail |
|---|---|---|
| ppf_q_capacitor_doubled | one second-stage filter capacitor of the Q branch at twice its area | image_rejection |
| enable_pulldown_open | the reference's enable pull-down on the NMOS gate line left open | off_current |

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. It runs the testbenches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | netlists the leaf cells with the kit's xschemrc |
| IHP SG13G2 PDK | at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) |
| Python 3 with numpy and pytest | measurement code and tests (requirements.txt) |

`.ci/run` installs the Debian and Python packages, builds, runs `make signoff`, prints signoff/pending and runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics: lna, splitter, ppf, rf_mixer, if_mixer, lo_buffer, reference, and the lumped inductor symbol |
| spice/ | hand-written levels above the leaves (rx_core, rx60), the lumped inductor (ind_q12, Q = 12 at f0) and the inter-block wire model |
| benches/ | ngspice testbenches, one per figure group |
| measure/ | Python post-processing of the testbench waveforms |
| signoff/ | the sign-off configuration, the locked limits it includes, and the open items |
| tests/ | measurement tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review record, testbench notes and design failure notes |

## Testbench run times

CPU time of each testbench at tt, from `signoff sim signoff/rx60.toml BENCH --corner tt` (user time of one run, ten testbenches running at once on 8 cores). These runs used the first integrated netlists, before the mixers' quad-base stoppers were added.

| testbench | simulated | CPU time |
|---|---|---|
| chain | 24 ns transient | 245 s |
| band57 | 24 ns transient | 214 s |
| band63 | 24 ns transient | 270 s |
| compress | 24 ns transient | 260 s |
| wake | 24 ns and 126 ns transients | 1252 s |
| startup | 16 us transient, coarse step | 16 s |
| irr | 20 mismatch samples of one .ac point | 30 s |
| nf | .noise at one point | 3 s |
| s11 | .ac, 41 points | 3 s |
| stability | two .ac sweeps of the LNA | 2 s |

The whole sign-off run of five corners with both planted faults took 32 minutes of wall time and 184 CPU minutes on 8 cores (commit 00e1b09). By CPU count alone that is about 95 minutes on a 2-core machine, which has not been run.
