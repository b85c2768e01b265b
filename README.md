# ERMIN

ERMIN is the receive path of a source-synchronous, D-PHY-style link at 8 Gb/s per lane on the ASAP7 predictive FinFET kit, at 0.7 V ±5% from -20 to 85 °C. The transmitter forwards a 4 GHz clock on its own lane and we sample data on both clock edges, so every sampling clock runs at half rate and one unit interval is 125 ps. Each burst state turns on only the blocks it uses, and we extend that gating from the logic to the analog path: in STOP every receive clock and every bias current is off, and after the delay line the edge tap is gated in DATA and the data tap in TRAIL.

This tree holds one data lane and the clock lane as hand-written SPICE on ASAP7, the bench-side channel and transmitter, the SystemVerilog logic that runs four data lanes and the clock lane on the host's 500 MHz word clock, a C++ model of the channel and receive path that the logic trains on, and the benches that hold each of them to the specification.

## Block diagram

```
 data TX -- pad -- channel -- pad --+-- TERM -- CTLE --+-- SAMP data even --+
                                    |                  +-- SAMP data odd  --+-- DESER 1:8 -- data byte --+
                                    |                  +-- SAMP edge even --+                            |
                                    |                  +-- SAMP edge odd  --+-- DESER 1:8 -- edge byte --+-- logic (wclk)
                                                              ^ ckd/ckdb       ^ cke/ckeb                 |
 clock TX -- pad -- channel -- pad -- TERM -- CTLE -- CLKRX -- CLKGATE -- DELAY LINE --+-- data tap -- TAP GATE -- DESKEW --+
                                                                                     +-- edge tap -- TAP GATE -- DESKEW --+
 BIAS feeds every CTLE and CLKRX.   DIV makes the 1 GHz byte clock.   Enables, codes and trims come from the logic.
```

## Results

The lane figures below come from the lane bench (`benches/lane.py`, bench `lane` of `signoff/ermin.toml`) on the schematic netlists of the blocks in `analog/`. Nothing is extracted, because nothing analog is drawn on ASAP7. The bench characterises the blocks at the corner and trains the logic on the model built from them, with the model's mismatch set to zero. It then runs the transistor lane with lane 0's trained delay, deskew, per-phase trim and sampler trim codes. The gate delay, divider hold and LP filter come from the logic's log of its last burst, and every other enable spacing is checked against that log. One burst from STOP carries the sync byte and 144 bits of PRBS7, so a zero error count shows that the lane carries data at that corner and proves no low error rate. Every deck loads the kit's BSIM-CMG built with Newton limiting. The lane decks that give timing figures run on the trapezoidal rule with a charge tolerance of 3e-17 C and a 20 ps maximum step, which places the clock edges within 2 ps of a converged run, and the stretch runs keep the cheaper 5 ps step at the default tolerances (`doc/notes/lane_breakpoints.rst`, `doc/notes/lane_time_step.rst`).

The five columns come from the clean-clone sign-off run of commit cda9aef (`.ci/run` with an empty HOME). The edge samplers voted for the whole short payload, so the energy includes them, an upper bound for a 4 kB burst, which runs them for 16 of its 2,048 words.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Specification |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared after sync | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 | at most 0, at least 127 bits |
| eye height, least opening over the central 0.40 UI (mV) | 133.3 | 116.5 | 87.8 | 171.1 | 103.6 | at least 40 at ss |
| eye width at ±20 mV (UI) | 0.750 | 0.688 | 0.688 | 0.781 | 0.719 | at least 0.40 at ss |
| energy per bit, data state (pJ/bit) | 0.497 | 0.347 | 0.403 | 0.630 | 0.720 | at most 1.7 at tt |
| LP power against data state, worse of before and after the burst (%) | 0.047 | 0.088 | 0.170 | 0.014 | 0.119 | at most 5 |
| model eye over transistor eye | 1.037 | 1.011 | 0.978 | 1.129 | 1.059 | 0.8 to 1.2 |
| sampling point of the trained codes from the transistor eye centre, even / odd (UI) | +0.130 / +0.131 | +0.157 / +0.158 | +0.148 / +0.149 | +0.132 / +0.133 | +0.109 / +0.158 |  |
| narrowest pulse on gck, gckb, ckd, ckdb, cke, ckeb (ps) | 116.4 | 116.1 | 119.4 | 113.8 | 114.9 |  |
| CPU minutes of the lane bench | 17.1 | 16.7 | 17.9 | 17.9 | 17.5 | budget 20 at tt, 40 slowest |

The stretch runs of the same sign-off run carried PRBS7 without error at 10 Gb/s at tt (eye 105.5 mV, 0.672 UI) and with every wire load doubled at ss_cold (118.8 mV, 0.688 UI) and ss_hot (86.7 mV, 0.688 UI). The eight lane runs took 134.8 CPU minutes in all. The lane decks drive the channel from B sources, which set no breakpoints, and the lane bench's training holds the corner's supply and temperature, so its characterisation leaves out the moved decks. Against the sign-off run of commit 77138f2 this took the tt run from 76,169 to 65,908 Newton iterations and from 22.5 to 17.1 CPU minutes (`doc/datasheet.rst`, section Lane cost). The logic's codes sample 0.11 to 0.16 UI later than the transistor eye centre. Most of that is the 5 ps step, which places the clock after the delay line about 10 ps later than a converged run. On the tt deck of the 77138f2 run, run to convergence, that run's codes sample 0.019 and 0.043 UI late (`doc/notes/lane_time_step.rst`). The transistor eye of an earlier single-corner ss_hot run, on the work tree before the logic repairs of review V, is `doc/plots/eye_ss_hot.png`, whose dots are the 5 ps time points, and the channel's loss is `doc/plots/channel_loss.png`.

The logic bench (Verilator, `ermin_logic` around the model, `python3 benches/logic/run.py`) passes all 24 of its cases (`doc/verification.rst`), and the Icarus reset test finds no unknown output. The model bench (`python3 benches/model.py --corner C`) trained the logic on the model and tracked 65,536,000 bits of 4 kB bursts through the specification's supply ramp and temperature sweep at each corner with no error (an estimate with 1 ps rms jitter and 2 mV rms noise). In the sign-off run of commit cda9aef its worst sampling point lay 0.062 UI from the eye centre at tt, 0.084 at ss_cold, 0.062 at ss_hot, 0.066 at ff_cold and 0.053 at ff_hot, against the specification's 0.1 UI, with the edge samplers voting for the first 16 words of each burst's payload. The training trace of the tt drift run is `doc/plots/training_tt.png` (model, drawn by `make plots`' plot script from that run's `training.csv`, before the logic repairs of the last review).

What is not met or not built yet is listed in `signoff/pending`, which CI prints: the transistor sampling point of the trained codes, the clock timing error of the lane's 5 ps step, the dither of the per-lane tracking loops, the lane's margin scan, the sampler, delayline, offset and flow benches, the IBIS-AMI library, and three planted faults.

## Setting up and running

The project needs ngspice 45 with OSDI, OpenVAF, the ASAP7 kit under `$PDK_ROOT`, GNU make, g++, Python 3.11, Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, and `signoff`, the project's sign-off command, installed on the machine. Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile. Only a last line of SIGNOFF PASS from `signoff run signoff/ermin.toml` is signed off.

| Command | What it does |
|---|---|
| `make osdi` | Builds the kit's BSIM-CMG source with Newton limiting into `build/osdi/bsimcmg_limited.osdi`, the device model of every deck (`devices/bsimcmg_limited.py`) |
| `make test` | Builds the model and runs the project's tests (model, measurements, PRBS, channel, transmitter, characterisation, logic-bench checks, reset bench) |
| `make model` | Builds the C++ model, its static and shared libraries and `ermin_eye` into `build/model` |
| `make lint` | Verilator lint of the logic and a Yosys synthesis that fails on any inferred latch |
| `make lane` | Runs the lane bench at tt through `signoff sim`, prints its figures and writes `doc/plots/eye_tt.png` |
| `make margin-scan` | Runs the transistor lane at tt over data codes around the trained one, bisects each edge of the error-free range to 1/32 UI and writes `doc/plots/margin_tt.png` (eleven or more lane decks, outside CI) |
| `python3 benches/clock_convergence.py RUN` | Runs a lane run's deck again at the converged tolerance and prints how far each clock edge of the run lies from it |
| `make signoff` | Runs the whole sign-off, as CI does after the tests |

`.ci/run` installs what it uses, builds the device model and the C++ model, runs the lint, runs `make test`, prints `signoff/pending` and then runs `signoff run signoff/ermin.toml`. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block, and the lane top `ermin_lane` |
| `channel/` | The RLGC channel model and its generated subcircuit |
| `devices/` | The build of the kit's BSIM-CMG with Newton limiting |
| `rtl/` | The logic, one SystemVerilog module a file, top `ermin_logic` |
| `model/` | The C++ model of the channel and receive path |
| `benches/` | The lane bench and its decks, measurements, transmitter, characterisation and model eye; the model bench; the block decks in `benches/blocks/`; the Verilator logic bench in `benches/logic/`; the Icarus reset bench in `benches/reset/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | The project's tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, logic, model, verification, design review, channel notes, design notes and plots |
