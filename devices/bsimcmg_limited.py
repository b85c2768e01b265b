"""Builds the kit's BSIM-CMG with Newton limiting on its gate voltages, as build/osdi/bsimcmg_limited.osdi.

The kit's bsimcmg.osdi has no $limit, so ngspice lets one Newton iterate move a terminal by any
amount. A latch regenerating near its balance point makes the Jacobian nearly singular, an iterate
lands tens of volts off, the model returns NaN, and ngspice restarts every smaller step from that
iterate until the step collapses (doc/notes/lane_breakpoints.rst, attempt six). Limiting the gate to
source and gate to drain voltages with SPICE's fetlim, as the built-in MOSFET models do, bounds each
iterate. A transient still converges to the same waveform within ngspice's tolerances, but a circuit
with a latch may reach another of its valid operating points, since Newton takes another path there.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SOURCE = PDK_ROOT / "asap7" / "bsimcmg"
BUILD = ROOT / "build" / "osdi"
OUTPUT = BUILD / "bsimcmg_limited.osdi"
BODY = "bsimcmg_body.include"

# the kit's three bias lines, matched exactly
KIT_LINES = ("    vgs_noswap = devsign * V(gi, si);\n"
             "    vds_noswap = devsign * V(di, si);\n"
             "    vgd_noswap = devsign * V(gi, di);\n")
# The threshold sits at 0.25 V in the sign of the device type, so fetlim treats an n-type and a
# p-type alike only for its bound on each step, which is all that the limiting is for.
LIMITED_LINES = ('    vgs_noswap = devsign * $limit(V(gi, si), "fetlim", devsign * 0.25);\n'
                 '    vgd_noswap = devsign * $limit(V(gi, di), "fetlim", devsign * 0.25);\n'
                 "    vds_noswap = vgs_noswap - vgd_noswap;\n")


class BuildError(RuntimeError):
    pass


def limited(text):
    count = text.count(KIT_LINES)
    if count != 1:
        raise BuildError(f"{BODY}: the bias lines occur {count} times, expected once; the kit's model has changed")
    return text.replace(KIT_LINES, LIMITED_LINES)


def build(source=SOURCE, folder=BUILD, output=OUTPUT):
    if not (source / "bsimcmg.va").is_file():
        raise BuildError(f"the kit's BSIM-CMG source is not at {source}")
    if shutil.which("openvaf") is None:
        raise BuildError("openvaf is not on PATH")
    work = folder / "src"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for path in source.iterdir():
        if path.suffix in (".va", ".include"):
            shutil.copy(path, work / path.name)
    (work / BODY).write_text(limited((work / BODY).read_text()))
    partial = output.with_suffix(".partial")
    result = subprocess.run(["openvaf", str(work / "bsimcmg.va"), "-o", str(partial), "--target_cpu", "generic"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not partial.is_file():
        raise BuildError(f"openvaf failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    partial.replace(output)
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    try:
        print(build(output=arguments.output.resolve()))
    except BuildError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
