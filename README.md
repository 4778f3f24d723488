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

The 60-GHz path uses npn13G2, bias and enable use sg13_hv MOS, and the filter uses rppd and cap_cmim. The supply is 2.38 to 2.63 V and the temperature range is -20 to 85 C. No HBT sees more than 1.5 V collector-emitter in any state.

## Results

RESULTS_TABLE

## Use

Two commands cover normal work. Both are Makefile targets and build everything they need from source.

| command | what it does |
|---|---|
| `make sim` | netlists the cells and simulates the whole receiver at tt with a 60.25-GHz tone at -40 dBm, printing suppression, gain, tone frequency, power and headroom |
| `make check` | runs the measurement tests (pytest) |

`make signoff` runs `signoff run` on every configuration in signoff/ at all five corners, with mismatch where the rows ask for it, and the planted faults. `make pending` prints the open items.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. It runs the testbenches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | netlists the leaf cells with the kit's xschemrc |
| IHP SG13G2 PDK | at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) |
| Python 3 with numpy, scipy, matplotlib and pytest | measurement code and tests (requirements.txt) |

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

CPU_TABLE
