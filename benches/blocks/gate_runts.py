"""Clock gate runts: the gate, delay line stand-ins, DIV and both DESERs with the enable swept across the clock.

Each trial releases the dividers with the clocks stopped, opens the gate at a new phase of ck, closes it
at another and holds the dividers again. Run: python3 benches/blocks/gate_runts.py CORNER [--root DIR],
where DIR holds the analog/ cells (a patched copy for a planted fault).
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import measure
import spice

PERIOD = 250e-12
TRIALS = 8
TRIAL = 4e-9
FIRST = 0.5e-9
RELEASE = 0.2e-9
OPEN = 1.0e-9
CLOSE = 3.0e-9
HOLD = 3.8e-9
CELLS = ["ermin_clkgate", "ermin_div", "ermin_deser"]
NETS = ["gck", "gckb", "ckd", "ckdb", "cke", "ckeb"]
VECTORS = [f"v({net})" for net in NETS + ["en", "bclk", "bclkd", "bclke"]]


def schedule():
    """Opening and closing times of each trial, the closings in another order than the openings."""
    trials = []
    for trial in range(TRIALS):
        start = FIRST + trial * TRIAL
        opening = start + OPEN + trial * PERIOD / TRIALS
        closing = start + CLOSE + (3 * trial % TRIALS) * PERIOD / TRIALS
        trials.append((start + RELEASE, opening, closing, start + HOLD))
    return trials


def pwl(changes):
    points = [(0.0, 0)]
    for time, level in changes:
        points += [(time, 1 - level), (time + 20e-12, level)]
    return " ".join(f"{time:.5e} {{{level}*vdd}}" for time, level in points)


def deck(trials):
    release = [(change, level) for first, _, _, last in trials for change, level in ((first, 1), (last, 0))]
    enable = [(change, level) for _, opening, closing, _ in trials for change, level in ((opening, 1), (closing, 0))]
    stop = FIRST + TRIALS * TRIAL
    return "\n".join([
        "* gate runts",
        ".include header.spice",
        ".include cells.spice",
        "",
        ".subckt driver a y vdd vss",
        "Nstage_p mid a vdd vdd pmos_lvt l=20n nfin=3",
        "Nstage_n mid a vss vss nmos_lvt l=20n nfin=2",
        "Nout_p y mid vdd vdd pmos_lvt l=20n nfin=6",
        "Nout_n y mid vss vss nmos_lvt l=20n nfin=5",
        "Cw_mid mid vss {0.15f*wire_scale}",
        ".ends",
        "",
        "* four inverters standing in for one delay line tap, with its entry stage as the gate's load",
        ".subckt line_tap a y vdd vss",
        "Nentry_p s1 a vdd vdd pmos_lvt l=20n nfin=2",
        "Nentry_n s1 a vss vss nmos_lvt l=20n nfin=2",
        "Ns2_p s2 s1 vdd vdd pmos_lvt l=20n nfin=2",
        "Ns2_n s2 s1 vss vss nmos_lvt l=20n nfin=2",
        "Ns3_p s3 s2 vdd vdd pmos_lvt l=20n nfin=2",
        "Ns3_n s3 s2 vss vss nmos_lvt l=20n nfin=2",
        "Nout_p y s3 vdd vdd pmos_lvt l=20n nfin=4",
        "Nout_n y s3 vss vss nmos_lvt l=20n nfin=4",
        "Cw_s1 s1 vss {0.15f*wire_scale}",
        "Cw_s2 s2 vss {0.15f*wire_scale}",
        "Cw_s3 s3 vss {0.15f*wire_scale}",
        ".ends",
        "",
        "vsupply vdd 0 {vdd}",
        "vck ck_source 0 pulse(0 {vdd} 0.1n 20p 20p 105p 250p)",
        "vckb ckb_source 0 pulse({vdd} 0 0.1n 20p 20p 105p 250p)",
        "xck ck_source ck vdd 0 driver",
        "xckb ckb_source ckb vdd 0 driver",
        f"ven en_source 0 pwl({pwl(enable)})",
        "ren en_source en 100",
        f"vrstb rstb_source 0 pwl({pwl(release)})",
        "rrstb rstb_source rstb 100",
        "",
        "xgate ck ckb en gck gckb vdd 0 ermin_clkgate",
        "xtap_d gck ckd0 vdd 0 line_tap",
        "xtap_db gckb ckdb0 vdd 0 line_tap",
        "xtap_e gck cke0 vdd 0 line_tap",
        "xtap_eb gckb ckeb0 vdd 0 line_tap",
        "xgate_d ckd0 ckdb0 vdd ckd ckdb vdd 0 ermin_clkgate",
        "xgate_e cke0 ckeb0 vdd cke ckeb vdd 0 ermin_clkgate",
        "xdesd 0 0 ckd ckdb rstb vdd d7 d6 d5 d4 d3 d2 d1 d0 bclkd vdd 0 ermin_deser",
        "xdese 0 0 cke ckeb rstb vdd e7 e6 e5 e4 e3 e2 e1 e0 bclke vdd 0 ermin_deser",
        "xdiv ckd rstb bclk vdd 0 ermin_div",
        "Nckdb_dummy_p ckdb_dummy ckdb vdd vdd pmos_lvt l=20n nfin=4",
        "Nckdb_dummy_n ckdb_dummy ckdb 0 0 nmos_lvt l=20n nfin=3",
        "cbclk bclk 0 1f",
        "cbclkd bclkd 0 1f",
        "cbclke bclke 0 1f",
        *[f"cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ["ck", "ckb", "gck", "gckb", "ckd0", "ckdb0",
                                                              "cke0", "ckeb0", "ckd", "ckdb", "cke", "ckeb"]],
        "",
        ".option method=gear",
        f".tran 1p {stop:.4e} 0 2p",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata runts.txt " + " ".join(VECTORS), ".endc", ".end", ""])


def trial_figures(waves, trials, vdd):
    time = waves["time"]
    rows = []
    for release, opening, closing, hold in trials:
        pulses = min(measure.clock_pulse_min(time, waves[f"v({net})"], vdd / 2, opening, hold) for net in NETS)
        edges = measure.edges_before(time, waves["v(ckd)"], waves["v(bclk)"], vdd / 2, opening)
        spread = measure.byte_phase_spread(time, [waves["v(bclk)"], waves["v(bclkd)"], waves["v(bclke)"]],
                                           vdd / 2, opening, hold)
        rows.append((opening, closing, pulses, edges, spread))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--root", type=Path, default=spice.ROOT, help="folder whose analog/ holds the cells")
    parser.add_argument("--folder", type=Path)
    options = parser.parse_args()
    folder = spice.prepare(options.folder or spice.ROOT / "build" / "dev" / "A" / f"gate_runts_{options.corner}")
    (folder / "header.spice").write_text(spice.corner_header(options.corner))
    cells = "".join(f'.include "{(options.root / "analog" / f"{cell}.sp").resolve()}"\n' for cell in CELLS)
    (folder / "cells.spice").write_text(cells)
    trials = schedule()
    (folder / "runts.sp").write_text(deck(trials))
    spice.run(folder / "runts.sp", folder)
    vdd = spice.corners()[options.corner]["vdd"]
    rows = trial_figures(measure.read_waveforms(folder / "runts.txt", VECTORS), trials, vdd)
    for opening, closing, pulses, edges, spread in rows:
        print(f"# open {opening * 1e9:.4f} ns, close {closing * 1e9:.4f} ns: narrowest pulse {pulses * 1e12:.1f} ps, "
              f"{edges} ckd edges before bclk, byte phase spread {spread * 1e12:.1f} ps")
    print(f"clock_pulse_min_ps = {min(row[2] for row in rows) * 1e12:.2f}")
    print(f"ckd_edges_before_bclk_min = {min(row[3] for row in rows)}")
    print(f"ckd_edges_before_bclk_max = {max(row[3] for row in rows)}")
    print(f"byte_phase_spread_ps = {max(row[4] for row in rows) * 1e12:.2f}")


if __name__ == "__main__":
    main()
