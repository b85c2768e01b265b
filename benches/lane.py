"""Lane bench: one burst from STOP through the channel and the transistor lane, back to STOP.

The bench characterises the blocks at the corner, trains the real logic on the model built from them,
and runs the burst with lane 0's trained codes and the enable timing of the logic's last burst. It then
measures the burst and sets the model's eye beside the transistor one. Deck writing lives in decks.py
and the measurements in measure.py.
"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import burst as timeline
import decks
import harness
import measure
import model_eye
import spice
import transmitter
from burst import CHANNEL_DELAY, Burst
from decks import bus
from prbs import SYNC_BITS

CLOCK_NETS = ["gck", "gckb", "ckd", "ckdb", "cke", "ckeb"]
POWER_GUARD = 0.5e-9
PHASES = ("data_even", "data_odd", "edge_even", "edge_odd")
CODE_LIMITS = {"coded": 1023, "codee": 511, "deskew_data": 63, "deskew_edge": 63,
               **{f"phase_trim_{phase}": 31 for phase in PHASES}, **{f"sampler_trim_{phase}": 31 for phase in PHASES}}
ENABLE_CHANGES = [f"{name}_{edge}" for name in decks.ENABLES for edge in ("rise", "fall")]
# The transistor lane carries no mismatch, so the model that trains its codes carries none either.
MISMATCH_FREE = {"phase_skew_sigma_ps": 0, "sampler_offset_sigma_mv": 0}
# One tracking burst after training, at the corner's own supply and temperature, because the bench logs
# the enable changes of its last burst only.
TRAINING_MS = 0.02
TRAINING_BURST_BYTES = 32
TRAINING_TIMEOUT = 600
LOGIC_LANES = 4
# an accurate lane deck took up to 64 CPU minutes under CI's load
LANE_TIMEOUT = 5400
# wclk_period_ps of the logic bench's Setup, the host clock 250 ppm slow
LOGIC_WORD = 2000.5e-12
WORD_TOLERANCE = 0.05


class Cost:
    """ngspice's own counts of every deck and the CPU time of the whole bench."""

    def __init__(self):
        self.decks = {}

    def run(self, setup, name, text, timeout=1800):
        path = setup.folder / f"{name}.sp"
        path.write_text(text)
        log = spice.run(path, setup.folder, timeout=timeout)
        self.decks[name] = spice.counts(log, f"{name}.sp")
        return log

    @staticmethod
    def cpu_seconds():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class CodeError(ValueError):
    pass


def read_codes(path):
    """Lane 0's codes and the enable changes of the last burst, in seconds from LP-01, from a codes file."""
    path = Path(path)
    if not path.is_file():
        raise CodeError(f"no codes file {path}")
    codes, changes = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or not value:
            raise CodeError(f"{path} line {number} is garbled: {line!r}")
        if name in codes or name in changes:
            raise CodeError(f"{path} gives {name} twice")
        if name in CODE_LIMITS:
            if not re.fullmatch(r"-?\d+", value):
                raise CodeError(f"{path}: {name} = {value} is not a whole code")
            if not 0 <= int(value) <= CODE_LIMITS[name]:
                raise CodeError(f"{path}: {name} = {value} lies outside 0 to {CODE_LIMITS[name]}")
            codes[name] = int(value)
        elif name.endswith("_ns") and name[:-3] in ENABLE_CHANGES:
            try:
                time = float(value)
            except ValueError:
                raise CodeError(f"{path}: {name} = {value} is not a time") from None
            if not math.isfinite(time):
                raise CodeError(f"{path}: {name} = {value} is not a time")
            changes[name[:-3]] = time * 1e-9
        else:
            raise CodeError(f"{path} line {number} names nothing the lane takes: {line!r}")
    missing = [name for name in list(CODE_LIMITS) + ENABLE_CHANGES if name not in codes and name not in changes]
    if missing:
        raise CodeError(f"{path} gives no {', '.join(missing)}")
    return codes, changes


def words_between(changes, later, earlier):
    words = (changes[later] - changes[earlier]) / LOGIC_WORD
    if abs(words - round(words)) > WORD_TOLERANCE:
        raise CodeError(f"the logic's {later} lies {words:.3f} words after its {earlier}, off the word clock")
    return round(words)


def logic_timing(changes, package):
    """The lane deck's timing constants as the logic's log shows them, checked against the deck's schedule.

    The gate delay, the divider hold and the LP acceptance latency are taken from the log. Every other
    distance between two enable changes that decks.lane_schedule fixes must match the log, because
    the deck cannot follow the logic there. The latency counts whole words after the first word edge
    behind LP-01, and the log cannot tell synchroniser flops from filter words, so the package's
    synchroniser is kept. The log holds no instant for the sync byte, so where the edge tap closes
    after it is not checked here.
    """
    latency = changes["ctle_en_rise"] / LOGIC_WORD
    accepted = math.ceil(latency - 1e-6) - 1
    timing = dict(package)
    timing["LP_FILTER_WORDS_RESET"] = accepted - (package["LP_SYNC_STAGES"] - 1)
    if timing["LP_FILTER_WORDS_RESET"] < 1:
        raise CodeError(f"the logic accepted LP-01 {latency:.2f} words after it arrived, inside its synchroniser")
    timing["GATE_DELAY_WORDS_RESET"] = words_between(changes, "gate_en_rise", "ctle_en_rise")
    timing["DIV_RESET_AFTER_GATE_WORDS"] = words_between(changes, "div_rstb_fall", "gate_en_fall")
    fixed = [("div_rstb_rise", "ctle_en_rise", 1),
             ("edes_en_rise", "ddes_en_rise", 0),
             ("edes_en_fall", "etap_en_fall", 0),
             ("ddes_en_fall", "dtap_en_fall", 0),
             ("gate_en_fall", "dtap_en_fall", timing["LP_FILTER_WORDS_RESET"] - 1),
             ("ctle_en_fall", "gate_en_fall", 0),
             ("term_en_fall", "gate_en_fall", 0),
             ("dtap_en_rise", "div_rstb_fall", 1),
             ("etap_en_rise", "div_rstb_fall", 1)]
    for name in ("bias_en", "clkterm_en", "clkctle_en", "clkrx_en"):
        fixed += [(f"{name}_rise", "ctle_en_rise", 0), (f"{name}_fall", "gate_en_fall", 1)]
    for later, earlier, words in fixed:
        found = words_between(changes, later, earlier)
        if found != words:
            raise CodeError(f"the logic's {later} comes {found} words after its {earlier}, the lane deck's "
                            f"schedule {words}")
    return timing


def line_of(lines, name):
    """Index of the one line that sets a parameter; missing or repeated fails."""
    found = [index for index, line in enumerate(lines) if line.partition("=")[0].strip() == name]
    if len(found) != 1:
        raise CodeError(f"the model parameters give {name} {len(found)} times, not once")
    return found[0]


def mismatch_free(text):
    """A model parameter file with the mismatch sigmas set to zero; a file without them fails."""
    lines = text.splitlines()
    for name, value in MISMATCH_FREE.items():
        lines[line_of(lines, name)] = f"{name} = {value}"
    return "\n".join(lines) + "\n"


def written_value(text, name):
    """A parameter's value exactly as the file writes it."""
    lines = text.splitlines()
    return lines[line_of(lines, name)].partition("=")[2].strip()


def start_conditions(text, vdd, temperature):
    """The supply and temperature to hold, as the file writes them, since the model refuses any other.

    The run's own values must agree with them, or the file was characterised elsewhere.
    """
    written = written_value(text, "vdd_v"), written_value(text, "temperature_c")
    if not (math.isclose(float(written[0]), vdd, abs_tol=1e-9) and math.isclose(float(written[1]), temperature, abs_tol=1e-9)):
        raise CodeError(f"the model parameters hold {written[0]} V and {written[1]} C, not the run's {vdd:g} V and {temperature:g} C")
    return written


def train(setup, parameters, temperature):
    """Train the logic on the model at the corner's own supply and temperature and read lane 0's codes."""
    lane_parameters = setup.folder / "training_parameters.txt"
    text = mismatch_free(Path(parameters).read_text())
    start_vdd, start_temperature = start_conditions(text, setup.vdd, temperature)
    lane_parameters.write_text(text)
    codes_path = setup.folder / "codes.txt"
    codes_path.unlink(missing_ok=True)
    binary = harness.binary(setup.folder.parent / "logic_bench")
    log = setup.folder / "training.log"
    # Not echoed, so that none of the logic's figures (its errors and bits among them) reaches the lane's.
    try:
        figures = harness.run(binary, ["--drift", "--hold", "--parameters", lane_parameters, "--duration-ms", TRAINING_MS,
                                       "--burst-bytes", TRAINING_BURST_BYTES, "--start-vdd", start_vdd,
                                       "--start-temperature", start_temperature, "--codes", codes_path],
                              log, timeout=TRAINING_TIMEOUT, echo=False)
    except harness.BenchError as error:
        raise CodeError(f"the logic bench failed: {error}, see {log}") from None
    trained, failed = figures.get("trained_lanes"), figures.get("failed_lanes")
    if trained != LOGIC_LANES or failed != 0:
        raise CodeError(f"the logic trained {trained} lanes and failed {failed}, see {log}")
    for name in ("missed_sync", "missed_data"):
        if name not in figures:
            raise CodeError(f"the logic bench printed no {name}, see {log}")
        if figures[name] != 0:
            raise CodeError(f"the logic's training run gives {name} = {figures[name]:g}, see {log}")
    problem = re.search(r"(?m)^first problem: (.*)$", log.read_text())
    if problem:
        raise CodeError(f"the logic's training run reports a problem ({problem.group(1)}), see {log}")
    codes, changes = read_codes(codes_path)
    return codes, changes, figures


class Trained:
    """Lane 0's codes and the burst timing that the logic trains on the model of the corner's own blocks."""

    def __init__(self, characterisation, parameters, codes, logic, burst, aperture):
        self.characterisation = characterisation
        self.parameters = parameters
        self.codes = codes
        self.logic = logic
        self.burst = burst
        self.aperture = aperture

    @classmethod
    def at(cls, setup, temperature, payload_bits):
        # The training holds the corner's supply and temperature, so the moved decks are not run.
        characterisation = model_eye.Characterisation(setup.folder / model_eye.SUBFOLDER, setup.header, setup.netlist,
                                                      setup.corner, setup.vdd, temperature, setup.bitrate, held=True)
        try:
            parameters = characterisation.wait()
            codes, changes, logic = train(setup, parameters, temperature)
            burst = Burst(bitrate=setup.bitrate, payload_bits=payload_bits,
                          timing=logic_timing(changes, timeline.timing_constants())).check()
            aperture = spice.measures(Path(parameters).read_text())["sampler_aperture_ps"] * 1e-12
        finally:
            characterisation.stop()
        return cls(characterisation, parameters, codes, logic, burst, aperture)

    def report(self, setup, temperature):
        print(f"lane: codes and enable timing from {setup.folder / 'codes.txt'}, trained by the logic on the model "
              f"at {setup.vdd:g} V and {temperature:g} C with mismatch off")
        print(f"logic_training_bursts = {self.logic['training_bursts']:g}")
        for name, value in self.codes.items():
            print(f"code_{name} = {value}")
        for name in ("LP_FILTER_WORDS_RESET", "GATE_DELAY_WORDS_RESET", "DIV_RESET_AFTER_GATE_WORDS"):
            print(f"logic_{name.lower()} = {self.burst.timing[name]}")


def sampling_offsets(waves, vdd, first, ui, bits, centre_ui, aperture):
    """Where the data samplers take the payload against the eye centre, even on ckd and odd on ckdb."""
    start, stop = first + 8 * ui, first + bits * ui
    offsets = {}
    for phase, net in (("even", "ckd"), ("odd", "ckdb")):
        edges = measure.crossings(waves["time"], waves[f"v(xl.{net})"], vdd / 2, "rise")
        edges = edges[(edges >= start) & (edges <= stop)]
        offsets[f"sampling_offset_{phase}_ui"] = measure.sampling_offset(edges + aperture, first, ui, centre_ui)
    return offsets


def clock_figures(waves, burst, vdd, edge_leads):
    time = waves["time"]
    pulses = [measure.clock_pulse_min(time, waves[f"v(xl.{net})"], vdd / 2, burst.gate_open, burst.div_hold)
              for net in CLOCK_NETS]
    edges = measure.edges_before(time, waves["v(xl.ckd)"], waves["v(bclk)"], vdd / 2, burst.gate_open)
    spread = measure.byte_phase_spread(time, [waves["v(bclk)"], waves["v(xl.bclkd)"], waves["v(bclke)"]],
                                       vdd / 2, burst.gate_open, burst.div_hold,
                                       leads=[0, 0, burst.ui / 2 if edge_leads else -burst.ui / 2])
    after_gate = time > burst.gate_open
    high, low = measure.pulse_widths(time[after_gate], waves["v(bclk)"][after_gate], vdd / 2)
    return {"clock_pulse_min_ps": min(pulses) * 1e12, "ckd_edges_before_bclk": edges,
            "byte_phase_spread_ps": spread * 1e12, "bclk_high_min_ps": high * 1e12, "bclk_low_min_ps": low * 1e12}


def figures(waves, burst, payload, vdd, edge_leads):
    time = waves["time"]
    bus_data = [waves[f"v({name})"] for name in bus("d", 7)[::-1]]
    bus_edge = [waves[f"v({name})"] for name in bus("e", 7)[::-1]]
    data_bytes = measure.bytes_from_bus(time, bus_data, waves["v(bclk)"], vdd / 2)
    edge_bytes = measure.bytes_from_bus(time, bus_edge, waves["v(bclke)"], vdd / 2)
    data_bits = measure.bits_from_bytes(data_bytes)
    edge_bits = measure.bits_from_bytes(edge_bytes)
    result = measure.check_prbs(data_bits, payload, SYNC_BITS)

    sync_index = result["offset"]
    window = slice(max(sync_index - 4, 0), sync_index + 8)
    votes = measure.edge_votes(data_bits[window], edge_bits[window], edge_leads)

    differential = waves["v(xl.sp)"] - waves["v(xl.sn)"]
    sent = list(SYNC_BITS) + list(payload)
    sync_at_pads = burst.sync_start + CHANNEL_DELAY
    first = measure.align(time, differential, sent, burst.ui, sync_at_pads - 0.5e-9, sync_at_pads + 1.5e-9)
    eye = measure.eye(time, differential, sent[8:], first + 8 * burst.ui, burst.ui)

    data_window = (burst.sync_found + POWER_GUARD, burst.payload_end + CHANNEL_DELAY - POWER_GUARD)
    hs_power = measure.average_power(time, waves["i(vip)"], vdd, *data_window)
    before = measure.average_power(time, waves["i(vip)"], vdd, *burst.before_window)
    after = measure.average_power(time, waves["i(vip)"], vdd, *burst.after_window)
    before_pct = measure.lp_power_percent(before, hs_power)
    after_pct = measure.lp_power_percent(after, hs_power)
    results = {
        "errors": result["errors"],
        "bits_checked": result["bits_checked"],
        "eye_height_mv": eye["height"] * 1e3,
        "eye_width_ui": eye["width"],
        "eye_best_height_mv": eye["best_height"] * 1e3,
        "energy_pj_per_bit": measure.energy_per_bit(hs_power, burst.bitrate) * 1e12,
        "hs_power_mw": hs_power * 1e3,
        "lp_power_before_uw": before * 1e6,
        "lp_power_after_uw": after * 1e6,
        "lp_power_before_pct": before_pct,
        "lp_power_after_pct": after_pct,
        "lp_power_pct": max(before_pct, after_pct),
        "votes_early": votes["early"],
        "votes_late": votes["late"],
    }
    results.update(clock_figures(waves, burst, vdd, edge_leads))
    return results, {"time": time, "differential": differential, "first": first, "ui": burst.ui, "bits": sent,
                     "centre_ui": eye["centre_ui"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--folder", default="build/dev/lane")
    parser.add_argument("--payload-bits", type=int, default=Burst.payload_bits)
    options = parser.parse_args()

    setup = decks.Setup.for_corner(options.corner, options.folder) if options.corner else decks.Setup.from_signoff()
    spice.prepare(setup.folder)
    cost = Cost()
    temperature = spice.corners()[options.corner]["temp"] if options.corner else float(os.environ["SIGNOFF_TEMP"])
    try:
        trained = Trained.at(setup, temperature, options.payload_bits)
    except (model_eye.ModelEyeError, harness.BenchError, CodeError, ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    characterisation, parameters, codes, burst = trained.characterisation, trained.parameters, trained.codes, trained.burst
    trained.report(setup, temperature)

    results, eye_data, payload = lane_run(setup, burst, cost, codes, trained.aperture)
    results["cpu_seconds"] = Cost.cpu_seconds()
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    np.savez_compressed(setup.folder / "eye.npz", **{key: np.asarray(value) for key, value in eye_data.items()})
    (setup.folder / "figures.json").write_text(json.dumps({"figures": results, "codes": codes, "decks": cost.decks},
                                                          indent=1))

    try:
        model = model_eye.model_eye(parameters, burst, payload, setup.folder)
        figures = {"model_eye_height_mv": model["height"] * 1e3,
                   "model_eye_width_ui": model["width"],
                   "model_eye_ratio": model_eye.ratio(model["height"], results["eye_height_mv"] / 1e3),
                   "characterise_cpu_seconds": characterisation.figures()["characterise_cpu_s"]}
    except (model_eye.ModelEyeError, ValueError, KeyError) as error:
        print(f"lane: model eye: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    results.update(figures)
    (setup.folder / "figures.json").write_text(json.dumps({"figures": results, "codes": codes, "decks": cost.decks},
                                                          indent=1))
    return 0


def lane_text(setup, burst, codes):
    return decks.lane_deck(setup, burst, codes, decks.accuracy(setup))


def lane_run(setup, burst, cost, codes, aperture):
    cost.run(setup, "lane", lane_text(setup, burst, codes), timeout=LANE_TIMEOUT)
    return lane_figures(setup, burst, cost, codes, aperture)


def lane_figures(setup, burst, cost, codes, aperture):
    """Figures of the lane deck that ran in the setup's folder, whose counts cost holds."""
    # The edge tap leads when its code lies below the data tap's, which counts half steps.
    edge_leads = 2 * codes["codee"] < codes["coded"]
    payload = transmitter.payload(burst)
    waves = measure.read_waveforms(setup.folder / "lane.txt", decks.lane_vectors())
    results, eye_data = figures(waves, burst, payload, setup.vdd, edge_leads)
    results.update(sampling_offsets(waves, setup.vdd, eye_data["first"], burst.ui, len(eye_data["bits"]),
                                    eye_data["centre_ui"], aperture))
    results["sim_time_ns"] = burst.end * 1e9
    results["newton_iterations"] = cost.decks["lane"]["newton_iterations"]
    results["time_points"] = cost.decks["lane"]["time_points"]
    return results, eye_data, payload


if __name__ == "__main__":
    sys.exit(main())
