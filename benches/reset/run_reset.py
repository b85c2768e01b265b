#!/usr/bin/env python3
"""Reset test of ermin_logic in Icarus: counts output bits that are x or z after reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent / "reset_tb.sv"
FIGURE = re.compile(r"^(outputs_checked|unknown_outputs) = (\d+)$", re.M)
TIME_LIMIT = 300


class BenchError(RuntimeError):
    pass


def sources(rtl):
    """The package first, then every other module of the RTL folder."""
    rtl = Path(rtl)
    package = rtl / "ermin_pkg.sv"
    if not package.is_file():
        raise BenchError(f"no {package}")
    modules = sorted(path for path in rtl.glob("*.sv") if path != package)
    if not any(path.name == "ermin_logic.sv" for path in modules):
        raise BenchError(f"no ermin_logic.sv in {rtl}")
    return [package, *modules]


def run(rtl, work):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), *map(str, sources(rtl)), str(BENCH),
                       "-s", "reset_tb"]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=TIME_LIMIT)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=work, timeout=TIME_LIMIT)
    (work / "run.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError("vvp failed:\n" + simulated.stdout + simulated.stderr)

    figures = {name: int(value) for name, value in FIGURE.findall(simulated.stdout)}
    if set(figures) != {"outputs_checked", "unknown_outputs"}:
        raise BenchError("the bench printed no figures:\n" + simulated.stdout)
    if figures["outputs_checked"] == 0:
        raise BenchError("the bench checked no outputs")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=ROOT / "rtl", help="folder of the RTL (default rtl/)")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"),
                        help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    try:
        figures = run(arguments.rtl, arguments.work)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        return 1
    print(f"outputs_checked = {figures['outputs_checked']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 1 if figures["unknown_outputs"] else 0


if __name__ == "__main__":
    sys.exit(main())
