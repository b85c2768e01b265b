"""Clock edges of a lane run against the same deck run to convergence.

Reads a lane bench run folder, runs its lane.sp again with the converged step and charge tolerance of
decks.CONVERGED in a subfolder, and prints how far each clock edge of the run lies from the converged one
after the clock gate opens.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks
import measure
import spice

TIMING_NETS = ["xl.gck", "xl.gckb", "xl.ckd", "xl.ckdb", "xl.cke", "xl.ckeb", "bclk", "xl.bclkd", "bclke"]


def compare(reference, run, names):
    """Mean and worst shift of each net's rising edges in ps, from the first gate opening to the end."""
    levels = reference["v(gate_en)"]
    threshold = float(levels.max()) / 2
    opening = measure.crossings(reference["time"], levels, threshold, "rise")
    if not opening.size:
        raise ValueError("the clock gate never opens in the reference")
    stop = min(reference["time"][-1], run["time"][-1])
    shifts = {}
    for name in names:
        column = f"v({name})"
        found = measure.edge_shifts((reference["time"], reference[column]), (run["time"], run[column]),
                                    threshold, opening[0], stop)
        shifts[name] = (len(found), float(np.mean(found)) * 1e12, float(found[np.argmax(np.abs(found))]) * 1e12)
    return shifts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a lane bench run folder holding lane.sp and lane.txt")
    parser.add_argument("--reference", help="a converged run of the same deck already made, in place of running one")
    parser.add_argument("--timeout", type=int, default=14400)
    options = parser.parse_args()

    run_folder = Path(options.run).resolve()
    try:
        if options.reference:
            folder = Path(options.reference).resolve()
        else:
            folder = spice.prepare(run_folder / "converged")
            (folder / "lane.sp").write_text(decks.with_accuracy((run_folder / "lane.sp").read_text(), decks.CONVERGED))
            spice.run(folder / "lane.sp", folder, timeout=options.timeout)
        counts = spice.counts((folder / "lane.log").read_text(), "the converged deck")
        vectors = decks.lane_vectors()
        reference = measure.read_waveforms(folder / "lane.txt", vectors)
        run = measure.read_waveforms(run_folder / "lane.txt", vectors)
        shifts = compare(reference, run, TIMING_NETS)
    except (OSError, spice.SimulationError, ValueError) as error:
        print(f"clock convergence: {error}", file=sys.stderr)
        return 1
    print(f"converged deck: {folder / 'lane.sp'}, {counts['newton_iterations']} Newton iterations")
    for name, (edges, mean, worst) in shifts.items():
        print(f"{name}: {edges} edges, mean {mean:+.2f} ps, worst {worst:+.2f} ps")
    worst = max(abs(shift[2]) for shift in shifts.values())
    print(f"clock_error_ps = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
