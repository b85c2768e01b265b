# ERMIN

ERMIN is the receive path of a source-synchronous, D-PHY-style link at 8 Gb/s per lane on the ASAP7 predictive FinFET kit, at 0.7 V ±5% from -20 to 85 °C. The transmitter forwards a 4 GHz clock on its own lane and we sample data on both clock edges, so every sampling clock runs at half rate and one unit interval is 125 ps. Each burst state turns on only the blocks it uses, and we extend that gating from the logic to the analog path: in STOP every receive clock and every bias current is off.

This tree holds one data lane and the clock lane as hand-written SPICE on ASAP7, the bench-side channel and transmitter, and the lane bench that carries PRBS7 from STOP through pads and channel and back to STOP.

## Block diagram

```
 data TX -- pad -- channel -- pad --+-- TERM -- CTLE --+-- SAMP data even --+
                                    |                  +-- SAMP data odd  --+-- DESER 1:8 -- data byte
                                    |                  +-- SAMP edge even --+
                                    |                  +-- SAMP edge odd  --+-- DESER 1:8 -- edge byte
                                                              ^ ckd/ckdb       ^ cke/ckeb
 clock TX -- pad -- channel -- pad -- TERM -- CTLE -- CLKRX -- CLKGATE -- DELAY LINE --+-- data tap -- DESKEW
                                                                                     +-- edge tap -- DESKEW
 BIAS feeds every CTLE and CLKRX.   DIV makes the 1 GHz byte clock.   Enables and codes come from the logic.
```

## Results

Every figure below comes from the lane bench (`benches/lane.py`, bench `lane` of `signoff/ermin.toml`) run by `signoff run signoff/ermin.toml` at each locked corner, on the schematic netlists of the blocks in `analog/`. Nothing is extracted, because nothing analog is drawn on ASAP7. One burst carries the sync byte and 160 bits of PRBS7, so a zero error count here shows that the lane carries data at that corner and proves no low error rate.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Specification |
|---|---|---|---|---|---|---|
| PRBS7 errors after sync (bits) | 0 | 0 | 0 | 0 | no figure | at most 0 |
| bits compared after sync | 160 | 160 | 160 | 160 | no figure | at least 127 |
| eye height at the sampler input (mV) | 188.1 | 172.3 | 113.5 | 228.1 | no figure | at least 40 at ss |
| eye width at the sampler input (UI) | 0.891 | 0.844 | 0.922 | 0.906 | no figure | at least 0.40 at ss |
| energy per bit, data state (pJ/bit) | 0.455 | 0.315 | 0.369 | 0.548 | no figure | at most 1.7 at tt |
| lane power, data state (mW) | 3.64 | 2.52 | 2.95 | 4.38 | no figure |  |
| STOP power against data state (%) | 0.155 | 0.253 | 0.298 | 0.084 | no figure | at most 5 |
| sampler aperture delay (ps) | 9.1 | 12.7 | 14.3 | 8.4 | 7.8 |  |
| delay line range from the code table (ps) | 438 | 447 | 478 | 423 | 448 |  |
| early votes in the sync window | 2 | 2 | 2 | 2 | no figure |  |
| late votes in the sync window | 1 | 1 | 1 | 1 | no figure |  |
| narrowest byte-clock high pulse (ps) | 500 | 500 | 499 | 500 | no figure |  |
| narrowest byte-clock low pulse (ps) | 500 | 500 | 500 | 500 | no figure |  |

The ff_hot lane deck stopped at 57.8 ns with a collapsed ngspice time step at the data pad, so that corner gives only the figures of its short aperture, timing and code-table runs. The case is described in `doc/notes/lane_breakpoints.rst` and its rows stay in `signoff/pending`.

The same sign-off run also runs the stretch rows. At 10 Gb/s and tt the lane had 0 errors in 160 bits with an eye of 139.6 mV and 0.875 UI, and at ss_hot with every wire load doubled it had 0 errors with 113.6 mV and 0.922 UI. The delay, deskew and trim codes come from the bench's own timing run and code-table run at each corner, not yet from the logic trained on the model. Block figures from the design decks are in `doc/datasheet.rst`, the eye at tt is `doc/plots/eye_tt.png` (drawn from the tt run of that sign-off run by `benches/plot_eye.py`, as `make lane` does), and the channel's loss is `doc/plots/channel_loss.png`.

What is not built yet, and every row not yet met, is listed in `signoff/pending`: the logic, the C++ model and IBIS-AMI library, the sampler, delayline, offset, model, logic, reset and flow benches, and the four planted faults.

## Setting up and running

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, GNU make, Python 3.11 and `signoff`, the sign-off command installed on the machine. Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile.

| Command | What it does |
|---|---|
| `make lane` | Runs the lane bench at tt through `signoff sim`, prints its figures and writes `doc/plots/eye_tt.png` |
| `make test` | Runs the project's tests (measurements, PRBS, channel and transmitter) |
| `make signoff` | Runs the whole sign-off, as CI does after the tests |

`.ci/run` installs what it uses, runs `make test` and then `signoff run signoff/ermin.toml`. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block, and the lane top `ermin_lane` |
| `channel/` | The RLGC channel model and its generated subcircuit |
| `benches/` | The lane bench, the transmitter, the measurements and the block decks in `benches/blocks/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurements, PRBS, channel and transmitter, with their inputs in `tests/cases/` |
| `doc/` | Datasheet, design review, channel notes, design notes and plots |
