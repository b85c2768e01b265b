"""Ctle bench: the data CTLE's PRBS7 eye through the channel, loaded by its four samplers clocked as in the lane.

The eye and the output common mode are read at the sampler inputs over one whole PRBS7 period, with the
lane bench's own eye measurement. Deck writing lives in decks.py and the measurements in measure.py.

Run: python3 benches/ctle.py --corner CORNER [--rterm R] [--rscale S] [--cscale S] [--folder DIR]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from lane import Cost  # noqa: E402

DECK_TIMEOUT = 900
# The data clocks sit at the eye centre and the edge clocks half a UI away, as the trained codes place them.
CLOCK_TOLERANCE_UI = 0.15
PASSIVES = ("rterm", "rscale", "cscale")


class BenchError(RuntimeError):
    pass


def figures(waves, timeline, supply):
    """Eye height and width, output common mode and the clocks' place in the eye, from the deck's waveforms."""
    time, ui = waves["time"], timeline.ui
    differential = waves["v(sp)"] - waves["v(sn)"]
    first = measure.align(time, differential, timeline.bits, ui, *timeline.arrival)
    start = first + timeline.settle_bits * ui
    stop = start + len(timeline.measured) * ui
    if stop > time[-1]:
        raise BenchError(f"the waveform ends at {time[-1] * 1e9:.3f} ns, before the measured period ends at "
                         f"{stop * 1e9:.3f} ns")
    eye = measure.eye(time, differential, timeline.measured, start, ui)
    if eye["width"] == 0:
        raise BenchError(f"no phase of the eye is open by 20 mV either side; the widest opening is "
                         f"{eye['best_height'] * 1e3:.1f} mV")
    results = {"eye_height_mv": eye["height"] * 1e3, "eye_width_ui": eye["width"],
               "common_mode_v": measure.mean_over(time, (waves["v(sp)"] + waves["v(sn)"]) / 2, start, stop),
               "eye_centre_ui": eye["centre_ui"]}
    for pair, nets in (("data", ("ckd", "ckdb")), ("edge", ("cke", "ckeb"))):
        edges = []
        for net in nets:
            rises = measure.crossings(time, waves[f"v({net})"], supply / 2, "rise")
            edges.append(rises[(rises >= start) & (rises <= stop)])
        results[f"{pair}_clock_offset_ui"] = measure.sampling_offset(np.concatenate(edges), start, ui, eye["centre_ui"])
    return results


def read_figures(path, timeline, supply):
    return figures(measure.read_waveforms(path, decks.CTLE_VECTORS), timeline, supply)


def check_clocks(results):
    """The sampling clocks where the lane's training puts them; a deck whose clocks drifted fails."""
    data, edge = results["data_clock_offset_ui"], results["edge_clock_offset_ui"]
    if abs(data) > CLOCK_TOLERANCE_UI or 0.5 - abs(edge) > CLOCK_TOLERANCE_UI:
        raise BenchError(f"the data clocks lie {data:+.3f} UI from the eye centre and the edge clocks {edge:+.3f} UI, "
                         f"not within {CLOCK_TOLERANCE_UI} UI of the centre and of the bit boundary; "
                         "move decks.CTLE_CLOCK_LAG")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="work outside sign-off at this corner")
    parser.add_argument("--folder", type=Path, help="run folder outside sign-off (default build/dev/ctle/CORNER)")
    for name in PASSIVES:
        parser.add_argument(f"--{name}", type=float, help=f"{name} in place of the corner's own")
    parser.add_argument("--max-step", default=decks.CTLE_ACCURACY["max_step"])
    parser.add_argument("--method", default=decks.CTLE_ACCURACY["method"], choices=("gear", "trap"))
    parser.add_argument("--chgtol", help="charge tolerance in C, ngspice's default when absent")
    parser.add_argument("--settle-bits", type=int, default=0, help="bits sent before the measured PRBS7 period")
    arguments = parser.parse_args(argv)

    moved = {name: getattr(arguments, name) for name in PASSIVES if getattr(arguments, name) is not None}
    if arguments.corner:
        folder = arguments.folder or spice.ROOT / "build" / "dev" / "ctle" / arguments.corner
        setup = decks.Setup.for_corner(arguments.corner, folder, decks.CTLE_CELLS, **moved)
    elif moved:
        parser.error("under sign-off the passives come from signoff's --at")
    else:
        setup = decks.Setup.from_signoff()
    accuracy = {"method": arguments.method, "max_step": arguments.max_step,
                "options": f" chgtol={arguments.chgtol}" if arguments.chgtol else ""}
    timeline = decks.CtleTimeline(setup.bitrate, arguments.settle_bits)
    cost = Cost()
    try:
        spice.prepare(setup.folder)
        cost.run(setup, "ctle", decks.ctle_deck(setup, timeline, accuracy), timeout=DECK_TIMEOUT)
        results = read_figures(setup.folder / "ctle.txt", timeline, setup.vdd)
        check_clocks(results)
    except (BenchError, spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"ctle: {error}", file=sys.stderr)
        return 1
    print(f"eye_height_mv = {results['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {results['eye_width_ui']:.4f}")
    print(f"common_mode_v = {results['common_mode_v']:.4f}")
    print(f"eye_centre_ui = {results['eye_centre_ui']:.4f}")
    print(f"data_clock_offset_ui = {results['data_clock_offset_ui']:+.4f}")
    print(f"edge_clock_offset_ui = {results['edge_clock_offset_ui']:+.4f}")
    print(f"newton_iterations = {cost.decks['ctle']['newton_iterations']}")
    print(f"time_points = {cost.decks['ctle']['time_points']}")
    print(f"cpu_s = {Cost.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
