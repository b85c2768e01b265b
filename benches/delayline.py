"""Delay line bench: every carry of both taps on the line alone or through the tap gates and deskews, and phase skew over seeds.

The sign-off deck drives both taps of the delay line from bench inverters on a running 4 GHz clock into
the lane's two tap gates, open, with the lane's wire loads. Both taps step through their carries side by
side, one code pair a segment, and the rising edge of each phase launched a period or more after each
code change is timed at the line's four outputs. The path deck runs the same codes through both tap gates
and both deskews (code 32, phase trims 16) into the lane's clock loads and times ckd, ckdb, cke and ckeb.
The seed decks run the clock path from CLKRX with threshold mismatch on every device and time both phase
pairs at nominal trims and at both trim extremes.

Run: python3 benches/delayline.py --corner CORNER --folder DIR [--deck path] [--seeds 1 2] [--wire-scale 2]
     python3 benches/delayline.py --corner CORNER --folder DIR --check-accuracy
     python3 benches/delayline.py --corner CORNER --folder DIR --no-carries --seeds 1 2 [--workers N]
     python3 benches/delayline.py --corner CORNER --folder DIR --sweep taps|deskews [--workers N]
Under sign-off it takes its corner, header and cells from the SIGNOFF_ variables.
"""

import argparse
import csv
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "blocks"))
import spice  # noqa: E402
from decks import (CLOCK_USERS, DESKEW_MID, PHASE_TRIM_MID, Setup, bus, carry_codes,  # noqa: E402
                   clock_drivers, clock_input_loads, clock_receiver_input, code_sources)
from delays import code_steps, phase_skew, running_delays  # noqa: E402
from measure import read_waveforms  # noqa: E402
from mismatch import own_copies, with_mismatch  # noqa: E402
import phase_skew as skew_deck  # noqa: E402

DATA_BITS = 10
EDGE_BITS = 9
DESKEW_BITS = 6
TRIM_BITS = 5
PERIOD = 250e-12
EDGE = 20e-12
LEAD = 0.1e-9
# The line fills from empty in the first segment, whose delay settles only after about six edges.
FIRST_PERIODS = 8
SETTLE_PERIODS = 3
MARGIN = 60e-12
OUTPUTS = {"ckd": "ck", "ckdb": "ckb", "cke": "ck", "ckeb": "ckb"}
LINE_OUTPUTS = {"ckd": "ckd0", "ckdb": "ckdb0", "cke": "cke0", "ckeb": "ckeb0"}
PATH_TAPS = {output: (source, output, LINE_OUTPUTS[output]) for output, source in OUTPUTS.items()}
LINE_TAPS = {output: (source, LINE_OUTPUTS[output], LINE_OUTPUTS[output]) for output, source in OUTPUTS.items()}
# Upper bounds of the line's delay at code 0 and at full code (s): the delay to ckd in the first tt and
# ss_hot runs less 150 ps for the tap gate and deskew, plus 5%, ss_cold taken as ss_hot and the fast
# corners as 0.87 of tt. The run fails when a measured edge had not left the line at the next code change.
LINE_BOUNDS = {"tt": (0.78e-9, 1.16e-9), "ss_cold": (0.98e-9, 1.39e-9), "ss_hot": (0.98e-9, 1.39e-9),
               "ff_cold": (0.68e-9, 1.01e-9), "ff_hot": (0.68e-9, 1.01e-9)}
# Upper bounds of the line's own delay at code 0 and at full code (s), 4% over the line-alone runs of every
# corner, and the share of it that each unit of wire_scale above 1 adds: doubled wire loads lengthened
# the line by 8% at code 0 and 5% at full code at ss_cold and ss_hot (doc/notes/delayline_signoff_deck.rst).
LINE_ALONE_BOUNDS = {"tt": (0.435e-9, 0.805e-9), "ss_cold": (0.530e-9, 0.910e-9), "ss_hot": (0.575e-9, 0.980e-9),
                     "ff_cold": (0.340e-9, 0.700e-9), "ff_hot": (0.370e-9, 0.750e-9)}
WIRE_DELAY_SHARE = 0.08
# The line-alone deck times its first edge two periods after each code change. One period after the data
# tap's 767 to 768 carry at ff_cold the ck edge still lay 0.24 ps from its settled delay, and two periods
# after it 0.024 ps (doc/notes/delayline_signoff_deck.rst).
LINE_SETTLE_PERIODS = 2
LINE_MARGIN = 20e-12
# Upper bound of the two tap gates' and deskews' delay at any deskew code (s), which the run adds after
# the last segment so that its edges reach the outputs
AFTER_LINE = 0.5e-9
ACCURACY = {"bench": {"method": "gear", "max_step": "1.5p", "options": ""},
            "trap": {"method": "trap", "max_step": "1p", "options": ""},
            "converged": {"method": "gear", "max_step": "0.5p", "options": " chgtol=1e-16"}}
# The sign-off deck's accuracy at each corner, each checked against the same deck run to convergence
# (doc/notes/delayline_signoff_deck.rst). The fast corners' edges are the sharpest, and Gear at 1.5 ps left
# their thinnest steps up to 0.10 ps off, where the trapezoidal rule at 1 ps kept every step within 0.016.
SIGNOFF_ACCURACY = {"tt": "bench", "ss_cold": "bench", "ss_hot": "bench", "ff_cold": "trap", "ff_hot": "trap"}
TRIMS = ((PHASE_TRIM_MID, PHASE_TRIM_MID), (0, 31), (31, 0))
PATH_CELLS = ("ermin_clkrx", "ermin_clkgate", "ermin_delayline", "ermin_deskew")
TAP_NETS = ("ckd0", "ckdb0", "cke0", "ckeb0", "ckd1", "ckdb1", "cke1", "ckeb1", "ckd", "ckdb", "cke", "ckeb")


def carry_sequence():
    """Code lists of both taps, one entry a segment, and each tap's adjacent-code pairs of indices.

    Each list runs from 0 through its carries in rising order to the full code, so neighbouring
    entries one code apart (0 and 1, 3 and 4, ..., full less one and full) are steps too. The shorter
    edge list holds its full code to the end.
    """
    lists, steps = [], []
    for width in (DATA_BITS, EDGE_BITS):
        codes = [0] + [code for pair in carry_codes(width) for code in pair] + [(1 << width) - 1]
        steps.append([(index, index + 1) for index in range(len(codes) - 1)
                      if codes[index + 1] - codes[index] == 1])
        lists.append(codes)
    length = max(len(codes) for codes in lists)
    lists = [codes + [codes[-1]] * (length - len(codes)) for codes in lists]
    return lists[0], lists[1], steps[0], steps[1]


def bound_between(bounds, data, edge):
    """A delay bound linear in the larger of the two taps' code fractions, from its (lowest, highest) codes."""
    shortest, longest = bounds
    fraction = max(data / ((1 << DATA_BITS) - 1), edge / ((1 << EDGE_BITS) - 1))
    return shortest + (longest - shortest) * fraction


def line_bound(corner, data, edge):
    """Upper bound of the line's delay through the tap gates and deskews."""
    return bound_between(LINE_BOUNDS[corner], data, edge)


def schedule(bounds, settle=SETTLE_PERIODS, margin=MARGIN, either_phase=False):
    """(change, launch, end) of each segment, its launch on the clock's rising-edge grid LEAD + n PERIOD.

    Segment i's codes change at its start, and its first measured rising edge is launched settle periods
    later, the other phase's half a period after it. With either_phase that first edge may be ckb's,
    on the grid LEAD + (n + 1/2) PERIOD, which saves a quarter period a segment on average. The segment
    ends once the later edge has passed the block whose code changes, within bounds[i] of its launch.
    """
    grid = PERIOD / 2 if either_phase else PERIOD
    segments = []
    change = 0.0
    for index, bound in enumerate(bounds):
        earliest = LEAD + FIRST_PERIODS * PERIOD if index == 0 else change + settle * PERIOD
        launch = LEAD + math.ceil((earliest - LEAD) / grid - 1e-9) * grid
        end = launch + PERIOD / 2 + bound + margin
        segments.append((change, launch, end))
        change = end
    return segments


def phase_launch(launch, source):
    """The first rising edge of ck or ckb at or after a segment's launch."""
    offset = 0.0 if source == "ck" else PERIOD / 2
    return LEAD + offset + math.ceil((launch - LEAD - offset) / PERIOD - 1e-9) * PERIOD


def static_lines(name, level):
    return [f"v{name} {name}_source 0 {level}", f"r{name} {name}_source {name} 100"]


def tap_lines(deskews=(DESKEW_MID, DESKEW_MID), trims=(PHASE_TRIM_MID,) * 4, starts=(0.0,)):
    """Both tap gates, open, and both deskews with their loads and the lane's wire loads.

    Each sampler, DESER and divider takes its clock on one inverter, so copies of those inverters
    (decks.clock_input_loads) load the deskews as in the lane for about a tenth of the devices.
    deskews and trims hold one code list for each deskew and trim bus, set from starts.
    """
    data_deskew, edge_deskew = ([code] if isinstance(code, int) else list(code) for code in deskews)
    lines = ["", "* tap gates, open"]
    lines += static_lines("dtap_en", "{vdd}") + static_lines("etap_en", "{vdd}")
    lines += ["", "* deskew codes and phase trims"]
    for name, codes in (("dskd", data_deskew), ("dske", edge_deskew)):
        lines += code_sources(name, DESKEW_BITS, codes, list(starts[:len(codes)]), EDGE)
    for name, code in zip(("ptde", "ptdo", "ptee", "pteo"), trims):
        codes = [code] if isinstance(code, int) else list(code)
        lines += code_sources(name, TRIM_BITS, codes, list(starts[:len(codes)]), EDGE)
    lines += ["",
              "xdgate ckd0 ckdb0 dtap_en ckd1 ckdb1 vdd 0 ermin_clkgate",
              "xegate cke0 ckeb0 etap_en cke1 ckeb1 vdd 0 ermin_clkgate",
              f"xdskd ckd1 ckdb1 {' '.join(bus('dskd', 5))} {' '.join(bus('ptde', 4))} "
              f"{' '.join(bus('ptdo', 4))} ckd ckdb vdd 0 ermin_deskew",
              f"xdske cke1 ckeb1 {' '.join(bus('dske', 5))} {' '.join(bus('ptee', 4))} "
              f"{' '.join(bus('pteo', 4))} cke ckeb vdd 0 ermin_deskew",
              "",
              "* clock inputs of the samplers, DESERs and divider"]
    for output, users in CLOCK_USERS.items():
        lines += clock_input_loads(output, users)
    lines += ["", "* wire loads"]
    lines += [f"Cwire_{net} {net} 0 {{0.15f*wire_scale}}" for net in TAP_NETS]
    return lines


def control(stop, accuracy, vectors):
    return ["",
            "* Add 1 GOhm from every node to ground, as in the carry block deck, for the ff_cold operating point.",
            f".option method={accuracy['method']} rshunt=1e9{accuracy['options']}",
            "",
            ".control",
            "save " + " ".join(vectors),
            f"tran 1p {stop:.4e} 0 {accuracy['max_step']}",
            "rusage all",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata waves.txt " + " ".join(f"v({vector})" for vector in vectors),
            ".endc",
            ".end"]


def clocked_line(title, data_codes, edge_codes, starts):
    """The line on a running clock from bench inverters, its codes set from starts."""
    lines = [title,
             "vdd vdd 0 {vdd}",
             "",
             "* clock drivers",
             f"vsource_p source_p 0 pulse(0 {{vdd}} {LEAD - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} "
             f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
             f"vsource_n source_n 0 pulse({{vdd}} 0 {LEAD - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} "
             f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"]
    lines += clock_drivers("source_p", "source_n")
    lines += ["", "* line codes through the logic output resistance"]
    lines += code_sources("coded", DATA_BITS, data_codes, starts, EDGE)
    lines += code_sources("codee", EDGE_BITS, edge_codes, starts, EDGE)
    return lines + ["",
                    f"xline ck ckb {' '.join(bus('coded', 9))} {' '.join(bus('codee', 8))} "
                    "ckd0 ckdb0 cke0 ckeb0 vdd 0 ermin_delayline",
                    "Cwire_ck ck 0 {0.15f*wire_scale}",
                    "Cwire_ckb ckb 0 {0.15f*wire_scale}"]


def line_deck(data_codes, edge_codes, segments, accuracy, deskews=(DESKEW_MID, DESKEW_MID)):
    """Both taps on a running clock, codes changed at each segment's start."""
    starts = [change for change, _, _ in segments]
    stop = segments[-1][2] + AFTER_LINE
    lines = clocked_line("ermin delay line: both taps through their tap gates and deskews on a running clock",
                         data_codes, edge_codes, starts)
    lines += tap_lines(deskews, starts=starts)
    lines += control(stop, accuracy, ["ck", "ckb", *OUTPUTS, *LINE_OUTPUTS.values()])
    return "\n".join(lines) + "\n"


def line_alone_deck(data_codes, edge_codes, segments, accuracy):
    """Both taps on a running clock into the lane's tap gates, open, codes changed at each segment's start."""
    starts = [change for change, _, _ in segments]
    stop = segments[-1][2]
    lines = clocked_line("ermin delay line: both taps into the tap gates on a running clock",
                         data_codes, edge_codes, starts)
    lines += ["", "* tap gates, open, as in the lane"]
    lines += static_lines("dtap_en", "{vdd}") + static_lines("etap_en", "{vdd}")
    lines += ["xdgate ckd0 ckdb0 dtap_en ckd1 ckdb1 vdd 0 ermin_clkgate",
              "xegate cke0 ckeb0 etap_en cke1 ckeb1 vdd 0 ermin_clkgate",
              "", "* wire loads"]
    lines += [f"Cwire_{net} {net} 0 {{0.15f*wire_scale}}" for net in TAP_NETS[:8]]
    lines += control(stop, accuracy, ["ck", "ckb", *LINE_OUTPUTS.values()])
    return "\n".join(lines) + "\n"


def output_delays(waves, segments, supply, longest, taps=None):
    """Delay of each segment's measured edge at each output (ps), from ck or ckb at the line's input.

    taps maps each output to its source phase, the node timed and the line's own output node. Each
    measured edge must have left the line before the next segment's codes change.
    """
    taps = taps or PATH_TAPS
    nodes = sorted({node for source, timed, line in taps.values() for node in (source, timed, line)})
    table = read_waveforms(waves, [f"v({name})" for name in nodes])
    changes = np.array([change for change, _, _ in segments[1:]] + [np.inf])
    delays = {}
    for output, (source, timed, line) in taps.items():
        launches = np.array([phase_launch(launch, source) for _, launch, _ in segments])
        exits = launches + running_delays(table["time"], table[f"v({source})"], table[f"v({line})"],
                                          supply / 2, launches, PERIOD, longest)
        late = np.flatnonzero(exits >= changes)
        if late.size:
            raise ValueError(f"the edge measured at {output} in segment {late[0]} was still in the line "
                             f"when the codes changed; the line bounds are too short")
        delays[output] = running_delays(table["time"], table[f"v({source})"], table[f"v({timed})"],
                                        supply / 2, launches, PERIOD, longest) * 1e12
    return delays


def carry_figures(delays, data_codes, edge_codes, data_steps, edge_steps, widths=(DATA_BITS, EDGE_BITS)):
    """Range, largest and smallest step of each output, with the codes of each step, and the bench's figures."""
    figures, places = {}, {}
    for output, values in delays.items():
        codes, steps = (data_codes, data_steps) if output.startswith("ckd") else (edge_codes, edge_steps)
        full = (1 << widths[0 if output.startswith("ckd") else 1]) - 1
        if codes[0] != 0 or full not in codes:
            raise ValueError(f"the codes of {output} do not hold 0 and {full}")
        found = code_steps(values, steps)
        labels = [f"{codes[before]} to {codes[after]}" for before, after in steps]
        largest, smallest = int(np.argmax(found)), int(np.argmin(found))
        figures[f"{output}_range_ps"] = values[codes.index(full)] - values[0]
        figures[f"{output}_max_step_ps"] = found[largest]
        figures[f"{output}_min_step_ps"] = found[smallest]
        places[output] = (labels[largest], labels[smallest])
    outputs = list(delays)
    figures["range_ps"] = min(figures[f"{output}_range_ps"] for output in outputs)
    figures["max_step_ps"] = max(figures[f"{output}_max_step_ps"] for output in outputs)
    figures["min_step_ps"] = min(figures[f"{output}_min_step_ps"] for output in outputs)
    return figures, places


def seed_deck(trims, accuracy):
    """The clock path from CLKRX through the line at codes 256 and 128 into both deskews, trims stepped."""
    starts = skew_deck.segment_starts(len(trims))
    stop = skew_deck.FIRST_SEGMENT + len(trims) * skew_deck.SEGMENT + PERIOD
    even = [ck for ck, _ in trims]
    odd = [ckb for _, ckb in trims]
    lines = ["ermin clock path: phase skew of both taps at nominal and extreme trims",
             "vdd vdd 0 {vdd}", ""]
    lines += clock_receiver_input(skew_deck.GATE_OPEN, EDGE)
    lines += ["* line codes through the logic output resistance"]
    lines += code_sources("coded", DATA_BITS, [skew_deck.DATA_CODE], [0.0], EDGE)
    lines += code_sources("codee", EDGE_BITS, [skew_deck.EDGE_CODE], [0.0], EDGE)
    lines += ["", "* clock path, each instance with its own mismatch", "{path}",
              "Cwire_ck ck 0 {0.15f*wire_scale}",
              "Cwire_ckb ckb 0 {0.15f*wire_scale}",
              "Cwire_gck gck 0 {0.15f*wire_scale}",
              "Cwire_gckb gckb 0 {0.15f*wire_scale}"]
    lines += [line for line in tap_lines(trims=(even, odd, even, odd), starts=starts)
              if not line.startswith(("xdgate", "xegate", "xdskd", "xdske"))]
    lines += control(stop, accuracy, list(OUTPUTS))
    return "\n".join(lines) + "\n"


def path_instances():
    return ["xrx inp inn ib rx_en ck ckb vdd 0 ermin_clkrx",
            "xgate ck ckb gate_en gck gckb vdd 0 ermin_clkgate",
            f"xline gck gckb {' '.join(bus('coded', 9))} {' '.join(bus('codee', 8))} "
            "ckd0 ckdb0 cke0 ckeb0 vdd 0 ermin_delayline"] + [
        line for line in tap_lines() if line.startswith(("xdgate", "xegate", "xdskd", "xdske"))]


def seed_skews(waves, count, supply):
    """Skew of each segment at the data pair and the edge pair (ps)."""
    table = read_waveforms(waves, [f"v({name})" for name in OUTPUTS])
    skews = {}
    for pair, (even, odd) in {"data": ("ckd", "ckdb"), "edge": ("cke", "ckeb")}.items():
        skews[pair] = np.array([phase_skew(table["time"], table[f"v({even})"], table[f"v({odd})"],
                                           supply / 2, *skew_deck.window(index), PERIOD / 2)
                                for index in range(count)]) * 1e12
    return skews


def trim_cover(skews):
    """Whether the trim extremes bring the skew to either side of zero: (nominal, high, low, covered).

    skews holds the skew at the nominal trims, then at trims (0, 31), which makes the odd phase latest,
    then at (31, 0). A skew that does not fall from the first extreme through nominal to the second
    is no trim response and fails.
    """
    nominal, high, low = (float(value) for value in skews)
    if not high > nominal > low:
        raise ValueError(f"skews {high:.4g}, {nominal:.4g}, {low:.4g} ps do not fall from trims (0, 31) "
                         "through nominal to (31, 0)")
    return nominal, high, low, low <= 0 <= high


def netlist_text(path, depth=0):
    """A netlist with its .include lines replaced by the files they name."""
    if depth > 5:
        raise ValueError(f"includes nest too deep at {path}")
    path = Path(path)

    def expand(match):
        name = match.group(1).strip("\"'")
        target = Path(name) if Path(name).is_absolute() else path.parent / name
        return netlist_text(target, depth + 1)
    return re.sub(r"(?mi)^\.include\s+(\S+)\s*$", expand, path.read_text())


def run_deck(text, folder, name):
    folder = spice.prepare(folder)
    (folder / name).write_text(text)
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    log = spice.run(folder / name, folder, timeout=7200)
    return waves, spice.counts(log, name)


def header(setup):
    return f".include {setup.header}\n"


def line_alone_bound(setup, data, edge):
    """Upper bound of the line's own delay at a code pair, linear in the wire scale."""
    return bound_between(LINE_ALONE_BOUNDS[setup.corner], data, edge) * (1 + WIRE_DELAY_SHARE * (setup.wire_scale - 1))


def carry_plan(setup, deck):
    """The carry sequence, its segments, the deck writer, the timed outputs and the longest edge delay."""
    data_codes, edge_codes, data_steps, edge_steps = carry_sequence()
    if deck == "line":
        bounds = [line_alone_bound(setup, data, edge) for data, edge in zip(data_codes, edge_codes)]
        segments = schedule(bounds, settle=LINE_SETTLE_PERIODS, margin=LINE_MARGIN, either_phase=True)
        write, taps, longest = line_alone_deck, LINE_TAPS, max(bounds) + PERIOD
    else:
        bounds = [line_bound(setup.corner, data, edge) for data, edge in zip(data_codes, edge_codes)]
        segments = schedule(bounds)
        write, taps, longest = line_deck, PATH_TAPS, LINE_BOUNDS[setup.corner][1] + AFTER_LINE
    return (data_codes, edge_codes, data_steps, edge_steps), segments, write, taps, longest


def run_carries(setup, accuracy, deck="line", folder="carries"):
    """Every carry of both taps: the figures, where each output's largest and smallest step lie, counts and delays."""
    (data_codes, edge_codes, data_steps, edge_steps), segments, write, taps, longest = carry_plan(setup, deck)
    title, _, body = write(data_codes, edge_codes, segments, accuracy).partition("\n")
    text = f"{title}\n{header(setup)}.include {setup.netlist}\n{body}"
    waves, counts = run_deck(text, setup.folder / folder, "carries.sp")
    delays = output_delays(waves, segments, setup.vdd, longest, taps)
    figures, places = carry_figures(delays, data_codes, edge_codes, data_steps, edge_steps)
    return figures, places, counts, delays


def step_agreement(ours, converged, data_codes, edge_codes, data_steps, edge_steps, thinnest=3):
    """Each output's thinnest steps and largest step in our run beside the converged run's steps of the same codes.

    Rows of (output, codes, our step, converged step, difference) in ps. Both runs must hold the same
    outputs and segments.
    """
    if set(ours) != set(converged) or not ours:
        raise ValueError("the two runs do not hold the same outputs")
    rows = []
    for output in ours:
        if len(ours[output]) != len(converged[output]):
            raise ValueError(f"the two runs hold different segments at {output}")
        codes, steps = (data_codes, data_steps) if output.startswith("ckd") else (edge_codes, edge_steps)
        mine, theirs = code_steps(ours[output], steps), code_steps(converged[output], steps)
        order = list(np.argsort(mine, kind="stable")[:thinnest]) + [int(np.argmax(mine))]
        for index in order:
            before, after = steps[index]
            rows.append((output, f"{codes[before]} to {codes[after]}", float(mine[index]), float(theirs[index]),
                         float(mine[index] - theirs[index])))
    return rows


def accuracy_check(setup, accuracy):
    """The line-alone carry deck at our accuracy and run to convergence side by side, its steps compared."""
    runs = ((accuracy, "carries"), (ACCURACY["converged"], "carries_converged"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda run: run_carries(setup, run[0], "line", run[1]), runs))
    codes = carry_sequence()
    rows = step_agreement(results[0][3], results[1][3], *codes)
    table = setup.folder / f"accuracy_{setup.corner}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["output", "codes", "step_ps", "converged_step_ps", "difference_ps"])
        for output, label, mine, theirs, difference in rows:
            writer.writerow([output, label, f"{mine:.4f}", f"{theirs:.4f}", f"{difference:+.4f}"])
            print(f"* {output} {label}: {mine:.4f} ps against {theirs:.4f} ps converged, {difference:+.4f}")
    for (_, _, counts, _), (_, folder) in zip(results, runs):
        print(f"* {folder}: {counts['time_points']} time points, {counts['newton_iterations']} Newton iterations")
    print(f"* table in {table}")
    print(f"accuracy_worst_ps = {max(abs(row[4]) for row in rows):.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def run_seed(setup, seed, accuracy):
    instances = path_instances()
    copies, top = own_copies(netlist_text(setup.netlist), instances)
    text = seed_deck(TRIMS, accuracy).replace("{path}", "\n".join(top))
    title, _, body = text.partition("\n")
    folder = setup.folder / f"seed{seed}"
    spice.prepare(folder)
    (folder / "path.spice").write_text(with_mismatch(copies, np.random.default_rng(seed)))
    text = f"{title}\n{header(setup)}.include path.spice\n{body}"
    waves, counts = run_deck(text, folder, "seed.sp")
    skews = seed_skews(waves, len(TRIMS), setup.vdd)
    return {pair: trim_cover(values) for pair, values in skews.items()}, counts


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench(setup, seeds, accuracy, deck):
    figures, places, counts, _ = run_carries(setup, accuracy, deck)
    print(f"* carries: {counts['time_points']} time points, {counts['newton_iterations']} Newton iterations, "
          f"{cpu_seconds():.1f} CPU s")
    for output, (largest, smallest) in places.items():
        print(f"* {output}: largest step {largest}, smallest step {smallest}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"carries_cpu_s = {cpu_seconds():.1f}")

    worst, covered = 0.0, True
    for seed in seeds:
        results, counts = run_seed(setup, seed, accuracy)
        print(f"* seed {seed}: {counts['time_points']} time points, {counts['newton_iterations']} Newton iterations")
        for pair, (nominal, high, low, cover) in results.items():
            print(f"seed{seed}_{pair}_skew_ps = {nominal:.4g}")
            print(f"seed{seed}_{pair}_skew_trim_low_ps = {low:.4g}")
            print(f"seed{seed}_{pair}_skew_trim_high_ps = {high:.4g}")
            worst = max(worst, abs(nominal))
            if not cover:
                covered = False
                print(f"* seed {seed} {pair} pair: skew {nominal:.3f} ps, trims reach only {low:.3f} to {high:.3f} ps")
    if seeds:
        print(f"phase_skew_worst_ps = {worst:.4g}")
        print(f"trims_cover = {int(covered)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def sweep_chunks(kind, corner):
    """Code lists and bounds of each sweep deck: every code of both taps, or of both deskews.

    The tap sweep runs each tap up its codes in chunks of 64, the edge tap holding full code once done.
    The deskew sweep holds the line at code 0 and steps both deskews together.
    """
    if kind == "taps":
        chunks = []
        for first in range(0, 1 << DATA_BITS, 64):
            data = list(range(first, first + 64))
            edge = [min(code, (1 << EDGE_BITS) - 1) for code in data]
            chunks.append((data, edge, [DESKEW_MID] * 64))
        return chunks
    if kind == "deskews":
        codes = list(range(1 << DESKEW_BITS))
        return [([0] * len(codes), [0] * len(codes), codes)]
    raise ValueError(f"no sweep {kind}")


def sweep_one(setup, kind, index, data, edge, deskew, accuracy):
    if kind == "taps":
        bounds = [line_bound(setup.corner, a, b) for a, b in zip(data, edge)]
        segments = schedule(bounds)
        deskews = (DESKEW_MID, DESKEW_MID)
    else:
        bounds = [LINE_BOUNDS[setup.corner][0] + AFTER_LINE] * len(deskew)
        segments = schedule(bounds)
        deskews = (deskew, deskew)
    title, _, body = line_deck(data, edge, segments, accuracy, deskews).partition("\n")
    text = f"{title}\n{header(setup)}.include {setup.netlist}\n{body}"
    waves, counts = run_deck(text, setup.folder / f"{kind}{index}", "sweep.sp")
    return output_delays(waves, segments, setup.vdd, LINE_BOUNDS[setup.corner][1] + AFTER_LINE), counts


def sweep(setup, kind, workers, accuracy):
    chunks = sweep_chunks(kind, setup.corner)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda item: sweep_one(setup, kind, item[0], *item[1], accuracy),
                                enumerate(chunks)))
    table = setup.folder / f"{kind}_{setup.corner}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coded", "codee", "deskew", *(f"{output}_ps" for output in OUTPUTS)])
        for (data, edge, deskew), (delays, _) in zip(chunks, results):
            for index in range(len(data)):
                writer.writerow([data[index], edge[index], deskew[index],
                                 *(f"{delays[output][index]:.3f}" for output in OUTPUTS)])
    print(f"* table in {table}")
    print(f"time_points = {sum(counts['time_points'] for _, counts in results)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--deck", choices=("line", "path"), default="line")
    parser.add_argument("--seeds", type=int, nargs="*", default=[])
    parser.add_argument("--carries", action=argparse.BooleanOptionalAction, default=True)
    parser.add_argument("--check-accuracy", action="store_true")
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--accuracy", choices=sorted(ACCURACY),
                        help="the corner's sign-off accuracy for the line-alone deck, bench for the path deck")
    parser.add_argument("--sweep", choices=("taps", "deskews"))
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    if args.check_accuracy and args.deck != "line":
        parser.error("--check-accuracy compares the line-alone sign-off deck only")

    if "SIGNOFF_DIR" in os.environ:
        setup = Setup.from_signoff()
    elif args.corner and args.folder:
        moved = {"wire_scale": args.wire_scale} if args.wire_scale != 1.0 else {}
        setup = Setup.for_corner(args.corner, args.folder, **moved)
    else:
        parser.error("give --corner and --folder outside sign-off")
    if args.accuracy:
        accuracy = ACCURACY[args.accuracy]
    elif args.deck == "line" and not args.sweep and args.carries:
        accuracy = ACCURACY[SIGNOFF_ACCURACY[setup.corner]]
    else:
        accuracy = ACCURACY["bench"]
    try:
        if args.sweep:
            sweep(setup, args.sweep, args.workers, accuracy)
        elif args.check_accuracy:
            accuracy_check(setup, accuracy)
        elif args.carries:
            bench(setup, args.seeds, accuracy, args.deck)
        else:
            seeds_only(setup, args.seeds, args.workers, accuracy)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"* failed: {error}")
        sys.exit(1)


def seeds_only(setup, seeds, workers, accuracy):
    """Seeds side by side, their skews written as a table."""
    if not seeds:
        raise ValueError("no seeds to run")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda seed: run_seed(setup, seed, accuracy), seeds))
    table = setup.folder / f"seeds_{setup.corner}.csv"
    worst, covered = 0.0, True
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "pair", "skew_ps", "trim_low_ps", "trim_high_ps", "covered"])
        for seed, (pairs, _) in zip(seeds, results):
            for pair, (nominal, high, low, cover) in pairs.items():
                writer.writerow([seed, pair, f"{nominal:.3f}", f"{low:.3f}", f"{high:.3f}", int(cover)])
                worst = max(worst, abs(nominal))
                if not cover:
                    covered = False
                    print(f"* seed {seed} {pair} pair: skew {nominal:.3f} ps, trims reach only {low:.3f} to {high:.3f} ps")
    print(f"* table in {table}")
    print(f"phase_skew_worst_ps = {worst:.4g}")
    print(f"trims_cover = {int(covered)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
