"""Each block's shortest deck at crossings of process, supply, temperature and passives.

The locked corners pair slow transistors with low supply and slow passives, and fast ones with high
supply and fast passives. The crossings below sit inside the same ranges but pair them otherwise. Each
block runs its shortest deck from benches/blocks at every crossing, the sampler's resolve time runs on
the sign-off deck, and with --locked each runs also at the locked corner nearest each crossing, so every
figure has its reference from the same deck.

Run: python3 benches/crossed_corners.py [--workers N] [--locked] [--only NAME ...] [--blocks BLOCK ...] [--refined]
"""

import argparse
import json
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "blocks"))

import characterise  # noqa: E402
import ctle_eye  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "dev" / "crossed"
SUMMARY = ROOT / "build" / "crossed_corners.txt"
CONFIGURATION = ROOT / "signoff" / "ermin.toml"
WORKERS = 2
SLOW_PASSIVES = {"rterm": 80, "rscale": 1.15, "cscale": 1.10}
FAST_PASSIVES = {"rterm": 120, "rscale": 0.85, "cscale": 0.90}
NOMINAL_PASSIVES = {"rterm": 100, "rscale": 1.0, "cscale": 1.0}
FIXED = {"wire_scale": 1, "bitrate": 8e9}


@dataclass
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: dict
    nearest: str

    @property
    def params(self):
        return {**self.passives, **FIXED}


CROSSINGS = [
    Crossing("ss_cold_high_supply", "ss", 0.735, -20, SLOW_PASSIVES, "ss_cold"),
    Crossing("ff_hot_low_supply", "ff", 0.665, 85, FAST_PASSIVES, "ff_hot"),
    Crossing("ss_cold_fast_passives", "ss", 0.665, -20, FAST_PASSIVES, "ss_cold"),
    Crossing("ss_hot_fast_passives", "ss", 0.665, 85, FAST_PASSIVES, "ss_hot"),
    Crossing("ff_cold_slow_passives", "ff", 0.735, -20, SLOW_PASSIVES, "ff_cold"),
    Crossing("ff_hot_slow_passives", "ff", 0.735, 85, SLOW_PASSIVES, "ff_hot"),
]
# tt at 0.665 V and 85 C is left out, since one corner of these decks costs about 12 CPU minutes.


def locked(name):
    corner = spice.corners()[name]
    return Crossing(name, corner["process"], corner["vdd"], corner["temp"],
                    {key: corner["params"][key] for key in NOMINAL_PASSIVES}, name)


def ranges():
    """Lowest and highest value of every corner setting over the locked corners, which reach both ends of each range."""
    corners = list(spice.corners().values())
    found = {"vdd": [corner["vdd"] for corner in corners], "temp": [corner["temp"] for corner in corners]}
    for corner in corners:
        for key, value in corner["params"].items():
            found.setdefault(key, []).append(value)
    return {key: (min(values), max(values)) for key, values in found.items()}


def outside(crossing, limits):
    """The settings of a crossing that lie outside the ranges, or a setting the ranges do not know."""
    settings = {"vdd": crossing.vdd, "temp": crossing.temp, **crossing.params}
    wrong = [key for key in limits if key not in settings]
    for key, value in settings.items():
        if key not in limits or not limits[key][0] <= value <= limits[key][1]:
            wrong.append(key)
    return wrong


# Decks

@dataclass
class Block:
    """A block deck, trimmed by pattern replacements to what a crossing needs."""
    name: str
    deck: str
    cells: list
    replace: dict = field(default_factory=dict)
    waves: object = None


def eye_waves(folder):
    return ctle_eye.eye_figures(folder / "ctle_eye_out.txt")


def bench_cells(name, configuration=CONFIGURATION):
    """The cells of a deck bench of the sign-off configuration; a bench that is missing or no deck fails."""
    with open(configuration, "rb") as handle:
        benches = [bench for bench in tomllib.load(handle).get("bench", []) if bench.get("name") == name]
    if len(benches) != 1 or "deck" not in benches[0]:
        raise ValueError(f"{configuration} has no single deck bench {name}")
    return list(benches[0]["cell"])


# A list of one is a scalar to ngspice, so each compose keeps at least two values.
BLOCKS = [
    Block("bias", "bias.sp", ["ermin_bias", "ermin_ctle"]),
    Block("term", "term.sp", ["ermin_term"]),
    Block("ctle", "ctle_ac.sp", ["ermin_bias", "ermin_term", "ermin_ctle"]),
    # the data CTLE's PRBS7 eye through the channel, measured here since the deck's own shell line
    # finds its script only from a folder three levels under the checkout
    Block("ctle_eye", "ctle_eye.sp", ["ermin_bias", "ermin_term", "ermin_ctle", "ermin_channel"],
          {r"^shell python3 .*$": ""}, eye_waves),
    # the same deck with cal high: what the first stage lets through to the samplers, and the common mode
    Block("ctle_cal", "ctle_eye.sp", ["ermin_bias", "ermin_term", "ermin_ctle", "ermin_channel"],
          {r"^shell python3 .*$": "",
           r"^xctle padp padn outp outn ib en 0 vdd 0 ermin_ctle$": "xctle padp padn outp outn ib en en vdd 0 ermin_ctle",
           r"^print supply_ua out_cm$": "let cal_difference = v(outp) - v(outn)\n"
                                        "meas tran cal_peak_to_peak pp cal_difference from=4n to=21n\n"
                                        "meas tran cal_mean avg cal_difference from=4n to=21n\n"
                                        "let cal_residual_mv = 1e3*cal_peak_to_peak\n"
                                        "let cal_mean_mv = 1e3*cal_mean\n"
                                        "print supply_ua out_cm cal_residual_mv cal_mean_mv"}),
    # CLKRX and CLKGATE: the run at codes 0 only, without CLKRX at the ends of its input range (3.6 ns each)
    Block("clkpath", "clkpath.sp", ["ermin_clkrx", "ermin_clkgate", "ermin_delayline", "ermin_deskew"],
          {r"^while k < 2$": "while k < 1", r"^while j < 3$": "while j < 0"}),
    # delay line: codes 0 and full for the range, and the top bit's carry on each tap, the thinnest at ff_hot
    Block("delayline", "delayline.sp", ["ermin_delayline"],
          {r"^compose edges values .*$": "compose edges values 0 255 256 511",
           r"^compose datas values .*$": "compose datas values 0 510 512 1023"}),
    Block("deskew", "deskew.sp", ["ermin_deskew"],
          {r"^compose codes values .*$": "compose codes values 0 1 31 32 62 63"}),
    # sampler: the sign-off deck on the CTLE at the corner, whose resolve time cannot fold into one period
    Block("sampler_resolve", str(ROOT / "benches" / "sampler.sp"), bench_cells("sampler")),
    # sampler trim: codes 0, 15, 16 and 31, power and input loads, four offset ramps of ten
    Block("sampler", "sampler.sp", ["ermin_sampler", "ermin_deser"],
          {r"^  foreach magnitude .*$": "  foreach magnitude 0 15"}),
    # DESER: bytes, then three bisection steps of the setup margin, which leave it known to 20 ps. Add the
    # 10 GOhm shunts of the sampler deck, because without them the operating point is NaN at ss, 0.735 V, -20 C.
    Block("deser", "deser.sp", ["ermin_deser", "ermin_div"],
          {r"^repeat 6$": "repeat 3"}),
]
# blocks whose key figures are times from a transient, which a refined run checks
TIMED = ["bias", "ctle_eye", "clkpath", "delayline", "deskew", "sampler_resolve", "deser"]
# Not run: settling.sp (16 ns of BIAS, both CTLEs and CLKRX, whose settling bias.sp and clkpath.sp show),
# delayline_carries.py (every carry, 12 to 25 CPU minutes a corner), deskew_trim.sp, gate_runts.py and
# phase_skew.py (mismatch seeds).


def refined(text, factor=2, chgtol="1e-16"):
    """The same deck with every transient's maximum step divided by factor and a tighter charge tolerance.

    A deck whose own charge tolerance is tighter still keeps its own. A deck with no transient fails,
    since there is then nothing to refine.
    """
    def finer(match):
        value, unit = re.fullmatch(r"([0-9.]+)([a-z]*)", match.group(2)).groups()
        return f"{match.group(1)}{float(value) / factor:g}{unit}"

    text, count = re.subn(r"(?m)^(\s*\.?tran \S+ \S+ 0 )([0-9.]+[a-z]*)(?=\s|$)", finer, text)
    if count == 0:
        raise ValueError("the deck has no transient with a maximum step")
    if "\n.control\n" not in text:
        raise ValueError("the deck has no control block")
    own = [float(value) for value in re.findall(r"(?mi)^\.options?\b.*\bchgtol=(\S+)", text)]
    if own and min(own) < float(chgtol):
        return text
    return text.replace("\n.control\n", f"\n.option chgtol={chgtol}\n.control\n", 1)


# Figures

def code_table(figures, prefix):
    """Delays named prefix<code>, by code."""
    return characterise.keyed(figures, prefix)


def code_steps(table):
    """Range from the lowest to the highest code, and the largest and smallest step between measured codes."""
    if len(table) < 2:
        raise ValueError(f"a code table needs two codes, not {sorted(table)}")
    codes = sorted(table)
    steps = [table[after] - table[before] for before, after in zip(codes, codes[1:])]
    return table[codes[-1]] - table[codes[0]], max(steps), min(steps)


def carry_steps(table, pairs):
    """Delay change across each (before, after) code pair; a missing code fails."""
    missing = [code for pair in pairs for code in pair if code not in table]
    if missing:
        raise ValueError(f"codes {missing} were not measured")
    return [table[after] - table[before] for before, after in pairs]


EDGE_CARRIES = [(255, 256)]
DATA_CARRIES = [(510, 512)]
DESKEW_CARRIES = [(0, 1), (31, 32), (62, 63)]


def delayline_figures(figures):
    edge, data = code_table(figures, "edge_delay_"), code_table(figures, "data_delay_")
    steps = (carry_steps(edge, EDGE_CARRIES) + carry_steps(data, DATA_CARRIES)
             + carry_steps(code_table(figures, "edgeb_delay_"), EDGE_CARRIES)
             + carry_steps(code_table(figures, "datab_delay_"), DATA_CARRIES))
    return {"data_range_ps": carry_steps(data, [(0, 1023)])[0], "edge_range_ps": carry_steps(edge, [(0, 511)])[0],
            "largest_carry_ps": max(steps), "least_carry_ps": min(steps)}


def deskew_figures(figures):
    even, odd = code_table(figures, "deskew_delay_"), code_table(figures, "deskewb_delay_")
    steps = carry_steps(even, DESKEW_CARRIES) + carry_steps(odd, DESKEW_CARRIES)
    return {"range_ps": carry_steps(even, [(0, 63)])[0], "largest_step_ps": max(steps), "least_step_ps": min(steps)}


def pick(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def sampler_figures(figures):
    raised, lowered = pick(figures, ["offset_code_15", "offset_code_31"]).values()
    return {"trim_range_mv": (raised - lowered) / 2}


# Key figures of each block, from the deck's own output or from the functions above
KEYS = {
    "bias": lambda f: pick(f, ["ib0_ua", "ib1_ua", "ib2_ua", "bias_settle_ns", "ctle_settle_ns", "gated_na"]),
    "term": lambda f: pick(f, ["rdiff_ohm", "rswitch_ohm", "cdiff_ff", "leak_na"]),
    "ctle": lambda f: pick(f, ["supply_ua", "out_cm", "tail1_vsd", "tail2_vsd", "dc_gain_db", "peak_gain_db",
                               "peak_ghz", "boost_4g_db"]),
    "ctle_eye": lambda f: pick(f, ["eye_height_mv", "eye_width_ui", "out_cm"]),
    "ctle_cal": lambda f: pick(f, ["out_cm", "cal_residual_mv", "cal_mean_mv"]),
    "clkpath": lambda f: pick(f, ["rx_duty_error_ps", "rx_spacing_error_ps", "gate_pulses", "gateb_pulses",
                                  "sweep_gck_shortest_ps", "sweep_gckb_shortest_ps", "ck_to_ckd_ps_0",
                                  "ckd_width_ps_0", "rx_power_uw", "line_power_uw"]),
    "delayline": delayline_figures,
    "deskew": deskew_figures,
    "sampler_resolve": lambda f: pick(f, ["resolve_ps", "common_mode_v", "clock_lead_ps"]),
    "sampler": lambda f: {**pick(f, ["power_uw", "offset_code_0", "offset_code_16"]), **sampler_figures(f)},
    "deser": lambda f: pick(f, ["byte_errors", "setup_margin_ps", "bclk_to_d_ps", "power_uw"]),
}

# The specification's rows, and the decks' own checks, that a block must meet at every crossing
ROWS = [
    ("sampler_resolve", "resolve_ps", None, 60.0),
    ("sampler_resolve", "common_mode_v", 0.2, 0.3),
    ("delayline", "data_range_ps", 190.0, None),
    ("delayline", "edge_range_ps", 190.0, None),
    ("delayline", "largest_carry_ps", None, 6.0),
    ("delayline", "least_carry_ps", 0.0, None),
    ("deskew", "least_step_ps", 0.0, None),
    ("deser", "byte_errors", None, 0.0),
    # the gate is open for ten clock periods, and the count comes from the first and last pulse times
    ("clkpath", "gate_pulses", 9.5, 10.5),
    ("clkpath", "gateb_pulses", 9.5, 10.5),
]


def misses(block, figures):
    """Rows of the block that its figures miss, as text."""
    found = []
    for name, figure, low, high in ROWS:
        if name != block:
            continue
        value = figures.get(figure)
        if value is None:
            found.append(f"{figure} missing")
        elif (low is not None and value < low - 1e-3) or (high is not None and value > high + 1e-3):
            found.append(f"{figure} = {value:.4g} outside {low} to {high}")
    return found


# Runs

def prepare(crossing, block, folder):
    """The characterisation corner for one block deck: its own header and cells in its own folder."""
    folder = spice.prepare(folder)
    (folder / "header.spice").write_text(spice.header(crossing.name, crossing.process, crossing.vdd, crossing.temp,
                                                      crossing.params))
    (folder / "cells.spice").write_text(spice.cells_netlist(block.cells))
    return characterise.Corner(crossing.name, folder.parent, folder / "header.spice", folder / "cells.spice",
                               crossing.vdd, crossing.temp, FIXED["bitrate"])


def simulate(crossing, block, label, fine=False):
    corner = prepare(crossing, block, FOLDER / crossing.name / label)
    run = characterise.Run(block.deck, label, replace=block.replace, transform=refined if fine else None)
    folder, figures, cpu = characterise.simulate(corner, run)
    if block.waves:
        figures.update(block.waves(folder))
    return figures, cpu


def job(crossing, block, fine):
    label = block.name + ("_refined" if fine else "")
    try:
        figures, cpu = simulate(crossing, block, label, fine)
        key = KEYS[block.name](figures)
        return {"corner": crossing.name, "block": block.name, "refined": fine, "cpu_s": cpu, "figures": key,
                "counts": {name: figures[name] for name in ("newton_iterations", "time_points") if name in figures},
                "misses": misses(block.name, key), "error": None}
    except Exception as error:  # a failed deck is a result, and the summary lists it
        return {"corner": crossing.name, "block": block.name, "refined": fine, "cpu_s": None, "figures": {},
                "counts": {}, "misses": [], "error": f"{type(error).__name__}: {error}"}


def summary(results):
    lines = []
    for result in sorted(results, key=lambda r: (r["block"], r["corner"], r["refined"])):
        head = f"{result['block']:10s} {result['corner'] + (' refined' if result['refined'] else ''):30s}"
        if result["error"]:
            lines.append(f"{head} FAILED {result['error']}")
            continue
        figures = " ".join(f"{name}={value:.4g}" for name, value in result["figures"].items())
        verdict = "; ".join(result["misses"]) or "ok"
        lines.append(f"{head} cpu={result['cpu_s']:.1f}s {verdict} | {figures}")
    total = sum(result["cpu_s"] or 0 for result in results)
    lines.append(f"total CPU seconds of the decks = {total:.1f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS, help="decks run at once, one thread each")
    parser.add_argument("--locked", action="store_true", help="also run the locked corner nearest each crossing")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="only these crossings or locked corners")
    parser.add_argument("--blocks", nargs="+", metavar="BLOCK", help="only these blocks")
    parser.add_argument("--refined", action="store_true",
                        help="run the timing decks instead with half the step and 1e-16 C, to compare with a plain run")
    parser.add_argument("--summary", type=Path, default=SUMMARY)
    options = parser.parse_args()
    if options.workers < 1:
        parser.error("--workers must be at least 1")

    limits = ranges()
    for crossing in CROSSINGS:
        if outside(crossing, limits):
            sys.exit(f"crossing {crossing.name} leaves the ranges in {outside(crossing, limits)}")
    corners = list(CROSSINGS)
    if options.locked:
        corners += [locked(name) for name in dict.fromkeys(crossing.nearest for crossing in CROSSINGS)]
    known = {corner.name: corner for corner in corners}
    known.update({name: locked(name) for name in spice.corners() if name not in known})
    if options.only:
        unknown = [name for name in options.only if name not in known]
        if unknown:
            parser.error(f"unknown corners {unknown}")
        corners = [known[name] for name in options.only]
    blocks = [block for block in BLOCKS if not options.blocks or block.name in options.blocks]
    if options.blocks and len(blocks) != len(options.blocks):
        parser.error(f"unknown blocks among {options.blocks}")
    if options.refined:
        blocks = [block for block in blocks if block.name in TIMED]
    jobs = [(corner, block, options.refined) for corner in corners for block in blocks]

    results = []
    with ProcessPoolExecutor(options.workers) as pool:
        futures = [pool.submit(job, *arguments) for arguments in jobs]
        for future in as_completed(futures):
            result = future.result()
            results.append(result)
            state = result["error"] or ("; ".join(result["misses"]) or "ok")
            print(f"{result['block']} {result['corner']}{' refined' if result['refined'] else ''}: {state}",
                  flush=True)
    text = summary(results)
    options.summary.parent.mkdir(parents=True, exist_ok=True)
    options.summary.write_text(text)
    options.summary.with_suffix(".json").write_text(json.dumps(results, indent=1))
    print(text, end="")
    if any(result["error"] or result["misses"] for result in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
