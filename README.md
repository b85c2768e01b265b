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

RESULTS_TABLE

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
