"""ngspice decks of the lane bench, one burst from STOP on the codes the logic trained, and of the offset and ctle benches."""

import math
import os
from pathlib import Path

import numpy as np

import spice
import transmitter
from mismatch import SIGMA_ONE_FIN, separate_copies, with_mismatch
from prbs import prbs7

ROOT = spice.ROOT
CELLS = ["ermin_bias", "ermin_term", "ermin_ctle", "ermin_clkrx", "ermin_clkgate", "ermin_delayline",
         "ermin_deskew", "ermin_sampler", "ermin_deser", "ermin_div"]
DESKEW_MID = 32
PHASE_TRIM_MID = 16
ENABLE_EDGE = 20e-12
ENABLE_SOURCE_OHMS = 100
POWER_RAMP = "0.3n"
# A charge tolerance below the charge of a small node lets the truncation test cut the step where the clock
# path switches. The default 1e-14 C with a 5 ps step places the clock after the delay line about 10 ps late
# (doc/notes/lane_time_step.rst), which the stretch runs keep since no timing row reads them. The trapezoidal
# rule at 3e-17 C with a 10 ps step kept every edge within 1.5 ps of the converged run for 18% fewer Newton
# iterations than Gear at 1e-16 C, and a 20 ps step left the first edge after the gate 2.9 ps late.
ACCURATE = {"method": "trap", "max_step": "10p", "options": " chgtol=3e-17"}
QUICK = {"method": "gear", "max_step": "5p", "options": ""}
CONVERGED = {"method": "gear", "max_step": "10p", "options": " chgtol=1e-17"}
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

    def __init__(self, folder, header, netlist, vdd, bitrate, corner, moved=(), wire_scale=1.0):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.bitrate = bitrate
        self.corner = corner
        self.moved = tuple(moved)
        self.wire_scale = wire_scale

    @classmethod
    def from_signoff(cls):
        environment = os.environ
        corner = environment["SIGNOFF_CORNER"]
        return cls(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                   float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_BITRATE"]), corner,
                   moved_parameters(corner, environment), float(environment["SIGNOFF_WIRE_SCALE"]))

    @classmethod
    def for_corner(cls, corner, folder, cells=CELLS, **moved):
        """A run folder at a locked corner, with any corner parameters moved as a stretch run moves them."""
        settings = spice.corners()[corner]
        unknown = [name for name in moved if name not in settings["params"]]
        if unknown:
            raise KeyError(f"corner {corner} has no parameter {', '.join(unknown)}")
        folder = spice.prepare(folder)
        (folder / "header.spice").write_text(spice.corner_header(corner, **moved))
        (folder / "cells.spice").write_text(spice.cells_netlist(cells))
        params = dict(settings["params"], **moved)
        changed = [name for name in moved if float(moved[name]) != float(settings["params"][name])]
        return cls(folder, folder / "header.spice", folder / "cells.spice", settings["vdd"],
                   params["bitrate"], corner, changed, float(params["wire_scale"]))

    def preamble(self, title, options="", method="gear"):
        return "\n".join([title,
                          f".include {self.header}",
                          f".include {self.netlist}",
                          f".include {ROOT / 'analog' / 'ermin_lane.sp'}",
                          f".include {ROOT / 'channel' / 'ermin_channel.sp'}",
                          f".option method={method} itl4=100{options}",
                          f"vip {SUPPLY} 0 pwl(0 0 {POWER_RAMP} {{vdd}})", ""])


def moved_parameters(corner, environment):
    """The corner parameters that a stretch run moves away from the locked corner; a missing one fails."""
    moved = []
    for name, locked in spice.corners()[corner]["params"].items():
        key = f"SIGNOFF_{name.upper()}"
        if key not in environment:
            raise KeyError(f"signoff set no {key}")
        if float(environment[key]) != float(locked):
            moved.append(name)
    return moved


def accuracy(setup):
    return QUICK if setup.moved else ACCURATE


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


PHASE_SUFFIXES = {"data_even": "de", "data_odd": "do", "edge_even": "ee", "edge_odd": "eo"}
CODE_PORTS = {"coded": ("coded", 10), "codee": ("codee", 9), "deskew_data": ("dskd", 6), "deskew_edge": ("dske", 6),
              **{f"phase_trim_{phase}": (f"pt{suffix}", 5) for phase, suffix in PHASE_SUFFIXES.items()},
              **{f"sampler_trim_{phase}": (f"tr{suffix}", 5) for phase, suffix in PHASE_SUFFIXES.items()}}


def nominal_codes(coded=0, codee=0):
    """Codes of an untrained lane: deskews and phase trims at mid, sampler trims at zero."""
    return {"coded": coded, "codee": codee, "deskew_data": DESKEW_MID, "deskew_edge": DESKEW_MID,
            **{f"phase_trim_{phase}": PHASE_TRIM_MID for phase in PHASE_SUFFIXES},
            **{f"sampler_trim_{phase}": 0 for phase in PHASE_SUFFIXES}}


def trained_levels(vdd, codes):
    """Port levels of the lane for one lane's codes, named as the logic bench writes them.

    Each code drives its bus exactly as the logic's output of the same width does, most significant bit
    first, so coded keeps the data tap's half step in its bit 0 and each trim keeps its sign in bit 4.
    """
    levels = {}
    for name, (port, width) in CODE_PORTS.items():
        if name not in codes:
            raise ValueError(f"no {name} code")
        value = codes[name]
        if not isinstance(value, int) or not 0 <= value < 1 << width:
            raise ValueError(f"{name} = {value} does not fit its {width} bits")
        for pin, bit in zip(bus(port, width - 1), code_bits(value, width)):
            levels[pin] = bit * vdd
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
    # Keep only the written vectors, since saving every node took 690 MB in the tt lane deck. Time is
    # written to a double's full 17 digits, because the steps that a breakpoint collapses lie closer
    # than the default nine digits tell apart, and the reader refuses a time that does not increase.
    return [".save " + " ".join(vectors), f".tran 1p {stop:.6e} 0 {max_step} uic",
            ".control", "run", COUNTS, "set numdgt=16", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data_file} " + " ".join(vectors), ".endc", ".end", ""]


def with_accuracy(text, accuracy):
    """The same deck with another step and charge tolerance; a deck without its one option and tran line fails."""
    lines = text.splitlines()
    options = [index for index, line in enumerate(lines) if line.startswith(".option ")]
    trans = [index for index, line in enumerate(lines) if line.startswith(".tran ")]
    if len(options) != 1 or len(trans) != 1:
        raise ValueError(f"the deck has {len(options)} option and {len(trans)} tran lines, not one of each")
    kept = [word for word in lines[options[0]].split() if not word.startswith(("chgtol=", "method="))]
    lines[options[0]] = " ".join(kept[:1] + [f"method={accuracy['method']}"] + kept[1:]) + accuracy["options"]
    tran = lines[trans[0]].split()
    if len(tran) != 6 or tran[3] != "0" or tran[5] != "uic":
        raise ValueError(f"unexpected tran line {lines[trans[0]]!r}")
    tran[4] = accuracy["max_step"]
    lines[trans[0]] = " ".join(tran)
    return "\n".join(lines) + "\n"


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
        "edes_en": [(0, 0), (burst.sync_state, 1), (burst.edge_close, 0)],
        "dtap_en": [(0, 1), (burst.trail, 0), (burst.taps_reopen, 1)],
        "etap_en": [(0, 1), (burst.edge_close, 0), (burst.taps_reopen, 1)],
    }


def lane_vectors():
    return (["i(vip)", "v(dp)", "v(dn)", "v(bclk)", "v(bclke)", "v(gate_en)"]
            + [f"v(xl.{net})" for net in LANE_NETS] + [f"v({bit})" for bit in bus("d", 7) + bus("e", 7)])


def lane_deck(setup, burst, codes, accuracy=ACCURATE):
    lines = [setup.preamble("* lane burst from STOP", " klu" + accuracy["options"], accuracy["method"])]
    lines += channel_lines()
    lines += transmitter.source_lines("txd", "txdp", "txdn", transmitter.data_points(burst))
    lines += transmitter.source_lines("txc", "txcp", "txcn", transmitter.clock_points(burst))
    for name, changes in lane_schedule(burst).items():
        lines += enable_lines(name, changes, setup.vdd)
    for name, level in trained_levels(setup.vdd, codes).items():
        lines += static_lines(name, level)
    lines.append(lane_instance())
    lines += control(burst.end, accuracy["max_step"], "lane.txt", lane_vectors())
    return "\n".join(lines)


# Block decks of the clock path

CODE_SOURCE_OHMS = 200
CLOCK_USERS = {"ckd": ("sampler", "deser", "divider"), "ckdb": ("sampler", "deser", "divider_dummy"),
               "cke": ("sampler", "deser"), "ckeb": ("sampler", "deser")}


def code_sources(name, width, codes, starts, edge=20e-12):
    """Bit sources of a code bus through the logic output resistance, set to codes[i] from starts[i] on.

    The first code holds from time 0, so starts[0] is not read.
    """
    if len(codes) != len(starts) or not codes:
        raise ValueError("one start time a code")
    if any(not 0 <= code < 1 << width for code in codes):
        raise ValueError(f"a code of {name} does not fit its {width} bits")
    lines = []
    for bit in reversed(range(width)):
        level = (codes[0] >> bit) & 1
        points = [f"0 {{vdd*{level}}}"]
        for code, start in zip(codes[1:], starts[1:]):
            new = (code >> bit) & 1
            if new != level:
                points.append(f"{start:.4e} {{vdd*{level}}} {start + edge:.4e} {{vdd*{new}}}")
                level = new
        lines.append(f"v{name}{bit} {name}{bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{name}{bit} {name}{bit}_source {name}{bit} {CODE_SOURCE_OHMS}")
    return lines


def clock_drivers(source_p, source_n, ck="ck", ckb="ckb"):
    """Two bench inverters on each phase, so the block sees real edges."""
    lines = []
    for index, (source, output) in enumerate(((source_p, ck), (source_n, ckb))):
        middle = f"{output}n"
        lines += [f"Ndriver_p{2 * index + 1} {middle} {source} vdd vdd pmos_lvt l=20n nfin=4",
                  f"Ndriver_n{2 * index + 1} {middle} {source} 0 0 nmos_lvt l=20n nfin=4",
                  f"Ndriver_p{2 * index + 2} {output} {middle} vdd vdd pmos_lvt l=20n nfin=4",
                  f"Ndriver_n{2 * index + 2} {output} {middle} 0 0 nmos_lvt l=20n nfin=4"]
    return lines


def clock_input_loads(output, users):
    """Copies of the clock input inverter of each sampler, DESER and divider on a deskew output.

    Each of those cells takes its clock on a 4/3-fin inverter and nothing else, so a copy with 2 fF on
    its output loads the clock as the cell does at a fraction of the devices.
    """
    lines = []
    for user in users:
        lines += [f"Nload_p_{output}_{user} {output}_{user} {output} vdd vdd pmos_lvt l=20n nfin=4",
                  f"Nload_n_{output}_{user} {output}_{user} {output} 0 0 nmos_lvt l=20n nfin=3",
                  f"Cload_{output}_{user} {output}_{user} 0 2f"]
    return lines


def carry_codes(width):
    """(before, after) codes of every bit's carry, first with every higher bit clear, then set."""
    full = (1 << width) - 1
    low = [((1 << bit) - 1, 1 << bit) for bit in range(1, width)]
    high = []
    for bit in reversed(range(1, width - 1)):
        upper = full & ~((1 << (bit + 1)) - 1)
        high.append((upper | ((1 << bit) - 1), upper | (1 << bit)))
    return low + high


def clock_receiver_input(gate_open, edge=20e-12):
    """The clock CTLE's output as CLKRX sees it, its bias and enable, and the clock gate opening at gate_open."""
    return ["* clock CTLE output, a near-sine through 50 ohm",
            "vclock_p clock_p 0 sin(0.25 0.1 4g 0 0 0)",
            "vclock_n clock_n 0 sin(0.25 -0.1 4g 0 0 0)",
            "rclock_p clock_p inp 50",
            "rclock_n clock_n inn 50",
            "cclock_p inp 0 2f",
            "cclock_n inn 0 2f",
            "",
            "* bias and enables",
            "iref ib 0 pwl(0 0 0.1n 0 0.12n {50u/rscale})",
            "vrx_en rx_en 0 pwl(0 0 0.1n 0 0.12n {vdd})",
            f"vgate_en gate_en 0 pwl(0 0 {gate_open:.4e} 0 {gate_open + edge:.4e} {{vdd}})",
            ""]


# offset bench: seeded samplers side by side, each with the clock, inputs and load of the lane's
OFFSET_PERIOD = 250e-12
OFFSET_FIRST = 200e-12
OFFSET_WARMUP = 2
TRIM_CODES = tuple(range(-15, 16))
TRIM_EDGE = 20e-12
# A code changes 75 ps before the rising clock edge that decides it, after the last decision has latched.
TRIM_LEAD = 75e-12
SAMPLER_SUPPLY_RAMP = "100p"
OFFSET_CLOCK_STAGE = """.subckt offset_clock_stage a y vdd vss
Nstage_p mid a vdd vdd pmos_lvt l=20n nfin=2
Nstage_n mid a vss vss nmos_lvt l=20n nfin=2
Nout_p y mid vdd vdd pmos_lvt l=20n nfin=6
Nout_n y mid vss vss nmos_lvt l=20n nfin=6
Cw_mid mid vss {0.15f*wire_scale}
.ends"""
TRANSMITTER_COMMON_MODE = 0.2
TRANSMITTER_OHMS = 50
# the second stage's load resistor in ermin_ctle
CTLE_LOAD = "{600*rscale}"
# Start the clock later with a CTLE a seed, because a CTLE started from zero settles within 4 ns at ss_cold.
CTLE_SETTLING = 4e-9
FEED_PATHS = ("load", "ctle")


class Feed:
    """How the seeds' inputs reach them: the common mode of the cal and ramp decks and the path from it.

    Path load, the bench's own, gives each seed its own resistor equal to the CTLE's load from an ideal
    source at the CTLE's output common mode, so one seed's kickback reaches no other. Path ctle gives each
    seed a CTLE of its own, its pads at the transmitter's common mode through 50 ohm without the
    termination, with cal high in the cal deck and low in the ramp deck, and takes the differential input
    in series with its outputs. It costs more than twice the CPU time, and at tt and ss_hot it trimmed
    every seed to the same code as the load path and left residuals within one 0.5 mV step of the ramp,
    although a CTLE's outputs show a lower impedance with cal high than with cal low.
    """

    def __init__(self, cal_common_mode, data_common_mode, path="load"):
        if path not in FEED_PATHS:
            raise ValueError(f"no feed path {path!r}, only {FEED_PATHS}")
        for name, value in (("cal", cal_common_mode), ("data", data_common_mode)):
            if not 0 < value < 0.7:
                raise ValueError(f"{name} common mode {value} V lies outside the supply")
        self.cal_common_mode = cal_common_mode
        self.data_common_mode = data_common_mode
        self.path = path

    @property
    def first(self):
        """Source time of the first clock edge."""
        return OFFSET_FIRST + (CTLE_SETTLING if self.path == "ctle" else 0.0)


def common_mode_deck(setup):
    """The data CTLE with its bias, termination and transmitter at operating points.

    With cal high the transmitter sends HS-0, so the deck shows both the common mode that calibration
    hands the samplers and how much of a full input the CTLE lets through then. With cal low both lines
    sit at the transmitter's common mode, as the samplers see it on data. The offset decks start from
    zero, where a CTLE would hold back the first decision by about 4 ns at ss_cold, so they take its
    common mode from this deck of the same corner.
    """
    return "\n".join([
        "* offset bench: the CTLE's output common mode with cal high and low",
        f".include {setup.header}",
        f".include {setup.netlist}",
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vcal cal 0 {vdd}",
        f"vtransmitter_p transmitter_p 0 {transmitter.HS_LOW}",
        f"vtransmitter_n transmitter_n 0 {transmitter.HS_HIGH}",
        f"rtransmitter_p transmitter_p padp {TRANSMITTER_OHMS}",
        f"rtransmitter_n transmitter_n padn {TRANSMITTER_OHMS}",
        "xbias en ib ib1 ib2 vdd 0 ermin_bias",
        "rib1 vdd ib1 5k",
        "rib2 vdd ib2 5k",
        "xterm padp padn en vdd 0 ermin_term",
        "xctle padp padn outp outn ib en cal vdd 0 ermin_ctle",
        ".control",
        "op",
        "let cal_common_mode_v = (v(outp) + v(outn))/2",
        "let cal_differential_mv = 1e3*(v(outp) - v(outn))",
        'echo "cal_common_mode_v = $&cal_common_mode_v"',
        'echo "cal_differential_mv = $&cal_differential_mv"',
        "alter vcal dc 0",
        f"alter vtransmitter_p dc {TRANSMITTER_COMMON_MODE}",
        f"alter vtransmitter_n dc {TRANSMITTER_COMMON_MODE}",
        "op",
        "let data_common_mode_v = (v(outp) + v(outn))/2",
        "let data_differential_mv = 1e3*(v(outp) - v(outn))",
        'echo "data_common_mode_v = $&data_common_mode_v"',
        'echo "data_differential_mv = $&data_differential_mv"',
        ".endc",
        ".end",
        ""])


def trim_levels(code):
    """Levels of trim4 to trim0 for a signed code, as the logic drives them: trim4 high for a positive code."""
    if code not in TRIM_CODES:
        raise ValueError(f"trim code {code} lies outside -15 to +15")
    return [int(code > 0)] + code_bits(abs(code), 4)


def seeded_samplers(sampler, seeds, sigma_one_fin=SIGMA_ONE_FIN):
    """One copy of the sampler text a seed, each device with a delvtrand from that seed alone, and its instance."""
    text = ""
    for seed in seeds:
        trims = " ".join(f"trim{bit}_{seed}" for bit in range(4, -1, -1))
        instance = f"xseed{seed} inp{seed} inn{seed} clk{seed} {trims} q{seed} qb{seed} vdd 0 ermin_sampler\n"
        text += with_mismatch(separate_copies(sampler + instance, "ermin_sampler"), np.random.default_rng(seed),
                              sigma_one_fin)
    return text


def offset_edges(count, first=OFFSET_FIRST):
    """Source times of the first count rising clock edges."""
    return [first + index * OFFSET_PERIOD for index in range(count)]


def cal_sequence():
    """Trim code at each clock edge of the cal deck: the warm-up at -15, every code upward, then every code downward.

    The sampler remembers its last decision by about one code, so a code is decided once after a 0
    (upward) and once after a 1 (downward).
    """
    return [TRIM_CODES[0]] * OFFSET_WARMUP + list(TRIM_CODES) + list(reversed(TRIM_CODES))


def offset_preamble(setup, title, samplers, first):
    lines = [title,
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {samplers}",
             "* Add a 10 GOhm shunt on every node, because without it the cold corners end in NaN.",
             ".options rshunt=1e10",
             ".option method=gear",
             OFFSET_CLOCK_STAGE,
             f"vsupply vdd 0 pwl(0 0 {SAMPLER_SUPPLY_RAMP} {{vdd}})",
             f"vclock clock_source 0 pulse(0 {{vdd}} {first:.6e} 15p 15p 110p {OFFSET_PERIOD:.6e})"]
    return lines


def feed_lines(feed, seeds, cal):
    """The seeds' inputs: the common mode of the deck plus half the differential diff on each side, by the feed's path."""
    if feed.path == "load":
        common_mode = feed.cal_common_mode if cal else feed.data_common_mode
        lines = [f"vcommon common 0 {common_mode:.6f}",
                 "einp inp_source common diff 0 0.5",
                 "einn inn_source common diff 0 -0.5"]
        for seed in seeds:
            lines += [f"rinp{seed} inp_source inp{seed} {CTLE_LOAD}",
                      f"rinn{seed} inn_source inn{seed} {CTLE_LOAD}"]
        return lines
    # Mirror one bias output into every seed's CTLE, since one bias feeds three CTLEs at most.
    lines = ["xbias vdd ibias ib1 ib2 vdd 0 ermin_bias",
             "rib1 vdd ib1 5k",
             "rib2 vdd ib2 5k",
             "vbias_meter ib_mirror ibias 0",
             "xctle_mirror pads pads mirrorp mirrorn ib_mirror vdd cal vdd 0 ermin_ctle",
             f"vcal cal 0 pwl(0 0 {SAMPLER_SUPPLY_RAMP} {{{int(cal)}*vdd}})",
             f"vtransmitter transmitter 0 {TRANSMITTER_COMMON_MODE}",
             f"rtransmitter transmitter pads {TRANSMITTER_OHMS}"]
    for seed in seeds:
        lines += [f"fbias{seed} ib{seed} 0 vbias_meter 1",
                  f"rtransmitter_p{seed} transmitter padp{seed} {TRANSMITTER_OHMS}",
                  f"rtransmitter_n{seed} transmitter padn{seed} {TRANSMITTER_OHMS}",
                  f"xctle{seed} padp{seed} padn{seed} outp{seed} outn{seed} ib{seed} vdd cal vdd 0 ermin_ctle",
                  f"einp{seed} inp{seed} outp{seed} diff 0 0.5",
                  f"einn{seed} inn{seed} outn{seed} diff 0 -0.5"]
    return lines


def sampler_surroundings(seed):
    """Clock stage, the DESER and divider clock inputs on it, the input wires and the DESER's first stage."""
    lines = [f"xclock{seed} clock_source clk{seed} vdd 0 offset_clock_stage",
             f"cw_clk{seed} clk{seed} 0 {{0.15f*wire_scale}}"]
    for user in ("deser", "divider"):
        lines += [f"N{user}_ck_p{seed} {user}_ckn{seed} clk{seed} vdd vdd pmos_lvt l=20n nfin=4",
                  f"N{user}_ck_n{seed} {user}_ckn{seed} clk{seed} 0 0 nmos_lvt l=20n nfin=3",
                  f"cw_{user}_ckn{seed} {user}_ckn{seed} 0 {{0.15f*wire_scale}}"]
    lines += [f"cw_inp{seed} inp{seed} 0 {{0.15f*wire_scale}}",
              f"cw_inn{seed} inn{seed} 0 {{0.15f*wire_scale}}",
              f"xload{seed} q{seed} captured{seed} vdd 0 0 vdd 0 ermin_deser_fall",
              f"cw_qb{seed} qb{seed} 0 {{0.15f*wire_scale}}"]
    return lines


def trim_sources(seed, changes):
    """Sources of one sampler's trim bits from (time, code) changes, the first at time 0."""
    lines = []
    for position in range(5):
        level = trim_levels(changes[0][1])[position]
        points = [f"0 {{{level}*vdd}}"]
        for time, code in changes[1:]:
            new = trim_levels(code)[position]
            if new != level:
                points.append(f"{time:.6e} {{{level}*vdd}} {time + TRIM_EDGE:.6e} {{{new}*vdd}}")
                level = new
        lines.append(f"vtrim{4 - position}_{seed} trim{4 - position}_{seed} 0 pwl({' '.join(points)})")
    return lines


def offset_vectors(seeds):
    return [f"v(clk{seeds[0]})", "v(diff)"] + [f"v(q{seed})" for seed in seeds]


def cal_deck(setup, samplers, seeds, feed):
    """Every seed's sampler with equal inputs at the CTLE's common mode with cal high, the trim stepped as
    cal_sequence, one clock edge a code.

    Each code is set after the sampler has latched the previous decision and decided at the next rising edge.
    """
    sequence = cal_sequence()
    edges = offset_edges(len(sequence), feed.first)
    changes = [(0.0, sequence[0])] + [(edge - TRIM_LEAD, code) for edge, code, previous
                                      in zip(edges[1:], sequence[1:], sequence) if code != previous]
    lines = offset_preamble(setup, "* offset bench: decisions over the trim codes, inputs as with cal high",
                            samplers, feed.first)
    lines.append("vdiff diff 0 0")
    lines += feed_lines(feed, seeds, cal=True)
    for seed in seeds:
        lines += sampler_surroundings(seed) + trim_sources(seed, changes)
    lines += control(edges[-1] + OFFSET_PERIOD, "2p", "cal.txt", offset_vectors(seeds))
    return "\n".join(lines)


def ramp_deck(setup, samplers, codes, ramp_mv, edges, feed, centre_mv=0.0):
    """Every seed's sampler at its own trim code, at the CTLE's common mode with cal low, under one differential ramp.

    The ramp holds at centre_mv - ramp_mv up to the first clock edge after the warm-up and rises
    linearly to centre_mv + ramp_mv at the last of the given number of edges.
    """
    seeds = list(codes)
    times = offset_edges(OFFSET_WARMUP + edges, feed.first)
    low, high = centre_mv - ramp_mv, centre_mv + ramp_mv
    lines = offset_preamble(setup, "* offset bench: residual offset from a ramp, inputs as with cal low", samplers,
                            feed.first)
    lines.append(f"vdiff diff 0 pwl(0 {low:g}m {times[OFFSET_WARMUP]:.6e} {low:g}m {times[-1]:.6e} {high:g}m)")
    lines += feed_lines(feed, seeds, cal=False)
    for seed in seeds:
        lines += sampler_surroundings(seed) + trim_sources(seed, [(0.0, codes[seed])])
    lines += control(times[-1] + OFFSET_PERIOD, "2p", "ramp.txt", offset_vectors(seeds))
    return "\n".join(lines)


# ctle bench: the data CTLE through the channel into its four samplers, clocked as in the lane

CTLE_CELLS = ["ermin_bias", "ermin_term", "ermin_ctle", "ermin_sampler", "ermin_deser"]
CTLE_SEED = 0x7F
PRBS7_PERIOD = 127
CTLE_FIRST_BIT = 125e-12
# Search the bit alignment here after the first bit leaves; the T line alone delays it 1.405 ns.
CTLE_ARRIVAL = (1.35e-9, 1.55e-9)
# Rising edge of the ckd source after the start of the bit that ckd samples, at the transmitter.
CTLE_CLOCK_LAG = 1.42e-9
CTLE_CLOCK_SHARPNESS = 6
# Against runs at 2.5 ps with chgtol 1e-17, the trapezoidal rule at 5 ps and the default charge tolerance
# left the eye height within 3.6 mV at tt, at ss_hot with fast passives and at ff_hot, the width within one
# phase (1/64 UI) and the common mode within 0.1 mV. Moving the step by 2% moved the height by up to 9.5 mV
# (ff_hot). The alignment adds its own spread: the data samplers' kickback notches the eye centre, so
# measure.align finds two near-equal peaks 12 ps apart and may take either, which moved the converged
# height at tt by 5.8 mV between this deck and the first period of a two-period one. A 10 ps step took
# 30% fewer Newton iterations at tt but stopped with "timestep too small" at ff_cold with slow passives
# (design note "Ctle bench stopped with a collapsed time step").
CTLE_ACCURACY = {"method": "trap", "max_step": "5p", "options": ""}
# the bias's other outputs, each a resistor as in the block deck
BIAS_LOAD_OHMS = 5000
# clock net: its sampler, its rising edge after ckd's in clock periods, and its other clock inputs in the lane
CTLE_CLOCKS = {"ckd": ("sde", 0.0, ("deser", "divider")),
               "ckdb": ("sdo", 0.5, ("deser", "dummy")),
               "cke": ("see", -0.25, ("deser",)),
               "ckeb": ("seo", 0.25, ("deser",))}
CTLE_VECTORS = ["v(sp)", "v(sn)"] + [f"v({net})" for net in CTLE_CLOCKS]


class CtleTimeline:
    """Bit times of the ctle deck: settling bits, then one whole PRBS7 period that the eye is read over.

    The deck needs no settling bits: in runs of two periods at 2.5 ps with chgtol 1e-17, the eye of the
    second period, read with the same alignment, lay within 1.1 mV and one phase of the first at tt and at
    ss_hot with fast passives, and the common mode within 0.1 mV.
    """

    def __init__(self, bitrate, settle_bits=0):
        self.ui = 1.0 / bitrate
        self.settle_bits = settle_bits
        self.bits = prbs7(settle_bits + PRBS7_PERIOD, CTLE_SEED)
        self.first = CTLE_FIRST_BIT
        self.arrival = (self.first + CTLE_ARRIVAL[0], self.first + CTLE_ARRIVAL[1])
        self.stop = self.arrival[1] + len(self.bits) * self.ui

    @property
    def measured(self):
        return self.bits[self.settle_bits:]

    def points(self):
        """(time, vp, vn) of the transmitter, from the pattern's mean until the first bit.

        The channel's slow branches start at the mean of the bits, so the first bits arrive settled.
        """
        middle = ((transmitter.HS_HIGH + transmitter.HS_LOW) / 2,) * 2
        steps = [(0.0, middle, transmitter.HS_EDGE)]
        steps += [(self.first + index * self.ui, transmitter.hs_levels(bit), transmitter.HS_EDGE)
                  for index, bit in enumerate(self.bits)]
        return transmitter.ramps(steps, 0.0, self.stop)


def sampler_clock_lines(timeline):
    """Each sampling clock from a breakpoint-free source through a copy of the deskew's output stage.

    A pulse source's corners restart the step at every edge, which took the deck from 1,776 to 3,396 time
    points at a 10 ps step, so the source is a sharpened sine. Each clock starts low as the first bit
    arrives, because samplers clocked on the idle line's zero input regenerate from balance, which took a
    sixth of the deck's Newton iterations at tt and a 10 ps step.
    """
    period = 2 * timeline.ui
    omega = 2 * math.pi / period
    lines = []
    for net, (_, share, users) in CTLE_CLOCKS.items():
        rise = timeline.first + CTLE_CLOCK_LAG + share * period
        low = timeline.arrival[0] + (rise - period / 4 - timeline.arrival[0]) % period
        lines += [f"Bclock_{net} clock_{net} 0 v = u(time - {low:.6e}) * {{vdd}} * (0.5 + 0.5 * tanh("
                  f"{CTLE_CLOCK_SHARPNESS} * sin({omega:.8e} * (time - {rise:.6e}))))",
                  f"xstage_{net} clock_{net} {net} vdd 0 offset_clock_stage"]
        for user in users:
            lines += [f"N{user}_ck_p_{net} {net}_{user} {net} vdd vdd pmos_lvt l=20n nfin=4",
                      f"N{user}_ck_n_{net} {net}_{user} {net} 0 0 nmos_lvt l=20n nfin=3"]
    return lines


def sampler_lines():
    """The four samplers at trim code 0, each q on a DESER capture flop held open, as the offset decks load it."""
    lines = []
    for net, (sampler, _, _) in CTLE_CLOCKS.items():
        q = f"q{sampler[1:]}"
        lines += [f"x{sampler} sp sn {net} 0 0 0 0 0 {q} {q}b vdd 0 ermin_sampler",
                  f"xcapture_{q} {q} captured_{q} vdd 0 0 vdd 0 ermin_deser_fall"]
    return lines


def ctle_wire_nets():
    """Every net of the deck that the lane or its cells carry a wire load on."""
    nets = ["sp", "sn", "ibd", "ibc", "ibr"]
    for net, (sampler, _, users) in CTLE_CLOCKS.items():
        q = f"q{sampler[1:]}"
        nets += [net, q, f"{q}b", f"captured_{q}"] + [f"{net}_{user}" for user in users]
    return nets


def ctle_deck(setup, timeline, accuracy=CTLE_ACCURACY, data_file="ctle.txt"):
    lines = ["* ctle bench: data CTLE through the channel into its four clocked samplers",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {ROOT / 'channel' / 'ermin_channel.sp'}",
             "* Add a 10 GOhm shunt on every node, because without it the operating point fails at ss_cold and ff_cold.",
             ".options rshunt=1e10",
             "* Keep Sparse, because KLU took 1,300 to 2,900 Newton iterations on the operating point against 280 to 380.",
             f".option method={accuracy['method']}{accuracy['options']}",
             OFFSET_CLOCK_STAGE,
             "vsupply vdd 0 {vdd}"]
    lines += transmitter.source_lines("txd", "txdp", "txdn", timeline.points())
    lines += ["xchannel txdp txdn dp dn ermin_channel",
              "xbias en ibd ibc ibr vdd 0 ermin_bias",
              "xterm dp dn en vdd 0 ermin_term",
              "xctle dp dn sp sn ibd en cal vdd 0 ermin_ctle",
              f"rload_ibc vdd ibc {BIAS_LOAD_OHMS}",
              f"rload_ibr vdd ibr {BIAS_LOAD_OHMS}"]
    lines += static_lines("en", "{vdd}") + static_lines("cal", 0)
    lines += sampler_clock_lines(timeline) + sampler_lines()
    lines += [f"cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ctle_wire_nets()]
    lines += [".save " + " ".join(CTLE_VECTORS), f".tran 1p {timeline.stop:.6e} 0 {accuracy['max_step']}",
              ".control", "run", COUNTS, "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data_file} " + " ".join(CTLE_VECTORS), ".endc", ".end", ""]
    return "\n".join(lines)
