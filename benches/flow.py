"""Flow bench: the receive logic through the stock OpenROAD flow on asap7, timed at the slow and the fast corner."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import flow_reports  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ermin_logic.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
PLOTTER = ROOT / "benches" / "plot_flow.py"
CORNER_LIBS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# the flow's threads, half the machine
CORES = 4
FLOW_HOURS = 4


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def orfs(folder, *targets, cores=CORES, capture=False):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise flow_reports.ReportError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={cores}", *targets]
    # Yosys's abc hangs on a long TMPDIR, so the run takes /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    if capture:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    else:
        with open(folder / "flow.log", "w") as log:
            result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=FLOW_HOURS * 3600)
    if result.returncode != 0:
        raise flow_reports.ReportError(f"make {' '.join(targets) or 'flow'} exited with {result.returncode}"
                                       + ("" if capture else f", see {folder / 'flow.log'}"))
    return result.stdout if capture else None


def liberty(folder, corner):
    variable = CORNER_LIBS[corner]
    text = orfs(folder, f"print-{variable}", capture=True)
    for line in text.splitlines():
        if line.startswith(f"{variable}:"):
            files = line.split(":", 1)[1].split()
            if files:
                return files
    raise flow_reports.ReportError(f"the flow names no {variable}")


def timing(folder, results, corner):
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(SDC),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_CORNER=corner,
                       FLOW_LIBS=" ".join(liberty(folder, corner)))
    log = folder / f"timing_{corner}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(TIMING)], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    if result.returncode != 0:
        raise flow_reports.ReportError(f"timing at {corner} exited with {result.returncode}, see {log}")
    return text


def step_times(folder):
    """Each finished step's elapsed and CPU seconds, into steps.txt of the run folder."""
    rows = ["step elapsed_s cpu_s"]
    for log in sorted((folder / "logs" / "asap7" / "ermin_logic" / "base").glob("*.log")):
        try:
            time = flow_reports.step_time(log.read_text(errors="replace"))
        except flow_reports.ReportError:
            continue
        rows.append(f"{log.stem} {time['elapsed_s']:.1f} {time['cpu_s']:.1f}")
    (folder / "steps.txt").write_text("\n".join(rows) + "\n")


def plot(folder, results):
    """Draw the routed logic into the run folder when the flow got that far; the drawing's own failure is only
    reported, since no row reads it."""
    layout = results / "6_final.gds"
    if not layout.exists():
        return
    # the flow's Python, which has the klayout module
    python = os.environ.get("PYTHON_EXE", "python3")
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    try:
        subprocess.run([python, str(PLOTTER), str(layout), str(layers), str(folder / "flow_routed.png")], check=True,
                       capture_output=True, timeout=600)
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"* plot failed: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=CORES)
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results" / "asap7" / "ermin_logic" / "base"

    try:
        orfs(folder, cores=arguments.cores)
        metrics = folder / "logs" / "asap7" / "ermin_logic" / "base" / "5_2_route.json"
        if not metrics.exists():
            raise flow_reports.ReportError(f"no route metrics at {metrics}")
        violations = flow_reports.router_violations(metrics.read_text())
        derate = flow_reports.derate_pct(SDC.read_text())
        figures = {}
        design = None
        for corner in CORNER_LIBS:
            report = flow_reports.corner_figures(timing(folder, results, corner), corner)
            # asap7's Liberty is in ps, and the rows are in ns
            figures[f"setup_slack_{corner}_ns"] = report["setup"] / 1000
            figures[f"hold_slack_{corner}_ns"] = report["hold"] / 1000
            counts = {name: report[name] for name in flow_reports.DESIGN_FIGURES}
            if design is not None and counts != design:
                raise flow_reports.ReportError("the corners' timing reports count different designs")
            design = counts
    except (flow_reports.ReportError, subprocess.TimeoutExpired) as error:
        print(f"* failed: {error}")
        return 1
    finally:
        step_times(folder)
        plot(folder, results)

    print(f"router_violations = {violations}")
    print(f"derate_pct = {derate:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in design.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
