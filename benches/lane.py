"""Lane bench: one burst from STOP through the channel and the transistor lane, back to STOP."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import spice
import transmitter
from burst import Burst
from prbs import SYNC_BITS, prbs7

ROOT = spice.ROOT
CELLS = ["ermin_bias", "ermin_term", "ermin_ctle", "ermin_clkrx", "ermin_clkgate", "ermin_delayline",
         "ermin_deskew", "ermin_sampler", "ermin_deser", "ermin_div"]
DESKEW_MID = 32
PHASE_TRIM_MID = 16
TABLE_CODES = [0, 64, 128, 192, 256, 320, 384, 448, 511]
ENABLE_EDGE = 20e-12
ENABLE_SOURCE_OHMS = 100
POWER_RAMP = "0.3n"
TIMING_STOP = 6e-9
RESET_AFTER_GATE = 4e-9
APERTURE_START = 0.5e-9
APERTURE_CYCLES = 41
APERTURE_FIRST = -50e-12
APERTURE_STEP = 2.5e-12
APERTURE_EDGE = 30e-12
APERTURE_SWING = 0.04
LANE_NETS = ["sp", "sn", "ckd", "ckdb", "cke", "ckeb", "gck"]


def bus(name, msb):
    return [f"{name}{bit}" for bit in range(msb, -1, -1)]


LANE_PORTS = (["dp", "dn", "cp", "cn",
               "bias_en", "ctle_en", "clkrx_en", "clkterm_en", "term_en", "gate_en", "dtap_en", "etap_en",
               "ddes_en", "edes_en", "div_rstb", "cal"]
              + bus("coded", 9) + bus("codee", 8) + bus("dskd", 5) + bus("dske", 5)
              + bus("trde", 4) + bus("trdo", 4) + bus("tree", 4) + bus("treo", 4)
               + bus("ptde", 4) + bus("ptdo", 4) + bus("ptee", 4) + bus("pteo", 4)
              + bus("d", 7) + bus("e", 7) + ["bclk", "bclke", "vdd", "vss"])


class Setup:
    """Where the corner's header and cells come from, and where the run works."""

    def __init__(self, folder, header, netlist, vdd, bitrate, corner):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.bitrate = bitrate
        self.corner = corner

    @classmethod
    def from_signoff(cls):
        environment = os.environ
        return cls(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                   float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_BITRATE"]),
                   environment["SIGNOFF_CORNER"])

    @classmethod
    def for_corner(cls, corner, folder):
        folder = spice.prepare(folder)
        (folder / "header.spice").write_text(spice.corner_header(corner))
        (folder / "cells.spice").write_text(spice.cells_netlist(CELLS))
        settings = spice.corners()[corner]
        return cls(folder, folder / "header.spice", folder / "cells.spice", settings["vdd"],
                   settings["params"]["bitrate"], corner)

    def preamble(self, title):
        return "\n".join([title,
                          f".include {self.header}",
                          f".include {self.netlist}",
                          f".include {ROOT / 'analog' / 'ermin_lane.sp'}",
                          f".include {ROOT / 'channel' / 'ermin_channel.sp'}",
                          ".option method=gear itl4=100",
                          f"vip vdd 0 pwl(0 0 {POWER_RAMP} {{vdd}})", ""])


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def static_levels(vdd, coded=0, codee=0, deskew=DESKEW_MID):
    levels = {}
    for name, bit in zip(bus("coded", 9), code_bits(coded, 10)):
        levels[name] = bit * vdd
    for name, bit in zip(bus("codee", 8), code_bits(codee, 9)):
        levels[name] = bit * vdd
    for group in ("dskd", "dske"):
        for name, bit in zip(bus(group, 5), code_bits(deskew, 6)):
            levels[name] = bit * vdd
    for group in ("trde", "trdo", "tree", "treo"):
        for name in bus(group, 4):
            levels[name] = 0.0
    for group in ("ptde", "ptdo", "ptee", "pteo"):
        for name, bit in zip(bus(group, 4), code_bits(PHASE_TRIM_MID, 5)):
            levels[name] = bit * vdd
    levels["cal"] = 0.0
    return levels


def enable_lines(name, changes, vdd):
    """A logic output as seen by the lane: a driver with real edges behind a source resistance."""
    points = [(0.0, changes[0][1] * vdd)]
    for time, level in changes[1:]:
        points.append((time, points[-1][1]))
        points.append((time + ENABLE_EDGE, level * vdd))
    text = " ".join(f"{time:.6e} {value:.4f}" for time, value in points)
    return [f"vsrc_{name} src_{name} 0 pwl({text})", f"rsrc_{name} src_{name} {name} {ENABLE_SOURCE_OHMS}"]


def static_lines(name, level):
    return [f"vsrc_{name} src_{name} 0 {level}", f"rsrc_{name} src_{name} {name} {ENABLE_SOURCE_OHMS}"]


def lane_instance():
    return "xl " + " ".join(LANE_PORTS[:-2]) + " vdd 0 ermin_lane"


def channel_lines():
    return ["xchd txdp txdn dp dn ermin_channel", "xchc txcp txcn cp cn ermin_channel"]


def pattern_points(burst, stop):
    """Repeated PRBS7 on the data lane with the same bit boundaries as the burst."""
    first = burst.hs_start - burst.ui * int(burst.hs_start / burst.ui)
    pattern = prbs7(127, burst.seed)
    steps = [(0.0, transmitter.hs_levels(0), transmitter.HS_EDGE)]
    index = 1
    while first + index * burst.ui + transmitter.HS_EDGE < stop:
        steps.append((first + index * burst.ui, transmitter.hs_levels(pattern[index % 127]),
                      transmitter.HS_EDGE))
        index += 1
    return transmitter.ramps(steps, 0.0, stop)


def aperture_deck(setup):
    """One sampler with a clock driver, its input stepping a little later against the clock each cycle."""
    period = 2.0 / setup.bitrate
    lines = [setup.preamble("* sampler aperture")]
    lines += [f"vck ckin 0 pulse(0 {{vdd}} {APERTURE_START} 10p 10p {period / 2 - 10e-12:.4e} {period:.4e})",
              "Nd1p ckm ckin vdd vdd pmos_lvt l=20n nfin=4", "Nd1n ckm ckin 0 0 nmos_lvt l=20n nfin=3",
              "Nd2p clk ckm vdd vdd pmos_lvt l=20n nfin=8", "Nd2n clk ckm 0 0 nmos_lvt l=20n nfin=6",
              "cclk clk 0 2f"]
    points = [(0.0, -1)]
    for cycle in range(APERTURE_CYCLES):
        sign = 1 if cycle % 2 == 0 else -1
        step = APERTURE_START + cycle * period + APERTURE_FIRST + cycle * APERTURE_STEP
        points += [(step - APERTURE_EDGE / 2, -sign), (step + APERTURE_EDGE / 2, sign)]
    for name, polarity in (("inp", 1), ("inn", -1)):
        text = " ".join(f"{time:.5e} {0.25 + polarity * sign * APERTURE_SWING / 2:.4f}" for time, sign in points)
        lines += [f"v{name} src_{name} 0 pwl({text})", f"r{name} src_{name} {name} 300"]
    lines += ["xs inp inn clk 0 0 0 0 0 0 q qb vdd 0 ermin_sampler", "cq q 0 1f", "cqb qb 0 1f",
              f".tran 1p {APERTURE_START + (APERTURE_CYCLES + 1) * period:.4e} 0 2p uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata aperture.txt v(clk) v(inp) v(inn) v(q)", ".endc", ".end", ""]
    return "\n".join(lines)


def aperture(waves, vdd):
    """Delay from the clock's mid-swing crossing to the instant at which the sampler takes its input."""
    time = waves["time"]
    clock = measure.crossings(time, waves["v(clk)"], vdd / 2, "rise")
    steps = measure.crossings(time, waves["v(inp)"] - waves["v(inn)"], 0.0, "both")
    period = float(np.median(np.diff(clock)))
    delays, taken = [], []
    for cycle, step in enumerate(steps):
        edge = clock[np.argmin(np.abs(clock - step))]
        sign = 1 if cycle % 2 == 0 else -1
        decision = measure.sample(time, waves["v(q)"], [edge + period / 2])[0] > vdd / 2
        delays.append(step - edge)
        taken.append(decision == (sign > 0))
    delays, taken = np.array(delays), np.array(taken)
    order = np.argsort(delays)
    delays, taken = delays[order], taken[order]
    if not taken[0] or taken[-1]:
        raise RuntimeError("aperture run: the sampling instant lies outside the swept range")
    boundary = int(np.argmin(taken))
    if taken[boundary:].any():
        raise RuntimeError("aperture run: decisions are not monotonic in the step time")
    return float((delays[boundary - 1] + delays[boundary]) / 2)


def timing_deck(setup, burst):
    """Everything on, codes at zero, PRBS7 on the data lane: where the data crossings sit against ckd."""
    lines = [setup.preamble("* lane timing run")]
    lines += channel_lines()
    lines += transmitter.source_lines("txd", "txdp", "txdn", pattern_points(burst, TIMING_STOP))
    lines += transmitter.source_lines("txc", "txcp", "txcn", transmitter.clock_points(burst))
    for name in ("bias_en", "ctle_en", "clkrx_en", "clkterm_en", "term_en", "gate_en", "dtap_en", "etap_en",
                 "ddes_en", "edes_en", "div_rstb"):
        lines += static_lines(name, setup.vdd)
    for name, level in static_levels(setup.vdd).items():
        lines += static_lines(name, level)
    lines.append(lane_instance())
    lines += [f".tran 1p {TIMING_STOP:.3e} 0 2p uic",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata timing.txt v(xl.sp) v(xl.sn) v(xl.ckd) v(xl.cke)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def table_deck(setup):
    """The delay line and both deskews at a handful of codes, each loaded as in the lane."""
    lines = [setup.preamble("* delay line code table")]
    lines += ["vck ckin 0 pulse(0 {vdd} 0.2n 15p 15p {0.5/(bitrate/2)-15p} {1/(bitrate/2)})",
              "vckb ckbin 0 pulse({vdd} 0 0.2n 15p 15p {0.5/(bitrate/2)-15p} {1/(bitrate/2)})",
              "rck ckin ck 200", "rckb ckbin ckb 200"]
    vectors = []
    for index, code in enumerate(TABLE_CODES):
        data = " ".join("vdd" if bit else "0" for bit in code_bits(2 * code, 10))
        edge = " ".join("vdd" if bit else "0" for bit in code_bits(code, 9))
        deskew = " ".join("vdd" if bit else "0" for bit in code_bits(DESKEW_MID, 6) + 2 * code_bits(PHASE_TRIM_MID, 5))
        lines.append(f"xdl{index} ck ckb {data} {edge} d{index} db{index} e{index} eb{index} vdd 0 ermin_delayline")
        lines.append(f"xdd{index} d{index} db{index} {deskew} cd{index} cdb{index} vdd 0 ermin_deskew")
        lines.append(f"xde{index} e{index} eb{index} {deskew} ce{index} ceb{index} vdd 0 ermin_deskew")
        for net in (f"cd{index}", f"cdb{index}", f"ce{index}", f"ceb{index}"):
            lines.append(f"cl_{net} {net} 0 4f")
        vectors += [f"v(cd{index})", f"v(ce{index})"]
    lines += [".tran 1p 2.2n 0 2p uic", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata table.txt v(ck) " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines)


def lane_deck(setup, burst, coded, codee):
    lines = [setup.preamble("* lane burst from STOP")]
    lines += channel_lines()
    lines += transmitter.source_lines("txd", "txdp", "txdn", transmitter.data_points(burst))
    lines += transmitter.source_lines("txc", "txcp", "txcn", transmitter.clock_points(burst))
    sync_found = burst.payload_start + 32 * burst.ui
    schedule = {
        "bias_en": [(0, 0), (burst.request, 1), (burst.stop, 0)],
        "ctle_en": [(0, 0), (burst.request, 1), (burst.stop, 0)],
        "clkrx_en": [(0, 0), (burst.request, 1), (burst.stop, 0)],
        "clkterm_en": [(0, 0), (burst.request, 1), (burst.stop, 0)],
        "term_en": [(0, 0), (burst.entry, 1), (burst.stop, 0)],
        "gate_en": [(0, 0), (burst.gate_open, 1), (burst.stop, 0)],
        "div_rstb": [(0, 0), (burst.request + 20e-9, 1), (burst.stop + RESET_AFTER_GATE, 0)],
        "ddes_en": [(0, 0), (burst.sync_state, 1), (burst.stop, 0)],
        "edes_en": [(0, 0), (burst.sync_state, 1), (sync_found, 0)],
        "dtap_en": [(0, 1)],
        "etap_en": [(0, 1)],
    }
    for name, changes in schedule.items():
        lines += enable_lines(name, changes, setup.vdd)
    for name, level in static_levels(setup.vdd, coded, codee).items():
        lines += static_lines(name, level)
    lines.append(lane_instance())
    vectors = lane_vectors()
    lines += [f".tran 1p {burst.end:.6e} 0 2p uic",
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata lane.txt " + " ".join(vectors),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def lane_vectors():
    return (["i(vip)", "v(dp)", "v(dn)", "v(bclk)", "v(bclke)"] + [f"v(xl.{net})" for net in LANE_NETS]
            + [f"v({bit})" for bit in bus("d", 7) + bus("e", 7)])


def data_timing(waves, burst, vdd, sampling_delay):
    """Delay to add to ckd so that the samplers take the eye centre, modulo one UI."""
    ui = burst.ui
    start, stop = 2.0e-9, waves["time"][-1] - 0.1e-9
    differential = waves["v(xl.sp)"] - waves["v(xl.sn)"]
    crossings = measure.crossings(waves["time"], differential, 0.0, "both")
    clock = measure.crossings(waves["time"], waves["v(xl.ckd)"], vdd / 2, "rise")
    crossings = crossings[(crossings > start) & (crossings < stop)]
    clock = clock[(clock > start) & (clock < stop)]
    if len(crossings) < 8 or len(clock) < 4:
        raise RuntimeError(f"timing run: {len(crossings)} data crossings and {len(clock)} clock edges")
    phase_data = circular_mean(np.mod(crossings + ui / 2, ui), ui)
    phase_clock = circular_mean(np.mod(clock, ui), ui)
    return float(np.mod(phase_data - sampling_delay - phase_clock, ui))


def circular_mean(phases, period):
    angles = 2 * np.pi * np.asarray(phases) / period
    return float(np.mod(np.angle(np.mean(np.exp(1j * angles))), 2 * np.pi) * period / (2 * np.pi))


def delay_table(waves, vdd):
    """Delay added by the data and edge taps at each code of TABLE_CODES, against code zero.

    The line is longer than a clock period, so each tap's phase is taken modulo the period and
    unwrapped along the table, whose neighbouring codes lie well within half a period.
    """
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ck)"], vdd / 2, "rise")
    period = float(np.median(np.diff(reference)))
    settled = time[-1] - 4 * period

    def phase(name):
        rising = measure.crossings(time, waves[name], vdd / 2, "rise")
        rising = rising[rising > settled]
        if len(rising) < 2:
            raise RuntimeError(f"table run: {name} has too few edges")
        return circular_mean(np.mod(rising - reference[0], period), period)

    def added(kind):
        phases = np.array([phase(f"v({kind}{index})") for index in range(len(TABLE_CODES))])
        unwrapped = np.unwrap(phases * 2 * np.pi / period) * period / (2 * np.pi)
        return unwrapped - unwrapped[0]

    return added("cd"), added("ce")


def code_for(added, table):
    """Code nearest the wanted added delay, interpolated in the table."""
    if added > table[-1]:
        raise RuntimeError(f"wanted {added * 1e12:.1f} ps beyond the line's {table[-1] * 1e12:.1f} ps")
    return int(round(np.interp(added, table, TABLE_CODES)))


def choose_codes(offset, data_table, edge_table, ui):
    """Data tap at the eye centre, edge tap half a UI away, both inside the line's range."""
    data_added = offset if offset >= ui / 2 else offset + ui
    edge_added = data_added - ui / 2
    coded = 2 * code_for(data_added, data_table)
    codee = code_for(edge_added, edge_table)
    return coded, codee, True


def figures(waves, burst, payload, vdd, edge_leads):
    time = waves["time"]
    bus_data = [waves[f"v({name})"] for name in bus("d", 7)[::-1]]
    bus_edge = [waves[f"v({name})"] for name in bus("e", 7)[::-1]]
    data_bytes = measure.bytes_from_bus(time, bus_data, waves["v(bclk)"], vdd / 2)
    edge_bytes = measure.bytes_from_bus(time, bus_edge, waves["v(bclke)"], vdd / 2)
    data_bits = measure.bits_from_bytes(data_bytes)
    edge_bits = measure.bits_from_bytes(edge_bytes)
    result = measure.check_prbs(data_bits, payload, SYNC_BITS)

    sync_index = result["offset"]
    window = slice(max(sync_index - 4, 0), sync_index + 8)
    votes = measure.edge_votes(data_bits[window], edge_bits[window], edge_leads)

    differential = waves["v(xl.sp)"] - waves["v(xl.sn)"]
    sent = list(SYNC_BITS) + list(payload)
    first = measure.align(time, differential, sent, burst.ui, burst.sync_start, burst.sync_start + 3e-9)
    eye = measure.eye(time, differential, sent[8:], first + 8 * burst.ui, burst.ui)

    data_window = (burst.payload_start + 16 * burst.ui, burst.payload_end - 8 * burst.ui)
    hs_power = measure.average_power(time, waves["i(vip)"], vdd, *data_window)
    stop_power = measure.average_power(time, waves["i(vip)"], vdd, burst.lp01 - 1.0e-9, burst.lp01)
    after_gate = time > burst.gate_open
    high, low = measure.pulse_widths(time[after_gate], waves["v(bclk)"][after_gate], vdd / 2)
    return {
        "errors": result["errors"],
        "bits_checked": result["bits_checked"],
        "eye_height_mv": eye["height"] * 1e3,
        "eye_width_ui": eye["width"],
        "energy_pj_per_bit": measure.energy_per_bit(hs_power, burst.bitrate) * 1e12,
        "hs_power_mw": hs_power * 1e3,
        "lp_power_uw": stop_power * 1e6,
        "lp_power_pct": measure.lp_power_percent(stop_power, hs_power),
        "votes_early": votes["early"],
        "votes_late": votes["late"],
        "bclk_high_min_ps": high * 1e12,
        "bclk_low_min_ps": low * 1e12,
    }, {"time": time, "differential": differential, "first": first, "ui": burst.ui, "bits": sent}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--folder", default="build/dev/lane")
    parser.add_argument("--payload-bits", type=int, default=Burst.payload_bits)
    options = parser.parse_args()

    setup = Setup.for_corner(options.corner, options.folder) if options.corner else Setup.from_signoff()
    spice.prepare(setup.folder)
    burst = Burst(bitrate=setup.bitrate, payload_bits=options.payload_bits, stop_tail=RESET_AFTER_GATE + 1e-9)

    (setup.folder / "aperture.sp").write_text(aperture_deck(setup))
    spice.run(setup.folder / "aperture.sp", setup.folder)
    sampling_delay = aperture(measure.read_waveforms(setup.folder / "aperture.txt",
                                                     ["v(clk)", "v(inp)", "v(inn)", "v(q)"]), setup.vdd)

    (setup.folder / "timing.sp").write_text(timing_deck(setup, burst))
    spice.run(setup.folder / "timing.sp", setup.folder)
    offset = data_timing(measure.read_waveforms(setup.folder / "timing.txt",
                                                ["v(xl.sp)", "v(xl.sn)", "v(xl.ckd)", "v(xl.cke)"]),
                         burst, setup.vdd, sampling_delay)

    (setup.folder / "table.sp").write_text(table_deck(setup))
    spice.run(setup.folder / "table.sp", setup.folder)
    names = ["v(ck)"] + [f"v({kind}{index})" for index in range(len(TABLE_CODES)) for kind in ("cd", "ce")]
    data_table, edge_table = delay_table(measure.read_waveforms(setup.folder / "table.txt", names), setup.vdd)
    coded, codee, edge_leads = choose_codes(offset, data_table, edge_table, burst.ui)
    print(f"sampler_aperture_ps = {sampling_delay * 1e12:.2f}")
    print(f"timing_offset_ps = {offset * 1e12:.2f}")
    print(f"line_range_ps = {data_table[-1] * 1e12:.2f}")
    print(f"code_data = {coded}")
    print(f"code_edge = {codee}")

    payload = transmitter.payload(burst)
    (setup.folder / "lane.sp").write_text(lane_deck(setup, burst, coded, codee))
    spice.run(setup.folder / "lane.sp", setup.folder, timeout=6300)
    waves = measure.read_waveforms(setup.folder / "lane.txt", lane_vectors())
    results, eye_data = figures(waves, burst, payload, setup.vdd, edge_leads)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    np.savez_compressed(setup.folder / "eye.npz", **{key: np.asarray(value) for key, value in eye_data.items()})
    (setup.folder / "figures.json").write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
