"""Build the logic bench: ermin_logic through Verilator, linked with the receive-path model."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BINARY = "ermin_logic_bench"
HARNESS = ["main.cpp", "bench.cpp"]


class BuildError(RuntimeError):
    pass


def rtl_sources(folder=ROOT / "rtl"):
    folder = Path(folder).resolve()
    sources = sorted(folder.glob("*.sv"))
    package = folder / "ermin_pkg.sv"
    if package not in sources or not (folder / "ermin_logic.sv").exists():
        raise BuildError(f"no ermin_pkg.sv or ermin_logic.sv in {folder}")
    return [package] + [source for source in sources if source != package]


# The model's own tools and tests carry a main of their own.
def model_sources():
    sources = [source for source in sorted((ROOT / "model").glob("*.cpp"))
               if not re.search(r"^\s*int\s+main\s*\(", source.read_text(), re.M)]
    if not sources:
        raise BuildError("no model sources in model/")
    return sources


def build(folder, jobs=1, rtl=ROOT / "rtl"):
    """Compile into folder and return the binary's path. Nothing is written into the source tree."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flags = f"-O2 -std=c++17 -I{ROOT / 'model'} -I{HERE}"
    command = ["verilator", "--cc", "--exe", "--build", "-j", str(jobs),
               "--top-module", "ermin_logic", "--x-assign", "unique", "--x-initial", "unique",
               "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--Mdir", str(folder / "obj"), "-o", str(folder / BINARY),
               "-CFLAGS", flags, "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2"]
    command += [str(source) for source in rtl_sources(rtl)]
    command += [str(HERE / name) for name in HARNESS]
    command += [str(source) for source in model_sources()]
    log = folder / "build.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder, timeout=900)
    binary = folder / BINARY
    if result.returncode != 0 or not binary.exists():
        tail = log.read_text().splitlines()[-30:]
        raise BuildError(f"Verilator build failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))
    return binary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the SystemVerilog sources")
    arguments = parser.parse_args()
    started = time.process_time()
    before = os.times()
    try:
        binary = build(arguments.folder, arguments.jobs, arguments.rtl)
    except (BuildError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    after = os.times()
    cpu = (after.children_user + after.children_system - before.children_user - before.children_system
           + time.process_time() - started)
    print(binary)
    print(f"build_cpu_seconds = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
