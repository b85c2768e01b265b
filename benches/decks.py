"""ngspice decks of the lane bench: the sampler aperture, the timing run, the code table and the burst."""

import os
from pathlib import Path

import spice
import transmitter
from prbs import prbs7

ROOT = spice.ROOT
CELLS = ["ermin_bias", "ermin_term", "ermin_ctle", "ermin_clkrx", "ermin_clkgate", "ermin_delayline",
         "ermin_deskew", "ermin_sampler", "ermin_deser", "ermin_div"]
DESKEW_MID = 32
PHASE_TRIM_MID = 16
TABLE_CODES = [0, 256, 511]
TABLE_CLOCK_START = 0.5e-9
TABLE_STOP = 2.5e-9
ENABLE_EDGE = 20e-12
ENABLE_SOURCE_OHMS = 100
POWER_RAMP = "0.3n"
MAX_STEP = "2p"
TIMING_STOP = 6e-9
APERTURE_START = 0.5e-9
APERTURE_CYCLES = 41
APERTURE_FIRST = -50e-12
APERTURE_STEP = 2.5e-12
APERTURE_EDGE = 30e-12
APERTURE_SWING = 0.04
LANE_NETS = ["sp", "sn", "gck", "gckb", "ckd", "ckdb", "cke", "ckeb", "bclkd"]
ENABLES = ["bias_en", "ctle_en", "clkctle_en", "clkrx_en", "clkterm_en", "term_en", "gate_en", "dtap_en",
           "etap_en", "ddes_en", "edes_en", "div_rstb"]
COUNTS = "rusage all"
# ngspice 45 turns an instance node named like a parameter into that parameter once the instance has more
# than 100 nodes, which left the 107-port lane with no supply, so the supply net is not called vdd.
SUPPLY = "supply"


def bus(name, msb):
    return [f"{name}{bit}" for bit in range(msb, -1, -1)]


LANE_PORTS = (["dp", "dn", "cp", "cn"] + ENABLES + ["cal"]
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

    def preamble(self, title, options=""):
        return "\n".join([title,
                          f".include {self.header}",
                          f".include {self.netlist}",
                          f".include {ROOT / 'analog' / 'ermin_lane.sp'}",
                          f".include {ROOT / 'channel' / 'ermin_channel.sp'}",
                          f".option method=gear itl4=100{options}",
                          f"vip {SUPPLY} 0 pwl(0 0 {POWER_RAMP} {{vdd}})", ""])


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
    return "xl " + " ".join(LANE_PORTS[:-2]) + f" {SUPPLY} 0 ermin_lane"


def channel_lines():
    return ["xchd txdp txdn dp dn ermin_channel", "xchc txcp txcn cp cn ermin_channel"]


def control(stop, max_step, data_file, vectors):
    return [f".tran 1p {stop:.6e} 0 {max_step} uic",
            ".control", "run", COUNTS, "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data_file} " + " ".join(vectors), ".endc", ".end", ""]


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
              f"Nd1p ckm ckin {SUPPLY} {SUPPLY} pmos_lvt l=20n nfin=4", "Nd1n ckm ckin 0 0 nmos_lvt l=20n nfin=3",
              f"Nd2p clk ckm {SUPPLY} {SUPPLY} pmos_lvt l=20n nfin=8", "Nd2n clk ckm 0 0 nmos_lvt l=20n nfin=6",
              "cclk clk 0 2f"]
    points = [(0.0, -1)]
    for cycle in range(APERTURE_CYCLES):
        sign = 1 if cycle % 2 == 0 else -1
        step = APERTURE_START + cycle * period + APERTURE_FIRST + cycle * APERTURE_STEP
        points += [(step - APERTURE_EDGE / 2, -sign), (step + APERTURE_EDGE / 2, sign)]
    for name, polarity in (("inp", 1), ("inn", -1)):
        text = " ".join(f"{time:.5e} {0.25 + polarity * sign * APERTURE_SWING / 2:.4f}" for time, sign in points)
        lines += [f"v{name} src_{name} 0 pwl({text})", f"r{name} src_{name} {name} 300"]
    lines += [f"xs inp inn clk 0 0 0 0 0 0 q qb {SUPPLY} 0 ermin_sampler", "cq q 0 1f", "cqb qb 0 1f"]
    lines += control(APERTURE_START + (APERTURE_CYCLES + 1) * period, "2p", "aperture.txt",
                     ["v(clk)", "v(inp)", "v(inn)", "v(q)"])
    return "\n".join(lines)


def timing_deck(setup, burst):
    """Everything on, codes at zero, PRBS7 on the data lane: where the data crossings sit against ckd."""
    lines = [setup.preamble("* lane timing run")]
    lines += channel_lines()
    lines += transmitter.source_lines("txd", "txdp", "txdn", pattern_points(burst, TIMING_STOP))
    lines += transmitter.source_lines("txc", "txcp", "txcn", transmitter.clock_points(burst))
    for name in ENABLES:
        lines += static_lines(name, setup.vdd)
    for name, level in static_levels(setup.vdd).items():
        lines += static_lines(name, level)
    lines.append(lane_instance())
    lines += control(TIMING_STOP, MAX_STEP, "timing.txt", ["v(xl.sp)", "v(xl.sn)", "v(xl.ckd)", "v(xl.cke)"])
    return "\n".join(lines)


def table_vectors():
    return ["v(ck)"] + [f"v({kind}{index})" for index in range(len(TABLE_CODES)) for kind in ("d", "e", "cd", "ce")]


def table_deck(setup):
    """The delay line, its tap gates and both deskews at a few codes, each loaded as in the lane.

    The clock starts once the lines have settled from power-up, so the first edge through each line
    counts its whole periods of delay.
    """
    lines = [setup.preamble("* delay line code table")]
    start = f"{TABLE_CLOCK_START * 1e9:g}n"
    lines += [f"vck ckin 0 pulse(0 {{vdd}} {start} 15p 15p {{0.5/(bitrate/2)-15p}} {{1/(bitrate/2)}})",
              f"vckb ckbin 0 pulse({{vdd}} 0 {start} 15p 15p {{0.5/(bitrate/2)-15p}} {{1/(bitrate/2)}})",
              "rck ckin ck 200", "rckb ckbin ckb 200"]
    for index, code in enumerate(TABLE_CODES):
        data = " ".join(SUPPLY if bit else "0" for bit in code_bits(2 * code, 10))
        edge = " ".join(SUPPLY if bit else "0" for bit in code_bits(code, 9))
        deskew = " ".join(SUPPLY if bit else "0"
                          for bit in code_bits(DESKEW_MID, 6) + 2 * code_bits(PHASE_TRIM_MID, 5))
        lines.append(f"xdl{index} ck ckb {data} {edge} d{index} db{index} e{index} eb{index} {SUPPLY} 0 ermin_delayline")
        lines.append(f"xgd{index} d{index} db{index} {SUPPLY} gd{index} gdb{index} {SUPPLY} 0 ermin_clkgate")
        lines.append(f"xge{index} e{index} eb{index} {SUPPLY} ge{index} geb{index} {SUPPLY} 0 ermin_clkgate")
        lines.append(f"xdd{index} gd{index} gdb{index} {deskew} cd{index} cdb{index} {SUPPLY} 0 ermin_deskew")
        lines.append(f"xde{index} ge{index} geb{index} {deskew} ce{index} ceb{index} {SUPPLY} 0 ermin_deskew")
        for net in (f"cd{index}", f"cdb{index}", f"ce{index}", f"ceb{index}"):
            lines.append(f"cl_{net} {net} 0 4f")
    lines += control(TABLE_STOP, MAX_STEP, "table.txt", table_vectors())
    return "\n".join(lines)


def lane_schedule(burst):
    """Each enable's level changes on the word-clock edges of the state table."""
    return {
        "bias_en": [(0, 0), (burst.request, 1), (burst.path_off, 0)],
        "ctle_en": [(0, 0), (burst.request, 1), (burst.stop, 0)],
        "clkctle_en": [(0, 0), (burst.request, 1), (burst.path_off, 0)],
        "clkrx_en": [(0, 0), (burst.request, 1), (burst.path_off, 0)],
        "clkterm_en": [(0, 0), (burst.request, 1), (burst.path_off, 0)],
        "term_en": [(0, 0), (burst.entry, 1), (burst.stop, 0)],
        "gate_en": [(0, 0), (burst.gate_open, 1), (burst.stop, 0)],
        "div_rstb": [(0, 0), (burst.div_release, 1), (burst.div_hold, 0)],
        "ddes_en": [(0, 0), (burst.sync_state, 1), (burst.trail, 0)],
        "edes_en": [(0, 0), (burst.sync_state, 1), (burst.sync_found, 0)],
        "dtap_en": [(0, 1), (burst.trail, 0), (burst.taps_reopen, 1)],
        "etap_en": [(0, 1), (burst.sync_found, 0), (burst.taps_reopen, 1)],
    }


def lane_vectors():
    return (["i(vip)", "v(dp)", "v(dn)", "v(bclk)", "v(bclke)", "v(gate_en)"]
            + [f"v(xl.{net})" for net in LANE_NETS] + [f"v({bit})" for bit in bus("d", 7) + bus("e", 7)])


def lane_deck(setup, burst, coded, codee, max_step=MAX_STEP):
    lines = [setup.preamble("* lane burst from STOP", " klu")]
    lines += channel_lines()
    lines += transmitter.source_lines("txd", "txdp", "txdn", transmitter.data_points(burst))
    lines += transmitter.source_lines("txc", "txcp", "txcn", transmitter.clock_points(burst))
    for name, changes in lane_schedule(burst).items():
        lines += enable_lines(name, changes, setup.vdd)
    for name, level in static_levels(setup.vdd, coded, codee).items():
        lines += static_lines(name, level)
    lines.append(lane_instance())
    lines += control(burst.end, max_step, "lane.txt", lane_vectors())
    return "\n".join(lines)
