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

The lane figures below come from the lane bench (`benches/lane.py`, bench `lane` of `signoff/ermin.toml`) on the schematic netlists of the blocks in `analog/`. Nothing is extracted, because nothing analog is drawn on ASAP7. The bench characterises the blocks at the corner and trains the logic on the model built from them, with the model's mismatch set to zero. It then runs the transistor lane with lane 0's trained delay, deskew, per-phase trim and sampler trim codes. The gate delay, divider hold and LP filter come from the logic's log of its last burst, and every other enable spacing is checked against that log. One burst from STOP carries the sync byte and 144 bits of PRBS7, so a zero error count shows that the lane carries data at that corner and proves no low error rate. Every deck loads the kit's BSIM-CMG built with Newton limiting. The lane decks that give timing figures run on the trapezoidal rule with a charge tolerance of 3e-17 C and a 10 ps maximum step, which places every clock edge of the timing figures within 1.5 ps of a converged run at tt, and the stretch runs keep the cheaper 5 ps step at the default tolerances (`doc/notes/lane_breakpoints.rst`, `doc/notes/lane_time_step.rst`).

The five columns come from the clean-clone `.ci/run` of commit 024988e (empty HOME, eight cores shared by every bench and, for its first 60 minutes, one more run outside it), which ended SIGNOFF OPEN in 78 minutes of wall time (4,682 s). Its lane figures moved from those of commit 51f4fee by at most 3.7 mV in the eye and 0.032 UI in the sampling point, because the sampler's calibration short and trim bank changed in between. The edge samplers voted for the whole short payload, so the energy includes them, an upper bound for a 4 kB burst, which runs them for 16 of its 2,048 words.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Specification |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared after sync | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 | at most 0, at least 127 bits |
| eye height, least opening over the central 0.40 UI (mV) | 137.6 | 116.5 | 89.0 | 180.0 | 104.4 | at least 40 at ss |
| eye width at ±20 mV (UI) | 0.750 | 0.688 | 0.672 | 0.797 | 0.719 | at least 0.40 at ss |
| energy per bit, data state (pJ/bit) | 0.495 | 0.345 | 0.401 | 0.627 | 0.715 | at most 1.7 at tt |
| LP power against data state, worse of before and after the burst (%) | 0.048 | 0.089 | 0.170 | 0.014 | 0.120 | at most 5 |
| model eye over transistor eye | 1.003 | 1.009 | 0.963 | 1.072 | 1.050 | 0.8 to 1.2 |
| sampling point of the trained codes from the transistor eye centre, even / odd (UI) | −0.013 / +0.011 | −0.009 / −0.008 | −0.050 / −0.023 | −0.001 / +0.022 | −0.024 / +0.001 | within ±0.1 |
| narrowest pulse on gck, gckb, ckd, ckdb, cke, ckeb (ps) | 117.4 | 117.3 | 119.2 | 114.7 | 116.2 |  |
| Newton iterations of the lane deck | 123,056 | 111,837 | 96,379 | 158,393 | 129,439 | budget twice those of the 5 ps deck |
| CPU minutes of the lane bench, under CI's load | 43.3 | 41.7 | 37.5 | 54.3 | 46.0 |  |

The sampling point is the circular mean over the payload of each data sampler's clock edge plus its characterised aperture, against the middle of the transistor eye's open width. The ff_cold deck took 158,393 Newton iterations, past its budget of 135,272 (twice the 67,636 of the 5 ps deck in the run of commit 7d41c35), and stands in `signoff/pending`. The model's clock path now comes from the lane subcircuit itself, tap gates included, which moved the trained data code at tt from 603 to 580 and the sampling point from 0.043 UI late to 0.022 UI early (`doc/notes/lane_codes.rst`). The stretch runs of the same run keep the 5 ps step, which places the clocks about 10 ps late, so their sampling points are not judged. They carried PRBS7 without error at 10 Gb/s at tt (eye 105.2 mV, 0.672 UI) and with every wire load doubled at ss_cold (117.5 mV, 0.688 UI) and ss_hot (86.3 mV). The transistor eye of an earlier single-corner ss_hot run is `doc/plots/eye_ss_hot.png`, whose dots are the 5 ps time points, and the channel's loss is `doc/plots/channel_loss.png`. The margin scan (`make margin-scan`), which checks the sampling rows without the aperture, found the tt lane error-free from −0.375 to +0.4375 UI around the trained data code, a range centred +0.031 UI from it (schematic, accurate decks, 13 runs on commit ed122d7, `doc/datasheet.rst` and `doc/plots/margin_tt.png`).

The logic bench (Verilator, `ermin_logic` around the model, `python3 benches/logic/run.py`) passes all 24 of its cases (`doc/verification.rst`), and the Icarus reset test finds no unknown output. The model bench (`python3 benches/model.py --corner C`) trained the logic on the model and tracked 65,536,000 bits of 4 kB bursts through the specification's supply ramp and temperature sweep at each corner with no error (an estimate with 1 ps rms jitter and 2 mV rms noise). In the clean-clone run of commit 024988e its worst sampling point lay 0.085 UI from the eye centre at tt, 0.087 at ss_cold, 0.079 at ss_hot, 0.069 at ff_cold and 0.051 at ff_hot, against the specification's 0.1 UI, with the edge samplers voting for the first 16 words of each burst's payload. The training trace of the tt drift run is `doc/plots/training_tt.png` (model, drawn by `make plots`' plot script from that run's `training.csv`, before the logic repairs of the last review).

The block benches hold the sampler and the delay line on transistors. The sampler bench (`benches/sampler.sp`) clocks the even data sampler from the data deskew with the DESER and divider on ckd, as in the lane, and feeds it from the data CTLE of the corner with `cal` high and the test input in series. In the clean-clone run of commit 024988e (schematic) the sampler resolved 30 mV untrimmed within 41.3 ps at the slow corners against the specification's 60 ps, and within 52.7 ps with every wire load doubled. With the present cells on the CTLE it resolves within 39.9 ps, and 51.3 ps with the wire loads doubled (`signoff sim` on commit 33de15e, schematic). The offset bench (`benches/offset.py`) trims 20 mismatch seeds of the sampler with `rtl/ermin_trim_search.sv` itself, run in Icarus on the transistor sampler's decisions, and in the same run left at most 9.2 mV of offset (tt) over the five corners against the specification's 10 mV. It now feeds the samplers at the CTLE's own output common mode at the corner, with `cal` high for the search and low for the residual, and with the present cells leaves at most 6.8 mV (ss_cold and ss_hot, `signoff sim` on commit 54eaa35, schematic). That bench found three faults of the sampler, mended since: its calibration short put about 43 mV between the input gates, its trim bank fell short of ±45 mV at ff, and its calibration devices left 10.7 mV at the CTLE's common mode at ss_cold, so calibration moved into the CTLE (design notes "Sampler offset with cal high differs from its offset on data", "Sampler trim range short at the fast corners" and "Sampler offset at the CTLE's common mode"). A unit slip in the sampler's wire-load annotation, 0.15 pF for 0.15 fF, is the planted layout fault. In that run it sat on one input gate and the sampler bench caught it at both slow corners (783.5 and 787.4 ps). That net left the cell with the pass devices, and the slip now sits on the plate of the largest trim capacitor, where the bench catches it with 535.6 and 539.7 ps. The delay line bench (`benches/delayline.py`) runs both taps through their tap gates and deskews, loaded as in the lane, and finds every carry forward with steps of 0.19 to 1.77 ps and ranges of 346 to 389 ps at tt, ss_cold, ss_hot and ff_cold (schematic, `signoff sim`), but at about 37 CPU minutes a corner it is not yet in the sign-off configuration. Each block's shortest deck also ran at six crossings of process, supply, temperature and passives that the locked corners do not reach (`make crossed-corners` on the working tree over commit b163fe6, schematic). Every block works there, and the data CTLE's eye through the channel narrows to 42 mV and 0.36 UI at ss, 85 °C and fast passives (`doc/datasheet.rst`, section Crossed corners).

What is not met or not built yet is listed in `signoff/pending`, which CI prints: the IBIS-AMI library and its row, the delay rows with the delay line bench's cost and unrun sweeps, the CTLE at the crossing above, the leader that the lane deck shortens, the CPU time of the characterisation and of the ctle bench, the dither of the per-lane tracking loops, the flow bench, and the two planted circuit faults.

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
| `make crossed-corners` | Runs each block's shortest deck at six crossed corners and at the locked corners nearest them, outside CI, and writes `build/crossed_corners.txt` |
| `make delayline-seeds CORNER=C` | Runs the delay line bench's phase-skew deck over 20 mismatch seeds at one corner, outside CI |
| `make delayline-sweep CORNER=C` | Steps both deskews and both taps of the delay line through every code at one corner, outside CI |
| `python3 benches/offset.py --corner C` | Runs the offset bench at one corner outside sign-off |
| `python3 benches/ctle.py --corner C` | Runs the ctle bench at one corner outside sign-off, with `--rterm`, `--rscale` and `--cscale` for a crossing of the passives |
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
| `benches/` | The lane bench and its decks, measurements, transmitter, characterisation and model eye; the model bench; the sampler, offset, ctle and delay line benches; the crossed-corner runs; the block decks in `benches/blocks/`; the Verilator logic bench in `benches/logic/`; the Icarus reset bench in `benches/reset/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | The project's tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, logic, model, verification, design review, channel notes, design notes and plots |
