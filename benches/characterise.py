"""Block characterisation at one corner for the receive-path model."""

import argparse
import fcntl
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import spice
import transmitter

ROOT = spice.ROOT
BLOCKS = ROOT / "benches" / "blocks"
CHANNEL = ROOT / "channel" / "ermin_channel.sp"
LANE = ROOT / "analog" / "ermin_lane.sp"
MODEL = ROOT / "model"
MODEL_BUILD = ROOT / "build" / "model"
PARAMETERS = "model_parameters.txt"
CELLS = ["ermin_bias", "ermin_term", "ermin_ctle", "ermin_clkrx", "ermin_clkgate", "ermin_delayline",
         "ermin_deskew", "ermin_sampler", "ermin_deser", "ermin_div"]
PARALLEL_RUNS = 2

# Stated figures, not simulated. Error-rate estimates assume 2 mV rms input-referred noise and 1 ps rms
# jitter. The phase skew sigma is the rms of the three data-tap mismatch seeds at tt (3.0, 4.3 and
# 14.8 ps), and the offset sigma that of the sampler's input pair alone at 25 mV / sqrt(nfin) a device.
NOISE_MV = 2.0
JITTER_PS = 1.0
PHASE_SKEW_SIGMA_PS = 9.1
OFFSET_SIGMA_MV = 12.5

# Coefficient runs move the supply by 5% and the temperature by 30 degrees, each toward the middle of
# its range, so no run leaves the range by more than the move.
SUPPLY_MOVE = 0.05
TEMPERATURE_MOVE = 30.0
NOMINAL_SUPPLY = 0.7
MIDDLE_TEMPERATURE = 32.5

CTLE_ZEROS = 1
CTLE_POLES = 3
FIT_BAND = (10e6, 20e9)
FIT_LIMIT_DB = 0.5
FIT_LIMIT_DEGREES = 3.0
RESOLVE_LEVELS_MV = (30.0, 3.0)
TRIM_MAGNITUDE = 15
DESKEW_MID = 32
PHASE_TRIM_MID = 16
PHASE_TRIM_HIGH = 31
PHASE_TRIM_LOW = 0
LINE_TOP = (511, 1023)


@dataclass
class Corner:
    """Where the corner's header and cells come from, and where the decks run."""
    name: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temperature: float
    bitrate: float

    @classmethod
    def from_signoff(cls):
        environment = os.environ
        return cls(environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_DIR"]).resolve(),
                   Path(environment["SIGNOFF_HEADER"]).resolve(), Path(environment["SIGNOFF_NETLIST"]).resolve(),
                   float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                   float(environment["SIGNOFF_BITRATE"]))

    @classmethod
    def for_corner(cls, name, folder):
        folder = spice.prepare(Path(folder).resolve())
        (folder / "header.spice").write_text(spice.corner_header(name))
        (folder / "cells.spice").write_text(spice.cells_netlist(CELLS))
        settings = spice.corners()[name]
        return cls(name, folder, folder / "header.spice", folder / "cells.spice", settings["vdd"],
                   settings["temp"], settings["params"]["bitrate"])

    def moved_supply(self):
        return self.vdd * (1 + SUPPLY_MOVE if self.vdd < NOMINAL_SUPPLY - 1e-6 else 1 - SUPPLY_MOVE)

    def moved_temperature(self):
        return self.temperature + (TEMPERATURE_MOVE if self.temperature < MIDDLE_TEMPERATURE else -TEMPERATURE_MOVE)


@dataclass
class Run:
    """One deck at the corner, or with its supply or temperature moved."""
    deck: str
    label: str
    supply: float = None
    temperature: float = None
    channel: bool = False
    lane: bool = False
    replace: dict = None
    transform: object = None


def deck_text(corner, run):
    title, _, body = (BLOCKS / run.deck).read_text().partition("\n")
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if run.channel:
        lines.append(f".include {CHANNEL}")
    if run.lane:
        lines.append(f".include {LANE}")
    if run.supply is not None:
        lines.append(f".param vdd={run.supply:.6g}")
    if run.temperature is not None:
        lines.append(f".temp {run.temperature:.6g}")
    for pattern, text in (run.replace or {}).items():
        body, count = re.subn(pattern, text, body, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{run.deck}: '{pattern}' found {count} times")
    text = "\n".join(lines) + "\n" + body
    return run.transform(text) if run.transform else text


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def counts(log):
    """Newton iterations and time points of the transient, from ngspice's rusage lines."""
    found = {}
    for label, name in (("Transient iterations", "newton_iterations"), ("Transient timepoints", "time_points")):
        values = re.findall(rf"(?m)^{label}\s*=\s*(\d+)\s*$", log)
        if values:
            found[name] = int(values[-1])
    return found


def simulate(corner, run):
    """Runs one deck in its own folder and returns the folder, its 'name = value' figures and its CPU seconds.

    The CPU time is that of this process's finished children, so a process must run one deck at a time.
    """
    folder = spice.prepare(corner.folder / run.label)
    deck = folder / Path(run.deck).name
    deck.write_text(deck_text(corner, run))
    before = children_cpu_seconds()
    log = spice.run(deck, folder, timeout=900)
    cpu = children_cpu_seconds() - before
    failed = [line.strip() for line in log.splitlines() if line.rstrip().endswith("failed!")]
    if failed:
        raise spice.SimulationError(f"{run.label}: {failed[0]}")
    return folder, {**spice.measures(log), **counts(log)}, cpu


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"{where}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


# Measurements

def aperture(time, clock, difference, decision, vdd):
    """Delay from the clock's mid-swing rise to the instant at which the sampler takes its input.

    The input toggles once a cycle, a little later against the clock each cycle. A cycle is taken
    when the decision after the edge follows the new input, and the instant lies between the latest
    step taken and the earliest step missed.
    """
    time = np.asarray(time, dtype=float)
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    steps = measure.crossings(time, difference, 0.0, "both")
    if len(edges) < 4 or len(steps) < 4:
        raise ValueError(f"aperture: {len(edges)} clock edges and {len(steps)} input steps")
    period = float(np.median(np.diff(edges)))
    delays, taken = [], []
    for step in steps:
        edge = edges[np.argmin(np.abs(edges - step))]
        if edge + period / 2 > time[-1]:
            continue
        after = measure.sample(time, difference, [min(step + period / 4, time[-1])])[0]
        state = measure.sample(time, decision, [edge + period / 2])[0] > vdd / 2
        delays.append(step - edge)
        taken.append(state == (after > 0))
    order = np.argsort(delays)
    delays, taken = np.array(delays)[order], np.array(taken)[order]
    if not taken[0] or taken[-1]:
        raise ValueError("aperture: the sampling instant lies outside the swept steps")
    boundary = int(np.argmin(taken))
    if taken[boundary:].any():
        raise ValueError("aperture: decisions are not monotonic in the step time")
    return float((delays[boundary - 1] + delays[boundary]) / 2)


def trim_step(raised, lowered, magnitude):
    """Threshold change a trim code, positive when the sign bit clear raises the threshold."""
    if magnitude <= 0:
        raise ValueError("trim magnitude must be positive")
    step = (raised - lowered) / (2 * magnitude)
    if step <= 0:
        raise ValueError(f"trim runs the wrong way: {raised:.2f} mV raised, {lowered:.2f} mV lowered")
    return step


def regeneration(resolve_large, resolve_small, large_mv, small_mv):
    """Regeneration time constant from the resolve times at two input levels."""
    if not small_mv < large_mv:
        raise ValueError("the small level must lie below the large one")
    tau = (resolve_small - resolve_large) / math.log(large_mv / small_mv)
    if tau <= 0:
        raise ValueError(f"the sampler resolves {small_mv} mV no later than {large_mv} mV")
    return tau


def receiver_input(frequency, pad, pad_p, source, pad_capacitance=200e-15, top=10e9):
    """Differential resistance and capacitance at the pads, without the pad capacitors.

    The current into the receiver is the source current less the pad capacitor's, and the
    admittance is taken against the differential pad voltage.
    """
    frequency, pad, pad_p, source = (np.asarray(x) for x in (frequency, pad, pad_p, source))
    band = frequency <= top
    if band.sum() < 3:
        raise ValueError("receiver input: fewer than three points in the band")
    admittance = (source - 2j * np.pi * frequency * pad_capacitance * pad_p)[band] / pad[band]
    omega = 2 * np.pi * frequency[band]
    conductance = float(np.median(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    if conductance <= 0 or capacitance < 0:
        raise ValueError(f"receiver input is not a resistor and a capacitor: {conductance:g} S, {capacitance:g} F")
    fitted = conductance + 1j * omega * capacitance
    error = float(np.max(np.abs(fitted - admittance) / np.abs(admittance)))
    return 1 / conductance, capacitance, error


def ctle_response(gain, zeros, poles, frequency):
    s = 1j * np.asarray(frequency, dtype=float)
    value = gain * np.ones_like(s)
    for zero in zeros:
        value = value * (1 + s / zero)
    for pole in poles:
        value = value / (1 + s / pole)
    return value


def fit_ctle(frequency, response, zeros=CTLE_ZEROS, poles=CTLE_POLES, band=FIT_BAND):
    """Real zeros and poles that follow the complex response with the least relative error."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2 * (zeros + poles + 1):
        raise ValueError("CTLE fit: too few points in the band")
    f, h = frequency[inside], response[inside]
    gain = abs(h[0])
    peak = f[np.argmax(np.abs(h))]

    def unpack(x):
        return x[0], 10 ** x[1:1 + zeros], 10 ** x[1 + zeros:]

    def residual(x):
        value = ctle_response(*unpack(x), f)
        error = (value - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    start = np.concatenate([[gain], np.log10(np.geomspace(peak / 8, peak / 3, zeros)),
                            np.log10(np.geomspace(peak, 8 * peak, poles))])
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    gain, fitted_zeros, fitted_poles = unpack(result.x)
    value = ctle_response(gain, fitted_zeros, fitted_poles, f)
    magnitude_error = float(np.max(np.abs(20 * np.log10(np.abs(value) / np.abs(h)))))
    phase_error = float(np.max(np.abs(np.degrees(np.angle(value / h)))))
    if gain <= 0:
        raise ValueError("CTLE fit gave a negative gain")
    return {"gain": float(gain), "zeros": sorted(fitted_zeros.tolist()), "poles": sorted(fitted_poles.tolist()),
            "magnitude_error_db": magnitude_error, "phase_error_deg": phase_error}


def coefficient(nominal, moved, change):
    """Fractional change per unit of the moved quantity."""
    if nominal <= 0 or change == 0:
        raise ValueError("a coefficient needs a positive nominal value and a move")
    return (moved / nominal - 1) / change


def keyed(figures, prefix):
    """Figures named prefix<number>, by number."""
    found = {}
    for name, value in figures.items():
        match = re.fullmatch(re.escape(prefix) + r"(\d+)", name)
        if match:
            found[int(match.group(1))] = value
    return found


def added(table, codes):
    """Delay added at each code over code 0; every code must be there and the table must rise."""
    missing = [code for code in codes if code not in table]
    if missing or 0 not in table:
        raise RuntimeError(f"code table lacks codes {missing or [0]}")
    values = [table[code] - table[0] for code in sorted(codes)]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise RuntimeError(f"code table does not rise: {values}")
    return dict(zip(sorted(codes), values))


# Runs

def runs(corner, held=False):
    """The decks of one characterisation; held leaves out the moved supply and temperature."""
    moved = [] if held else [("supply", corner.moved_supply(), None), ("temperature", None, corner.moved_temperature())]
    # A list of one is a scalar to ngspice, so the single pair is given twice and run once.
    top_pair = {r"^compose edges values .*$": "compose edges values 0 0",
                r"^compose datas values .*$": f"compose datas values {LINE_TOP[1]} {LINE_TOP[1]}",
                r"^let runs = .*$": "let runs = 1"}
    deskew_codes = {r"^compose codes values .*$": "compose codes values 0 32 63",
                    r"^compose trims values .*$": "compose trims values 16 16 16",
                    r"^compose trimbs values .*$": "compose trimbs values 16 16 16"}
    # longest first, so the two workers finish together
    plan = [Run("model_path.sp", "path", lane=True), Run("model_line.sp", "line"), Run("model_sampler.sp", "sampler")]
    for name, supply, temperature in moved:
        plan.append(Run("model_line.sp", f"line_{name}", supply, temperature, replace=top_pair))
    plan.append(Run("model_deskew.sp", "deskew"))
    plan.append(Run("model_clock.sp", "clock", channel=True))
    for name, supply, temperature in moved:
        plan.append(Run("model_clock.sp", f"clock_{name}", supply, temperature, channel=True))
        plan.append(Run("model_deskew.sp", f"deskew_{name}", supply, temperature, replace=deskew_codes))
    return plan, moved


def phase_trim_steps(deskew):
    """Mean delay step a code of each phase's trim over its whole range, deskew at mid range."""
    steps = []
    for phase in ("even", "odd"):
        low, high = (deskew[phase].get(DESKEW_MID * 100 + trim) for trim in (PHASE_TRIM_LOW, PHASE_TRIM_HIGH))
        if low is None or high is None:
            raise RuntimeError(f"deskew run lacks the {phase} phase at trims {PHASE_TRIM_LOW} and {PHASE_TRIM_HIGH}")
        step = (high - low) / (PHASE_TRIM_HIGH - PHASE_TRIM_LOW)
        if step <= 0:
            raise RuntimeError(f"the {phase} trim does not add delay: {low:.2f} ps at trim {PHASE_TRIM_LOW}, "
                               f"{high:.2f} ps at {PHASE_TRIM_HIGH}")
        steps.append(step)
    return steps


def path_delays(figures, period_ps):
    """Delays from ck and ckb to the four sampling clocks, each phase's rise paired with the rise that made it."""
    names = ["path_data_ps", "path_datab_ps", "path_edge_ps", "path_edgeb_ps"]
    data, datab, edge, edgeb = need(figures, names, "path")
    for name, value in zip(names, (data, datab, edge, edgeb)):
        if not 0 < value < 4 * period_ps:
            raise RuntimeError(f"path: {name} = {value:.2f} ps lies outside 0 to {4 * period_ps:.0f} ps")
    # A rise paired with the wrong clock cycle sits a whole period away from the others.
    if max(data, datab, edge, edgeb) - min(data, datab, edge, edgeb) > period_ps / 4:
        raise RuntimeError(f"path: the four phases take {data:.2f}, {datab:.2f}, {edge:.2f} and {edgeb:.2f} ps, "
                           "more than a quarter period apart")
    return {"data": data, "datab": datab, "edge": edge, "edgeb": edgeb}


def moved_path(path, line, deskew, moved_line, moved_deskew):
    """The lane's path with the supply or temperature moved, scaled by the change of the line at code 0 and
    the deskew at mid range, which carry all of it but the clock gate and the tap gate (about 17 ps at tt)."""
    blocks = [(table["edge"][0], table_deskew["even"][DESKEW_MID * 100 + PHASE_TRIM_MID])
              for table, table_deskew in ((line, deskew), (moved_line, moved_deskew))]
    (line_at, deskew_at), (moved_line_at, moved_deskew_at) = blocks
    if min(line_at, deskew_at, moved_line_at, moved_deskew_at) <= 0:
        raise RuntimeError(f"path scaling needs positive block delays, not {blocks}")
    scale = (moved_line_at + moved_deskew_at) / (line_at + deskew_at)
    return {phase: delay * scale for phase, delay in path.items()}


def clock_fixed(clock, path):
    """Pad crossing to each sampling clock at code 0, deskew mid and trims mid, and the odd phases' spacing error."""
    receiver, receiverb = need(clock, ["receiver_ps", "receiverb_ps"], "clock")
    return {"clock_data_ps": receiver + path["data"],
            "clock_edge_ps": receiver + path["edge"],
            "clock_spacing_data_ps": (receiverb - receiver) + (path["datab"] - path["data"]),
            "clock_spacing_edge_ps": (receiverb - receiver) + (path["edgeb"] - path["edge"])}


def clock_path(clock, path, line, deskew):
    """Fixed path to ckd, and the range of the data tap and the deskew."""
    fixed = clock_fixed(clock, path)["clock_data_ps"]
    top = line["data"][LINE_TOP[1]] - line["edge"][0]
    top += deskew["even"][63 * 100 + PHASE_TRIM_MID] - deskew["even"][0 * 100 + PHASE_TRIM_MID]
    return fixed, top


def line_tables(figures):
    tables = {kind: keyed(figures, f"{kind}_ps_at_") for kind in ("edge", "edgeb", "data", "datab")}
    if not tables["edge"] or not tables["data"]:
        raise RuntimeError("line run gave no delay")
    return tables


def deskew_tables(figures):
    return {"even": keyed(figures, "deskew_ps_"), "odd": keyed(figures, "deskewb_ps_")}


def characterise(corner, held=False, workers=PARALLEL_RUNS):
    plan, moved = runs(corner, held)
    before = children_cpu_seconds()
    # worker processes, each running one deck at a time, so each deck's CPU time is its own
    with ProcessPoolExecutor(workers) as pool:
        futures = {pool.submit(simulate, corner, run): run.label for run in plan}
        results, deck_cpu = {}, {}
        try:
            for future in as_completed(futures):
                folder, figures, cpu = future.result()
                results[futures[future]] = folder, figures
                deck_cpu[futures[future]] = cpu
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # sampler
    folder, sampler = results["sampler"]
    waves = measure.read_waveforms(folder / "sampler_aperture.txt", ["v(clk)", "v(diff)", "v(q)"])
    sampling_delay = aperture(waves["time"], waves["v(clk)"], waves["v(diff)"], waves["v(q)"], corner.vdd)
    resolve_large, resolve_small = need(sampler, [f"resolve_ps_at_{int(level)}" for level in RESOLVE_LEVELS_MV], "sampler")
    raised, lowered = need(sampler, [f"offset_mv_at_{TRIM_MAGNITUDE}", f"offset_mv_at_{16 + TRIM_MAGNITUDE}"], "sampler")
    reset_ff, decided_ff = need(sampler, ["input_reset_ff", "input_decided_ff"], "sampler")
    input_ff = (reset_ff + decided_ff) / 2

    # CTLE with the measured sampler load
    ctle_run = Run("model_ctle.sp", "ctle", replace={r"^\.param sampler_input=.*$": f".param sampler_input={input_ff:.4g}f"})
    folder, _, deck_cpu["ctle"] = simulate(corner, ctle_run)
    names = ["pad_real", "pad_imag", "out_real", "out_imag", "padp_real", "padp_imag", "source_real", "source_imag"]
    table = measure.read_waveforms(folder / "model_ctle.txt", names)
    frequency = table["time"]
    pad = table["pad_real"] + 1j * table["pad_imag"]
    out = table["out_real"] + 1j * table["out_imag"]
    resistance, capacitance, input_error = receiver_input(
        frequency, pad, table["padp_real"] + 1j * table["padp_imag"], table["source_real"] + 1j * table["source_imag"])
    fit = fit_ctle(frequency, out / pad)
    if fit["magnitude_error_db"] > FIT_LIMIT_DB or fit["phase_error_deg"] > FIT_LIMIT_DEGREES:
        raise RuntimeError(f"CTLE fit misses its AC points by {fit['magnitude_error_db']:.2f} dB "
                           f"and {fit['phase_error_deg']:.1f} degrees")

    # clock path
    period_ps = 2e12 / corner.bitrate
    path = path_delays(results["path"][1], period_ps)
    line = line_tables(results["line"][1])
    deskew = deskew_tables(results["deskew"][1])
    clock = results["clock"][1]
    line_data = added(line["data"], line["data"].keys())
    line_edge = added(line["edge"], line["edge"].keys())
    deskew_mid = [code * 100 + PHASE_TRIM_MID for code in (0, 16, 32, 48, 63)]
    deskew_even = added({key // 100: value for key, value in deskew["even"].items() if key in deskew_mid}, [0, 16, 32, 48, 63])
    trim_even, trim_odd = phase_trim_steps(deskew)
    fixed, top = clock_path(clock, path, line, deskew)

    coefficients = {}
    for name, supply, temperature in moved:
        moved_line = line_tables(results[f"line_{name}"][1])
        moved_deskew = deskew_tables(results[f"deskew_{name}"][1])
        # Scale the path rather than run the lane deck twice more, because over five corners the scaled
        # change lies within 0.43 ps of the deck's own (doc/notes/model_path_tolerance.rst).
        moved_fixed, moved_top = clock_path(results[f"clock_{name}"][1],
                                            moved_path(path, line, deskew, moved_line, moved_deskew),
                                            moved_line, moved_deskew)
        change = (supply - corner.vdd) if supply is not None else (temperature - corner.temperature)
        unit = "v" if supply is not None else "c"
        coefficients[f"path_per_{unit}"] = coefficient(fixed, moved_fixed, change)
        coefficients[f"range_per_{unit}"] = coefficient(top, moved_top, change)
    cpu_seconds = children_cpu_seconds() - before

    parameters = {
        "bitrate": corner.bitrate,
        "vdd_v": corner.vdd,
        "temperature_c": corner.temperature,
        "transmitter_swing_v": transmitter.HS_HIGH - transmitter.HS_LOW,
        "transmitter_edge_ps": transmitter.HS_EDGE * 1e12,
        "transmitter_source_ohm": transmitter.SOURCE_RESISTANCE,
        "receiver_resistance_ohm": resistance,
        "receiver_capacitance_ff": capacitance * 1e15,
        "ctle_gain": fit["gain"],
        **{f"ctle_zero_hz_{k}": value for k, value in enumerate(fit["zeros"])},
        **{f"ctle_pole_hz_{k}": value for k, value in enumerate(fit["poles"])},
        "sampler_aperture_ps": sampling_delay * 1e12,
        "sampler_trim_step_mv": trim_step(raised, lowered, TRIM_MAGNITUDE),
        "sampler_offset_sigma_mv": OFFSET_SIGMA_MV,
        "sampler_noise_mv": NOISE_MV,
        "sampler_resolve_ps": resolve_large,
        "sampler_regeneration_ps": regeneration(resolve_large, resolve_small, *RESOLVE_LEVELS_MV),
        "sampler_input_ff": input_ff,
        "jitter_ps": JITTER_PS,
        **clock_fixed(clock, path),
        **{f"line_data_ps_at_{code}": value for code, value in line_data.items()},
        **{f"line_edge_ps_at_{code}": value for code, value in line_edge.items()},
        **{f"deskew_ps_at_{code}": value for code, value in deskew_even.items()},
        "phase_trim_even_step_ps": trim_even,
        "phase_trim_odd_step_ps": trim_odd,
        "phase_skew_sigma_ps": PHASE_SKEW_SIGMA_PS,
        **coefficients,
    }
    checks = {
        "ctle_fit_magnitude_error_db": fit["magnitude_error_db"],
        "ctle_fit_phase_error_deg": fit["phase_error_deg"],
        "receiver_input_fit_error": input_error,
        "clock_pad_swing_mv": clock.get("pad_swing_mv", float("nan")),
        "characterise_cpu_s": cpu_seconds,
        **{f"deck_cpu_s_{label}": deck_cpu[label] for label in sorted(deck_cpu)},
        **{f"deck_{name}_{label}": figures[name] for label, (_, figures) in sorted(results.items())
           for name in ("newton_iterations", "time_points") if name in figures},
        **{name: results["path"][1].get(name, float("nan"))
           for name in ("path_gate_ps", "path_line_ps", "path_tap_gate_ps", "path_deskew_ps")},
    }
    return parameters, checks


def write_parameters(path, parameters, corner):
    lines = [f"# receive-path model parameters, corner {corner.name}, from benches/characterise.py"]
    lines += [f"{name} = {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def model_figures(path):
    """The model's own figures for the parameter file, from the model's command-line tool."""
    MODEL_BUILD.mkdir(parents=True, exist_ok=True)
    # Hold a lock while make runs, because characterisations that run side by side share the build.
    with open(MODEL_BUILD / "make.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        subprocess.run(["make", "-s", "-C", str(MODEL), f"BUILD={MODEL_BUILD}"], check=True)
    result = subprocess.run([str(MODEL_BUILD / "ermin_eye"), str(path), "4e9", "--errors"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"model failed on {path}: {result.stderr.strip()}")
    return spice.measures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--folder", help="run folder, build/dev/model/characterise_CORNER by default")
    parser.add_argument("--workers", type=int, default=PARALLEL_RUNS, help="decks run at once, one thread each")
    parser.add_argument("--held", action="store_true",
                        help="no supply and temperature coefficients, for a model whose conditions stay at the corner")
    options = parser.parse_args()

    if options.corner:
        folder = options.folder or ROOT / "build" / "dev" / "model" / f"characterise_{options.corner}"
        corner = Corner.for_corner(options.corner, folder)
    else:
        corner = Corner.from_signoff()
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    parameters, checks = characterise(corner, options.held, options.workers)
    path = corner.folder / PARAMETERS
    write_parameters(path, parameters, corner)
    for name, value in {**parameters, **checks, **model_figures(path)}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
