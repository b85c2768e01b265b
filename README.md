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

Every lane figure below comes from the lane bench (`benches/lane.py`, bench `lane` of `signoff/ermin.toml`) in the sign-off run of commit e42deae (`.ci/run` in a clean clone with an empty HOME), on the schematic netlists of the blocks in `analog/`. Nothing is extracted, because nothing analog is drawn on ASAP7. One burst from STOP carries the sync byte and 144 bits of PRBS7, so a zero error count shows that the lane carries data at that corner and proves no low error rate. The delay and deskew codes come from the bench's own timing run and code table, and every enable follows the logic's state table on the word-clock grid.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Specification |
|---|---|---|---|---|---|---|
| PRBS7 errors after sync (bits) | 0 | 0 | 0 | no figure | no figure | at most 0 |
| bits compared after sync | 144 | 144 | 144 | no figure | no figure | at least 127 |
| eye height, least opening over the central 0.40 UI (mV) | 138.4 | 117.5 | 87.8 | no figure | no figure | at least 40 at ss |
| eye width at ±20 mV (UI) | 0.734 | 0.688 | 0.688 | no figure | no figure | at least 0.40 at ss |
| energy per bit, data state (pJ/bit) | 0.441 | 0.306 | 0.363 | no figure | no figure | at most 1.7 at tt |
| LP power against data state, worse of before and after the burst (%) | 0.053 | 0.100 | 0.177 | no figure | no figure | at most 5 |
| model eye over transistor eye | 1.000 | 1.003 | 0.978 | no figure | no figure | 0.8 to 1.2 |
| narrowest pulse on gck, gckb, ckd, ckdb, cke, ckeb (ps) | 118.8 | 118.8 | 119.4 | no figure | no figure |  |
| byte phase spread of DIV and both DESERs (ps) | 7.5 | 8.2 | 9.5 | no figure | no figure |  |
| CPU minutes of the lane bench | 34.2 | 36.3 | 40.9 | failed early | failed at 32.8 ns | budget 20 at tt, 40 slowest |

At ff_cold the timing run and at ff_hot the lane deck stopped with a collapsed ngspice time step at the data pad, so those corners give no lane figure (`doc/notes/lane_breakpoints.rst`). The stretch runs of the same sign-off run carried PRBS7 without error at 10 Gb/s at tt (eye 108.9 mV and 0.672 UI) and with every wire load doubled at ss_cold (116.5 mV, 0.688 UI) and ss_hot (87.0 mV, 0.688 UI). The transistor eye at ss_hot is `doc/plots/eye_ss_hot.png` and the channel's loss is `doc/plots/channel_loss.png`.

The logic and the model were run in the same sign-off run. The logic bench (Verilator, `ermin_logic` around the model) ran 15 cases, of which `end_guard`, `single_lane_sweep` and `matched_sweep` fail (`doc/verification.rst`). The Icarus reset test found no unknown output among 304 output bits. The model bench trained the logic on the model and tracked 65,536,000 bits of 4 kB bursts through the specification's supply ramp and temperature sweep at each corner, with no error (an estimate with 1 ps rms jitter and 2 mV rms noise), but its worst sampling point lay 0.104 to 0.205 UI from the eye centre against the specification's 0.1 UI. The training trace at tt is `doc/plots/training_tt.png` (model).

What is not met or not built yet is listed in `signoff/pending`, which CI prints: the lane at ff_cold and ff_hot, the sampling point under drift, three logic cases, the lane's CPU budget and the time-step fault behind it, the logic's codes in the lane, the sampler, delayline, offset and flow benches, the IBIS-AMI library, and three planted faults.

## Setting up and running

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, GNU make, g++, Python 3.11, Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, and `signoff`, the project's sign-off command, installed on the machine. Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile. Only a last line of SIGNOFF PASS from `signoff run signoff/ermin.toml` is signed off.

| Command | What it does |
|---|---|
| `make test` | Builds the model and runs the project's tests (model, measurements, PRBS, channel, transmitter, characterisation, logic-bench checks, reset bench) |
| `make model` | Builds the C++ model, its static and shared libraries and `ermin_eye` into `build/model` |
| `make lint` | Verilator lint of the logic and a Yosys synthesis that fails on any inferred latch |
| `make lane` | Runs the lane bench at tt through `signoff sim`, prints its figures and writes `doc/plots/eye_tt.png` |
| `make signoff` | Runs the whole sign-off, as CI does after the tests |

`.ci/run` installs what it uses, builds the model, runs the lint, runs `make test`, prints `signoff/pending` and then runs `signoff run signoff/ermin.toml`. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block, and the lane top `ermin_lane` |
| `channel/` | The RLGC channel model and its generated subcircuit |
| `rtl/` | The logic, one SystemVerilog module a file, top `ermin_logic` |
| `model/` | The C++ model of the channel and receive path |
| `benches/` | The lane bench and its decks, measurements, transmitter, characterisation and model eye; the model bench; the block decks in `benches/blocks/`; the Verilator logic bench in `benches/logic/`; the Icarus reset bench in `benches/reset/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | The project's tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, logic, model, verification, design review, channel notes, design notes and plots |
