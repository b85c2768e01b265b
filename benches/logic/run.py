"""Logic bench: ermin_logic in Verilator around the receive-path model, every case at once."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import harness  # noqa: E402

# The ff_cold parameters serve the cases of a failed lane with a phase skew and of the end guard. A case
# missing from this list that reads them stops with "no ff_cold model parameters given".
CORNERS = ("tt", "ff_cold")
FF_COLD_CASES = ("ff_cold_failed_lane", "end_guard")
# decks at once over all corners, so a single corner runs four at a time
CHARACTERISE_WORKERS = 4


def corners_for(cases):
    """The corners to characterise for the chosen cases, every corner when none is chosen."""
    if not cases or any(case in FF_COLD_CASES for case in cases):
        return CORNERS
    return ("tt",)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/dev/logic)")
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeatable)")
    parser.add_argument("--fail-on-case", action="store_true",
                        help="exit non-zero when a case fails, as a planted fault's check needs")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or harness.ROOT / "build" / "dev" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = harness.cpu_seconds()

    try:
        corners = corners_for(arguments.case)
        workers = max(2, CHARACTERISE_WORKERS // len(corners))
        # The binary holds no corner data, so it builds while the corners characterise.
        with ThreadPoolExecutor(len(corners) + 1) as pool:
            building = pool.submit(harness.binary, folder / "build")
            jobs = {corner: pool.submit(harness.characterise, folder / corner, corner, workers) for corner in corners}
            parameters = {corner: job.result() for corner, job in jobs.items()}
            binary = building.result()
        prepared = harness.cpu_seconds()

        command = ["--package", harness.ROOT / "rtl" / "ermin_pkg.sv", "--parameters", parameters["tt"]]
        if "ff_cold" in parameters:
            command += ["--parameters-ff-cold", parameters["ff_cold"]]
        for name in arguments.case:
            command += ["--case", name]
        figures = harness.run(binary, command, folder / "cases.log")
        harness.require(figures, ("cases", "failures"))
    except harness.BenchError as error:
        print(error, file=sys.stderr)
        return 1
    finished = harness.cpu_seconds()
    print(f"characterise_and_build_cpu_seconds = {prepared - started:.1f}")
    print(f"cpu_seconds = {finished - started:.1f}")
    if arguments.fail_on_case and figures["failures"] > 0:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
