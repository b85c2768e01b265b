"""Model bench: characterise the blocks at the corner, then train and track the real logic on the model
through 10 ms of bursts while supply and temperature move."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import harness  # noqa: E402

SUPPLY = (0.665, 0.735)
TEMPERATURE = (-20.0, 85.0)
REQUIRED = ("sampling_error_ui", "bits", "jitter_ps_rms", "noise_mv_rms", "error_rate_estimate",
            "codes_coded", "codes_codee")


def start_conditions(vdd, temperature):
    """The ramps start at the corner's supply, and the sweep starts from the nearer end of the range,
    so a hot corner sweeps down and the others sweep up."""
    if not SUPPLY[0] - 1e-9 <= vdd <= SUPPLY[1] + 1e-9:
        raise ValueError(f"supply {vdd} V is outside {SUPPLY[0]} to {SUPPLY[1]} V")
    middle = (TEMPERATURE[0] + TEMPERATURE[1]) / 2
    return vdd, TEMPERATURE[1] if temperature > middle else TEMPERATURE[0]


def drift_arguments(parameters, vdd, temperature, folder, duration_ms=10.0):
    start_vdd, start_temperature = start_conditions(vdd, temperature)
    return ["--drift", "--parameters", parameters, "--duration-ms", duration_ms,
            "--start-vdd", start_vdd, "--start-temperature", start_temperature,
            "--csv", Path(folder) / "training.csv", "--codes", Path(folder) / "codes.txt"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="work outside sign-off at this corner")
    parser.add_argument("--folder", help="run folder outside sign-off (default build/dev/model_bench/CORNER)")
    parser.add_argument("--duration-ms", type=float, default=10.0)
    arguments = parser.parse_args()
    started = harness.cpu_seconds()

    if arguments.corner:
        sys.path.insert(0, str(harness.ROOT / "benches"))
        import spice
        corner = spice.corners()[arguments.corner]
        folder = Path(arguments.folder or harness.ROOT / "build" / "dev" / "model_bench" / arguments.corner)
        vdd, temperature = corner["vdd"], corner["temp"]
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    folder = folder.resolve()

    try:
        # Under sign-off characterisation writes into the run folder itself.
        parameters = harness.characterise(folder / "characterise" if arguments.corner else folder, arguments.corner)
        characterised = harness.cpu_seconds()
        # the corners of one sign-off run share the binary, built beside their run folders
        binary = harness.binary(folder.parent / "logic_bench")
        figures = harness.run(binary, drift_arguments(parameters, vdd, temperature, folder, arguments.duration_ms),
                              folder / "drift.log")
        harness.require(figures, REQUIRED)
    except harness.BenchError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"characterise_cpu_seconds = {characterised - started:.1f}")
    print(f"cpu_seconds = {harness.cpu_seconds() - started:.1f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
