"""Corner headers, kit cells and ngspice runs for the project's decks."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
ASAP7 = PDK_ROOT / "asap7"
# the kit's BSIM-CMG built with Newton limiting by devices/bsimcmg_limited.py (make osdi)
OSDI = ROOT / "build" / "osdi" / "bsimcmg_limited.osdi"
KIT_NETLIST = ASAP7 / "netlist" / "asap7sc7p5t_28_R.sp"
LIMITS = ROOT / "signoff" / "ermin.limits.toml"
FAILURE = re.compile(r"^(Error|.*\berror\b.*:|.*Timestep too small|.*simulation\(s\) aborted|.*doAnalyses:)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_header(name, **overrides):
    corner = corners()[name]
    params = dict(corner["params"], **overrides)
    lines = [f"* {name}",
             f".include {ASAP7 / 'models' / 'ngspice' / ('7nm_' + corner['process'].upper() + '.pm')}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def kit_cells(names):
    """Kit subcircuits with their parasitics, devices renamed for the OSDI model."""
    text = KIT_NETLIST.read_text()
    wanted = []
    for block in re.split(r"(?m)^(?=\.subckt )", text):
        match = re.match(r"\.subckt (\S+)", block)
        if not match:
            continue
        cell = match.group(1)
        if any(cell == name or cell.startswith(f"PM_{name}%") for name in names):
            block = block.split(".ends")[0] + ".ends\n"
            wanted.append(re.sub(r"(?m)^M(\S+)(.*?) W=\S+", r"NM\1\2", block))
    missing = [name for name in names if not any(f".subckt {name} " in block for block in wanted)]
    if missing:
        raise SimulationError(f"kit cells not found: {missing}")
    return "".join(wanted)


def own_cell(cell):
    for folder in ("analog", "channel"):
        path = ROOT / folder / f"{cell}.sp"
        if path.exists():
            return path
    return None


def cells_netlist(cells):
    """Project cells by include, kit cells by copy."""
    own = [cell for cell in cells if own_cell(cell)]
    kit = [cell for cell in cells if cell not in own]
    text = "".join(f'.include "{own_cell(cell)}"\n' for cell in own)
    return text + (kit_cells(kit) if kit else "")


def subcircuit(netlist, cell):
    """The text of subcircuit cell from a netlist file or the files it includes; a cell found nowhere fails."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"no netlist {netlist}")
    text = netlist.read_text()
    match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends\b[^\n]*(\n|\Z)", text)
    if match:
        return match.group(0)
    for included in re.findall(r'(?mi)^\.include\s+"?([^"\s]+)"?', text):
        try:
            return subcircuit(netlist.parent / included, cell)
        except SimulationError:
            continue
    raise SimulationError(f"no subcircuit {cell} in {netlist} or its includes")


def prepare(folder):
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing; make osdi builds it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    return folder


def run(deck, folder, timeout=1800):
    """Runs one deck in batch mode and returns its log; any ngspice error raises."""
    folder = prepare(folder)
    deck = Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    return checked(log, deck.name, folder, result.returncode)


def checked(log, name, folder, returncode=0):
    """The log of a finished deck, or SimulationError when ngspice failed or reported an error in it."""
    clean = "\n".join(line for line in log.splitlines()
                      if not line.startswith(("unrecognized parameter", "Warning: Model issue", "  .model")))
    if returncode != 0 or FAILURE.search(clean):
        found = FAILURE.search(clean)
        raise SimulationError(f"{name} failed (exit {returncode}): "
                              f"{found.group(0) if found else 'see log'}; log in {folder}")
    return log


def counts(log, name="deck"):
    """Newton iterations and time points that rusage printed in a transient deck's log; a missing count fails."""
    found = {}
    for key, pattern in (("newton_iterations", r"Total iterations\s*=\s*(\d+)"),
                         ("time_points", r"Transient timepoints\s*=\s*(\d+)")):
        match = re.search(pattern, log)
        if not match:
            raise SimulationError(f"{name} printed no '{key}' count")
        found[key] = int(match.group(1))
    return found


def measures(log):
    """The 'name = value' lines of a log, as floats."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)", log):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def main(argv):
    """spice.py CORNER DECK [CELL ...]: runs a block deck in build/dev with its corner header."""
    if len(argv) < 3:
        sys.exit("usage: spice.py CORNER DECK [CELL ...]")
    corner, deck, cells = argv[1], Path(argv[2]), argv[3:]
    folder = prepare(ROOT / "build" / "dev" / f"{deck.stem}_{corner}")
    (folder / "header.spice").write_text(corner_header(corner))
    (folder / "cells.spice").write_text(cells_netlist(cells))
    title, _, body = deck.read_text().partition("\n")
    (folder / deck.name).write_text(f"{title}\n.include header.spice\n.include cells.spice\n{body}")
    log = run(folder / deck.name, folder)
    for name, value in measures(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main(sys.argv)
