"""Logic bench: ermin_logic in Verilator around the receive-path model, every case at once."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import harness  # noqa: E402

# The ff_cold parameters serve the cases of a failed lane with a phase skew and of the end guard.
CORNERS = ("tt", "ff_cold")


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
        parameters = {corner: harness.characterise(folder / corner, corner) for corner in CORNERS}
        characterised = harness.cpu_seconds()
        binary = harness.binary(folder / "build")
        built = harness.cpu_seconds()

        command = ["--package", harness.ROOT / "rtl" / "ermin_pkg.sv", "--parameters", parameters["tt"],
                   "--parameters-ff-cold", parameters["ff_cold"]]
        for name in arguments.case:
            command += ["--case", name]
        figures = harness.run(binary, command, folder / "cases.log")
        harness.require(figures, ("cases", "failures"))
    except harness.BenchError as error:
        print(error, file=sys.stderr)
        return 1
    finished = harness.cpu_seconds()
    print(f"characterise_cpu_seconds = {characterised - started:.1f}")
    print(f"build_cpu_seconds = {built - characterised:.1f}")
    print(f"cpu_seconds = {finished - started:.1f}")
    if arguments.fail_on_case and figures["failures"] > 0:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
