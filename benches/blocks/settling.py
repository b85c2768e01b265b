"""Settling of BIAS, both CTLEs and CLKRX after REQUEST, from settling.sp at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import measure
import spice

DECK = Path(__file__).resolve().with_name("settling.sp")
CELLS = ["ermin_bias", "ermin_ctle", "ermin_clkrx", "ermin_clkgate"]
ENABLE = 1e-9
FINAL = 12e-9
CURRENT_TOLERANCE = 0.02
COMMON_TOLERANCE = 2e-3
PULSE_TOLERANCE = 5e-12
RIPPLE_WINDOW = 250e-12
VECTORS = ["i(vbias)", "i(vctled)", "i(vctlec)", "i(vrx)", "v(sp)", "v(sn)", "v(ckcp)", "v(ckcn)", "v(ck)", "v(ckb)"]


def moving_average(time, values, window):
    """Mean over the preceding window at every time point, which removes the clock ripple."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    earlier = np.interp(time - window, time, charge)
    valid = time - window >= time[0]
    return np.where(valid, (charge - earlier) / window, values), valid


def current_settling(time, current):
    average, valid = moving_average(time, current, RIPPLE_WINDOW)
    final = abs(float(np.mean(average[time >= FINAL])))
    if final == 0:
        raise ValueError("a block draws no current when enabled")
    return measure.settling_time(time[valid], average[valid], ENABLE, CURRENT_TOLERANCE * final, FINAL)


def settling(waves, vdd):
    time = waves["time"]
    common = (waves["v(sp)"] + waves["v(sn)"]) / 2
    clock_common, valid = moving_average(time, (waves["v(ckcp)"] + waves["v(ckcn)"]) / 2, RIPPLE_WINDOW)
    return {
        "bias_settle_ns": current_settling(time, waves["i(vbias)"]) * 1e9,
        "ctle_data_settle_ns": max(current_settling(time, waves["i(vctled)"]),
                                   measure.settling_time(time, common, ENABLE, COMMON_TOLERANCE, FINAL)) * 1e9,
        "ctle_clock_settle_ns": max(current_settling(time, waves["i(vctlec)"]),
                                    measure.settling_time(time[valid], clock_common[valid], ENABLE,
                                                          COMMON_TOLERANCE, FINAL)) * 1e9,
        "clkrx_settle_ns": max(measure.pulse_settling(time, waves["v(ck)"], vdd / 2, ENABLE, PULSE_TOLERANCE),
                               measure.pulse_settling(time, waves["v(ckb)"], vdd / 2, ENABLE,
                                                      PULSE_TOLERANCE)) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    options = parser.parse_args()
    folder = spice.prepare(spice.ROOT / "build" / "dev" / "A" / f"settling_{options.corner}")
    (folder / "header.spice").write_text(spice.corner_header(options.corner))
    (folder / "cells.spice").write_text(spice.cells_netlist(CELLS))
    title, _, body = DECK.read_text().partition("\n")
    (folder / DECK.name).write_text(f"{title}\n.include header.spice\n.include cells.spice\n{body}")
    spice.run(folder / DECK.name, folder)
    waves = measure.read_waveforms(folder / "settling.txt", VECTORS)
    results = settling(waves, spice.corners()[options.corner]["vdd"])
    results["settle_worst_ns"] = max(results.values())
    for name, value in results.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
