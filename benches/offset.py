"""Offset bench: residual offset of ermin_sampler after the logic's trim search, over mismatch seeds.

The logic trims each sampler while the CTLE, with cal high, hands it equal inputs at its own common mode,
and the data path then sees the sampler at the CTLE's common mode with cal low. The bench feeds the RTL
search with the decisions of seeded transistor samplers at the first and measures, at the second, the
offset that each keeps at its found code.

Run: python3 benches/offset.py --corner CORNER [--folder DIR] [--seeds 1 2 ...] [--common-mode VOLTS]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402
from lane import Cost  # noqa: E402

SEEDS = tuple(range(1, 21))
RAMP_MV = 10.5
RAMP_EDGES = 43
# A decision may lean on the last one near the offset, so the ramp may flip back and forth over up to 2 mV.
CHATTER = 2e-3
# On the nominal sampler at tt the trapezoidal rule at 2 ps put the ramp's flip within 0.1 mV of Gear at 1 ps
# and decided every code alike, where Gear at 2 ps moved the flip 0.5 mV and 3 ps or more moved a decision.
ACCURACY = {"method": "trap", "max_step": "2p", "options": ""}
# q is read 200 ps after each rising clock edge, when the SR latch holds the decision and the next edge is 50 ps away.
READ_DELAY = 200e-12
RTL = spice.ROOT / "rtl"
TESTBENCH = Path(__file__).resolve().parent / "trim_search_tb.sv"
SEARCH_LINE = re.compile(r"^seed (\d+) code (-?\d+) saturated ([01]) observations (\d+)$")
RTL_TIMEOUT = 120
DECK_TIMEOUT = 1800
# The samplers are designed for 0.2 to 0.3 V, and a CTLE whose bias did not start gives about 0 V.
COMMON_MODE_RANGE = (0.2, 0.3)
# A third of the trim's 3 mV step: more of the HS-0 input through a calibrating CTLE would bias the search.
CAL_LEAK_MV = 1.0


class BenchError(RuntimeError):
    pass


def search_settings(trim_control):
    """Samples a search observation counts in the logic's trim control; an instance with its own parameters fails.

    The bench runs the search with its default parameters, so it cannot follow logic that overrides them.
    """
    text = Path(trim_control).read_text()
    instances = re.findall(r"(?ms)^\s*ermin_trim_search\b(.*?)\);", text)
    if len(instances) != 1:
        raise BenchError(f"the trim control holds {len(instances)} trim search instances, not one")
    ports = instances[0]
    if ports.lstrip().startswith("#"):
        raise BenchError("the trim control sets the trim search's parameters, which this bench does not pass")
    samples = re.search(r"\.samples\(\s*\d*'d(\d+)\s*\)", ports)
    if not samples:
        raise BenchError("the trim control's search has no constant samples")
    return int(samples.group(1))


def decision_tables(levels, sequence):
    """The decisions at every code as the codes rose and as they fell, from the decisions at each edge of the sequence.

    The sequence is decks.cal_sequence(): warm-up edges, then every code upward and every code downward.
    """
    codes = list(decks.TRIM_CODES)
    sequence = list(sequence)
    levels = list(levels)
    if len(levels) != len(sequence):
        raise BenchError(f"{len(levels)} decisions for the {len(sequence)} edges of the code sequence")
    if sequence[-2 * len(codes):] != codes + codes[::-1]:
        raise BenchError("the sequence does not step every code upward and then downward")
    rising = dict(zip(codes, levels[-2 * len(codes):-len(codes)]))
    falling = dict(zip(codes[::-1], levels[-len(codes):]))
    return rising, falling


def flip_code(table):
    """Lowest code from which every decision is 1, None when no code gives 1; decisions that turn back fail.

    The search reads a code's decision from the table of the sampler's last decision, which holds only
    while the decisions rise with the code.
    """
    codes = sorted(table)
    values = [table[code] for code in codes]
    if any(later < earlier for earlier, later in zip(values, values[1:])):
        raise BenchError("the decisions do not rise with the trim code: " + "".join(map(str, values)))
    return next((code for code, value in zip(codes, values) if value == 1), None)


def table_text(table):
    """A table as the testbench reads it: 31 decisions, code +15 first."""
    return "".join(str(int(table[code])) for code in reversed(decks.TRIM_CODES))


def search_results(output, seeds):
    """Found code and saturation of each seed from the testbench's output; a line it cannot read fails."""
    found = {}
    for line in output.splitlines():
        if not line.strip():
            continue
        match = SEARCH_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unread line from the trim search: {line!r}")
        seed, code, saturated = int(match.group(1)), int(match.group(2)), match.group(3) == "1"
        if seed in found:
            raise BenchError(f"seed {seed} ended twice")
        if code not in decks.TRIM_CODES:
            raise BenchError(f"seed {seed} ended at code {code}, outside the trim")
        found[seed] = (code, saturated)
    if sorted(found) != sorted(seeds):
        raise BenchError(f"the search ended for seeds {sorted(found)}, not {sorted(seeds)}")
    return found


def run_search(tables, folder, samples):
    """The RTL search fed from each seed's tables in Icarus: found code and saturation of each seed."""
    folder = Path(folder)
    path = folder / "decisions.txt"
    path.write_text("".join(f"{seed} {table_text(rising)} {table_text(falling)}\n"
                            for seed, (rising, falling) in tables.items()))
    image = folder / "trim_search.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), f"-Ptrim_search_tb.SAMPLES={samples}",
                               str(RTL / "ermin_trim_search.sv"), str(TESTBENCH), "-s", "trim_search_tb"],
                              capture_output=True, text=True, timeout=RTL_TIMEOUT)
    (folder / "trim_search_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    simulated = subprocess.run(["vvp", "-n", str(image), f"+decisions={path}"], capture_output=True, text=True,
                               cwd=folder, timeout=RTL_TIMEOUT)
    (folder / "trim_search.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or simulated.stderr.strip():
        raise BenchError("the trim search failed:\n" + simulated.stdout + simulated.stderr)
    return search_results(simulated.stdout, list(tables))


def seed_decisions(path, seeds, supply):
    """Decisions of every seed at each rising clock edge of a deck's waveforms, and the input at those edges."""
    waves = measure.read_waveforms(path, decks.offset_vectors(seeds))
    time, clock = waves["time"], waves[f"v(clk{seeds[0]})"]
    levels = {}
    for seed in seeds:
        try:
            edges, levels[seed] = measure.decisions(time, clock, waves[f"v(q{seed})"], supply, READ_DELAY)
        except ValueError as error:
            raise BenchError(f"seed {seed}: {error}") from None
    return levels, measure.sample(time, waves["v(diff)"], edges)


def ctle_common_modes(setup):
    """The CTLE's output common mode with cal high and with cal low at the corner, and what it passes of HS-0
    with cal high; a common mode outside the range or a leak past CAL_LEAK_MV fails."""
    path = setup.folder / "common_mode.sp"
    path.write_text(decks.common_mode_deck(setup))
    found = spice.measures(spice.run(path, setup.folder, timeout=DECK_TIMEOUT))
    modes = []
    for name in ("cal_common_mode_v", "data_common_mode_v"):
        if name not in found:
            raise BenchError(f"the common-mode deck printed no {name}")
        low, high = COMMON_MODE_RANGE
        if not low <= found[name] <= high:
            raise BenchError(f"{name} = {found[name]:.4f} lies outside {low} to {high} V")
        modes.append(found[name])
    if "cal_differential_mv" not in found:
        raise BenchError("the common-mode deck printed no cal_differential_mv")
    if abs(found["cal_differential_mv"]) > CAL_LEAK_MV:
        raise BenchError(f"with cal high the CTLE passes {found['cal_differential_mv']:.3f} mV of HS-0, "
                         f"more than {CAL_LEAK_MV} mV")
    return modes[0], modes[1], found["cal_differential_mv"]


def worst(residuals):
    """The seed of the residual of largest magnitude, and that magnitude."""
    if not residuals:
        raise BenchError("no residual to judge")
    seed = max(residuals, key=lambda name: abs(residuals[name]))
    return seed, abs(residuals[seed])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="work outside sign-off at this corner")
    parser.add_argument("--folder", type=Path, help="run folder outside sign-off (default build/dev/offset/CORNER)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--sigma-mv", type=float, default=1e3 * mismatch.SIGMA_ONE_FIN,
                        help="threshold sigma of a one-fin device; 0 gives the nominal sampler")
    parser.add_argument("--max-step", default=ACCURACY["max_step"], help="maximum time step of both decks")
    parser.add_argument("--method", default=ACCURACY["method"], choices=("gear", "trap"))
    parser.add_argument("--chgtol", help="charge tolerance in C, ngspice's default when absent")
    parser.add_argument("--ramp-mv", type=float, default=RAMP_MV, help="the ramp runs from minus to plus this")
    parser.add_argument("--ramp-centre-mv", type=float, default=0.0, help="middle of the ramp")
    parser.add_argument("--ramp-edges", type=int, default=RAMP_EDGES, help="clock edges over the ramp")
    parser.add_argument("--common-mode", type=float, metavar="VOLTS",
                        help="both decks at this input common mode instead of the CTLE's")
    parser.add_argument("--path", default="load", choices=decks.FEED_PATHS,
                        help="each seed's input path: the CTLE's load from its common mode, or a CTLE of its own")
    arguments = parser.parse_args(argv)

    if arguments.corner:
        folder = arguments.folder or spice.ROOT / "build" / "dev" / "offset" / arguments.corner
        setup = decks.Setup.for_corner(arguments.corner, folder)
    else:
        setup = decks.Setup.from_signoff()
    spice.prepare(setup.folder)
    seeds = list(arguments.seeds)
    accuracy = {"method": arguments.method, "max_step": arguments.max_step,
                "options": f" chgtol={arguments.chgtol}" if arguments.chgtol else ""}
    cost = Cost()
    failures = []
    try:
        samples = search_settings(RTL / "ermin_trim_control.sv")
        leak = None
        if arguments.common_mode is None:
            *modes, leak = ctle_common_modes(setup)
        else:
            modes = (arguments.common_mode, arguments.common_mode)
        feed = decks.Feed(*modes, path=arguments.path)
        samplers = setup.folder / "samplers.spice"
        samplers.write_text(decks.seeded_samplers(spice.subcircuit(setup.netlist, "ermin_sampler"), seeds,
                                                  arguments.sigma_mv / 1e3))

        cost.run(setup, "cal", decks.with_accuracy(decks.cal_deck(setup, samplers, seeds, feed), accuracy),
                 timeout=DECK_TIMEOUT)
        levels, _ = seed_decisions(setup.folder / "cal.txt", seeds, setup.vdd)
        tables = {seed: decision_tables(levels[seed], decks.cal_sequence()) for seed in seeds}
        # The transient has no noise, so a sampler decides a code alike whenever it meets it after the same
        # decision, and the tables give the search what it would observe in a running lane.
        found = run_search(tables, setup.folder, samples)
        codes = {seed: found[seed][0] for seed in seeds}

        ramp_text = decks.ramp_deck(setup, samplers, codes, arguments.ramp_mv, arguments.ramp_edges, feed,
                                    arguments.ramp_centre_mv)
        cost.run(setup, "ramp", decks.with_accuracy(ramp_text, accuracy), timeout=DECK_TIMEOUT)
        levels, inputs = seed_decisions(setup.folder / "ramp.txt", seeds, setup.vdd)
        if len(inputs) != decks.OFFSET_WARMUP + arguments.ramp_edges:
            raise BenchError(f"the ramp deck shows {len(inputs)} clock edges, not {decks.OFFSET_WARMUP + arguments.ramp_edges}")
    except (BenchError, spice.SimulationError, subprocess.TimeoutExpired, ValueError, KeyError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    ramp = slice(decks.OFFSET_WARMUP, None)
    print(f"cal_common_mode_v = {feed.cal_common_mode:.4f}")
    print(f"data_common_mode_v = {feed.data_common_mode:.4f}")
    if leak is not None:
        print(f"cal_leak_mv = {leak:.4f}")
    residuals = {}
    for seed in seeds:
        rising, falling = tables[seed]
        code, saturated = found[seed]
        print(f"* seed {seed} decisions from -15 to +15, codes rising {table_text(rising)[::-1]}, "
              f"falling {table_text(falling)[::-1]}")
        print(f"seed{seed}_untrimmed_decision = {rising[0]}")
        for direction, table in (("rising", rising), ("falling", falling)):
            try:
                flip = flip_code(table)
                print(f"seed{seed}_flip_code_{direction} = {flip}" if flip is not None
                      else f"* seed {seed} decides 0 at every code, codes {direction}")
            except BenchError as error:
                failures.append(f"seed {seed}, codes {direction}: {error}")
        print(f"seed{seed}_code = {code}")
        print(f"seed{seed}_saturated = {int(saturated)}")
        if saturated:
            failures.append(f"seed {seed}: the search saturated at code {code}")
        try:
            residuals[seed] = 1e3 * measure.ramp_offset(inputs[ramp], levels[seed][ramp], CHATTER)
            print(f"seed{seed}_residual_mv = {residuals[seed]:.3f}")
        except ValueError as error:
            failures.append(f"seed {seed} at code {code}: {error}")
    for name, counts in cost.decks.items():
        print(f"{name}_newton_iterations = {counts['newton_iterations']}")
        print(f"{name}_time_points = {counts['time_points']}")
    print(f"cpu_s = {Cost.cpu_seconds():.1f}")
    if failures:
        for failure in failures:
            print(f"offset: {failure}", file=sys.stderr)
        return 1
    seed, magnitude = worst(residuals)
    print(f"worst_seed = {seed}")
    print(f"residual_mv = {magnitude:.3f}")
    print(f"seeds = {len(residuals)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
