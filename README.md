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

The lane figures below come from the lane bench (`benches/lane.py`, bench `lane` of `signoff/ermin.toml`) on the schematic netlists of the blocks in `analog/`. Nothing is extracted, because nothing analog is drawn on ASAP7. The bench characterises the blocks at the corner and trains the logic on the model built from them, with the model's mismatch set to zero. It then runs the transistor lane with lane 0's trained delay, deskew, per-phase trim and sampler trim codes. The gate delay, divider hold and LP filter come from the logic's log of its last burst, and every other enable spacing is checked against that log. One burst from STOP carries the sync byte and 144 bits of PRBS7, so a zero error count shows that the lane carries data at that corner and proves no low error rate. Every deck loads the kit's BSIM-CMG built with Newton limiting. The lane decks that give timing figures run on the trapezoidal rule with a charge tolerance of 3e-17 C and a 10 ps maximum step, which places every sampling clock edge within 1.28 ps and every clock edge of the timing figures within 1.64 ps of a converged run at tt (`benches/clock_convergence.py` on the tt lane deck of the clean-clone sign-off run of commit 50a65e5), and the stretch runs keep the cheaper 5 ps step at the default tolerances (`doc/notes/lane_breakpoints.rst`, `doc/notes/lane_time_step.rst`).

The five columns come from the clean-clone `.ci/run` of commit ebbf6d0 (empty HOME, eight cores shared by every bench, nothing else of ours on the machine), which ended SIGNOFF OPEN in 59 minutes of wall time (3,522 s). Since the run of commit 024988e the data CTLE has 96-fin input pairs, a common mode held by feedback and the calibration that the sampler had before, and the tracking loop moves up to 12 codes a burst. The eyes grew by 62 to 119 mV and the energy per bit at tt by 6%. The edge samplers voted for the whole short payload, so the energy includes them, an upper bound for a 4 kB burst, which runs them for 16 of its 2,048 words.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Specification |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared after sync | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 | at most 0, at least 127 bits |
| eye height, least opening over the central 0.40 UI (mV) | 232.0 | 202.6 | 151.6 | 297.0 | 223.4 | at least 40 at ss |
| eye width at ±20 mV (UI) | 0.781 | 0.719 | 0.719 | 0.828 | 0.813 | at least 0.40 at ss |
| energy per bit, data state (pJ/bit) | 0.527 | 0.382 | 0.434 | 0.667 | 0.746 | at most 1.7 at tt |
| LP power against data state, worse of before and after the burst (%) | 0.047 | 0.081 | 0.175 | 0.014 | 0.136 | at most 5 |
| model eye over transistor eye | 1.110 | 1.023 | 0.988 | 1.117 | 1.088 | 0.8 to 1.2 |
| sampling point of the trained codes from the transistor eye centre, even / odd (UI) | −0.028 / −0.004 | −0.070 / −0.019 | +0.008 / +0.010 | −0.031 / −0.031 | −0.043 / −0.042 | within ±0.1 |
| narrowest pulse on gck, gckb, ckd, ckdb, cke, ckeb (ps) | 117.7 | 116.4 | 119.5 | 115.2 | 115.8 |  |
| Newton iterations of the lane deck | 123,755 | 113,790 | 95,565 | 161,030 | 133,194 | budget twice those of the 5 ps deck |
| CPU minutes of the lane bench, under CI's load | 38.0 | 34.5 | 29.8 | 46.0 | 39.4 |  |

The sampling point is the circular mean over the payload of each data sampler's clock edge plus its characterised aperture, against the middle of the transistor eye's open width. The ff_cold deck took 161,030 Newton iterations, past its budget of 135,272 (twice the 67,636 of the 5 ps deck in the run of commit 7d41c35), and stands in `signoff/pending`. The model's clock path comes from the lane subcircuit itself, tap gates included (`doc/notes/lane_codes.rst`). The stretch runs of the same run keep the 5 ps step, which places the clocks about 10 ps late, so their sampling points are not judged. They carried PRBS7 without error at 10 Gb/s at tt (eye 176.3 mV, 0.688 UI) and with every wire load doubled at ss_cold (195.2 mV, 0.719 UI) and ss_hot (151.1 mV, 0.719 UI). The transistor eye of an earlier single-corner ss_hot run is `doc/plots/eye_ss_hot.png`, whose dots are the 5 ps time points, and the channel's loss is `doc/plots/channel_loss.png`. The margin scan (`make margin-scan`), which checks the sampling rows without the aperture, found the tt lane error-free from −0.375 to +0.4375 UI around the trained data code, a range centred +0.031 UI from it (schematic, accurate decks, 13 runs on commit ed122d7, before the CTLE changed, `doc/datasheet.rst` and `doc/plots/margin_tt.png`).

The logic runs each burst's training and tracking update as a short program over the burst gap, one lane a word clock, and loads the new codes from shadow registers while the clock gate is closed, and one trim search visits the sixteen samplers in turn (`doc/logic.rst`). The logic bench (Verilator, `ermin_logic` around the model, `python3 benches/logic/run.py`) passed all 27 of its cases in `signoff sim signoff/ermin.toml logic` on the working tree that became commit f44c534, among them an LP-11 of 100 ns after every burst and a burst that opens its gate while the update before it still runs (`doc/verification.rst`), and the Icarus reset test finds no unknown output. The model bench (`python3 benches/model.py --corner C`) trained the logic on the model and tracked 65,536,000 bits of 4 kB bursts through the specification's supply ramp and temperature sweep at each corner with no error (an estimate with 1 ps rms jitter and 2 mV rms noise). In the clean-clone run of commit ebbf6d0 its worst sampling point lay 0.064 UI from the eye centre at tt, 0.084 at ss_cold, 0.062 at ss_hot, 0.065 at ff_cold and 0.067 at ff_hot, against the specification's 0.1 UI. With the serial trim search the training ends some bursts later, on other payload seeds and noise, and the clean-clone CI run of commit d70d17c gave 0.080 at tt, 0.089 at ss_cold, 0.068 at ss_hot, 0.078 at ff_cold and 0.088 at ff_hot (model). With the present CTLE and the earlier 8 codes a burst the run of commit 8e36c8c had reached 0.106 UI at ss_hot, and 12 codes follow the supply ramp more closely (note "Tracking too slow for the supply ramp, then too fast to sit still"). The training trace of the tt drift run is `doc/plots/training_tt.png` (model, drawn by `make plots`' plot script from an earlier run's `training.csv`, before the logic repairs of the last review).

The block benches hold the CTLE, the sampler and the delay line on transistors. The ctle bench (`benches/ctle.py`) runs PRBS7 through the channel into the data CTLE loaded by its four samplers, clocked as in the lane, at every corner and at the crossings of slow transistors with fast passives and fast transistors with slow passives. In the clean-clone run of commit ebbf6d0 its eye was at least 140.9 mV and 0.734 UI and its output common mode lay between 0.234 and 0.264 V (schematic, `doc/datasheet.rst`, section CTLE). The sampler bench (`benches/sampler.sp`) clocks the even data sampler from the data deskew with the DESER and divider on ckd, as in the lane, and feeds it from the data CTLE of the corner with `cal` high and the test input in series. In the same run the sampler resolved 30 mV untrimmed within 39.5 ps at the slow corners against the specification's 60 ps, and within 50.7 ps with every wire load doubled. The offset bench (`benches/offset.py`) trims 20 mismatch seeds of the sampler with `rtl/ermin_trim_search.sv` itself, run in Icarus on the transistor sampler's decisions, with the inputs at the CTLE's own output common mode at the corner, and in the same run left at most 6.79 mV (ss_cold and ss_hot) against the specification's 10 mV. That bench found three faults of the sampler, mended since: its calibration short put about 43 mV between the input gates, its trim bank fell short of ±45 mV at ff, and its calibration devices left 10.7 mV at the CTLE's common mode at ss_cold, so calibration moved into the CTLE (design notes "Sampler offset with cal high differs from its offset on data", "Sampler trim range short at the fast corners" and "Sampler offset at the CTLE's common mode"). A unit slip in the sampler's wire-load annotation, 0.15 pF for 0.15 fF on the plate of the largest trim capacitor, is the planted layout fault, and the sampler bench catches it at both slow corners with 535.6 and 539.7 ps. Two planted circuit faults go with it. The CTLE's common-mode reference device on the rvt flavour raises the CTLE's output common mode past 0.3 V at every corner in the ctle bench, and the delay line's edge-tap varactors on the lvt flavour make the model bench's worst sampling error 0.109 to 0.210 UI (`doc/datasheet.rst`, sections CTLE and Logic and model). The delay line bench (`benches/delayline.py`) runs both taps of the line alone into the lane's tap gates through every carry of every bit, and on the working tree over commit 50a65e5 it found every carry forward at every corner, with steps of +0.124 to 1.90 ps and ranges of 346.5 to 388.5 ps (schematic, `doc/datasheet.rst`, section Delay line). Its three thinnest steps and largest step lie within 0.011 ps of a converged run at tt, ff_cold and ff_hot. In the clean-clone CI run of commit 45c95aa a run took 0.30 to 0.44 of the tt lane deck's CPU time against the 0.28 it may take. Each block's shortest deck also ran at six crossings of process, supply, temperature and passives that the locked corners do not reach (`make crossed-corners`, schematic). The first data CTLE's eye through the channel narrowed there to 42 mV and 0.36 UI at ss, 85 °C and fast passives (the run on the working tree over commit b163fe6), and the present CTLE keeps 129 mV and 0.70 UI into fixed loads (`benches/crossed_corners.py --locked --blocks bias ctle ctle_eye ctle_cal` on the cell of commit 83f3773, `doc/datasheet.rst`, section Crossed corners).

What is not met or not built yet is listed in `signoff/pending`, which CI prints: the IBIS-AMI library and its row, the delay line bench's cost and unrun sweeps, the leader that the lane deck shortens, the ff_cold lane deck's Newton iterations, the CPU time of the ctle bench and of the stretch runs, CI's wall time against the tt lane deck, the dither of the per-lane tracking loops, and the flow bench's CPU time and the logic's size. The flow bench is in sign-off. On commit 2129c58, outside CI, the flow as it ships routed the logic with no routing violation and met setup and hold at both corners (slow +99.2 and +81.0 ps, fast +138.1 and +27.1 ps), but the run took 7,434 CPU seconds against its share of 1.3 of the tt lane deck, with the logic at 29,731 cells after repair against the plan's 12,000 (`doc/notes/logic_flow_size_and_depth.rst`).

## Setting up and running

The project needs ngspice 45 with OSDI, OpenVAF, the ASAP7 kit under `$PDK_ROOT`, GNU make, g++, Python 3.11, Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, and `signoff`, the project's sign-off command, installed on the machine. The flow bench and `make flow` also need OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, and its drawing needs the klayout module of `$PYTHON_EXE`. Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile. Only a last line of SIGNOFF PASS from `signoff run signoff/ermin.toml` is signed off.

| Command | What it does |
|---|---|
| `make osdi` | Builds the kit's BSIM-CMG source with Newton limiting into `build/osdi/bsimcmg_limited.osdi`, the device model of every deck (`devices/bsimcmg_limited.py`) |
| `make test` | Builds the model and runs the project's tests (model, measurements, PRBS, channel, transmitter, characterisation, logic-bench checks, reset bench) |
| `make model` | Builds the C++ model, its static and shared libraries and `ermin_eye` into `build/model` |
| `make lint` | Verilator lint of the logic and a Yosys synthesis that fails on any inferred latch |
| `make lane` | Runs the lane bench at tt through `signoff sim`, prints its figures and writes `doc/plots/eye_tt.png` |
| `make margin-scan` | Runs the transistor lane at tt over data codes around the trained one, bisects each edge of the error-free range to 1/32 UI and writes `doc/plots/margin_tt.png` (eleven or more lane decks, outside CI) |
| `make crossed-corners` | Runs each block's shortest deck at six crossed corners and at the locked corners nearest them, outside CI, and writes `build/crossed_corners.txt` |
| `make delayline CORNER=C` | Runs the delay line bench's path deck through the tap gates and deskews with two mismatch seeds at one corner, outside CI |
| `make delayline-accuracy CORNER=C` | Runs the delay line's sign-off deck beside the same deck run to convergence and compares their thinnest and largest steps, outside CI |
| `make delayline-seeds CORNER=C` | Runs the delay line bench's phase-skew deck over 20 mismatch seeds at one corner, outside CI |
| `make delayline-sweep CORNER=C` | Steps both deskews and both taps of the delay line through every code at one corner, outside CI |
| `python3 benches/offset.py --corner C` | Runs the offset bench at one corner outside sign-off |
| `python3 benches/ctle.py --corner C` | Runs the ctle bench at one corner outside sign-off, with `--rterm`, `--rscale` and `--cscale` for a crossing of the passives |
| `python3 benches/clock_convergence.py RUN` | Runs a lane run's deck again at the converged tolerance and prints how far each clock edge of the run lies from it |
| `make flow` | Takes the logic through the stock OpenROAD flow scripts on asap7 and times the routed logic at the slow and fast corners (`benches/flow.py`, needs `$FLOW_HOME`), and copies the drawing of the routed logic into `doc/plots/flow_routed.png` |
| `make signoff` | Runs the whole sign-off, as CI does after the tests |

`.ci/run` installs what it uses, builds the device model and the C++ model, runs the lint, runs `make test`, prints `signoff/pending` and then runs `signoff run signoff/ermin.toml`. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block, and the lane top `ermin_lane` |
| `channel/` | The RLGC channel model and its generated subcircuit |
| `devices/` | The build of the kit's BSIM-CMG with Newton limiting |
| `rtl/` | The logic, one SystemVerilog module a file, top `ermin_logic` |
| `flow/` | The logic's configuration, constraints and timing script for the stock OpenROAD flow on asap7 |
| `model/` | The C++ model of the channel and receive path |
| `benches/` | The lane bench and its decks, measurements, transmitter, characterisation and model eye; the model bench; the sampler, offset, ctle and delay line benches; the crossed-corner runs; the block decks in `benches/blocks/`; the Verilator logic bench in `benches/logic/`; the Icarus reset bench in `benches/reset/`; the flow bench and its report readers |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | The project's tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, logic, model, verification, design review, channel notes, design notes and plots |
