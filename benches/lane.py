"""Lane bench: one burst from STOP through the channel and the transistor lane, back to STOP.

The bench first characterises what it needs to choose the delay codes (the sampler's aperture, the
data crossings against ckd at code zero, and the delay line at three codes), then runs the burst with
those codes and measures it. Deck writing lives in decks.py and the measurements in measure.py.
"""

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks
import measure
import model_eye
import spice
import transmitter
from burst import CHANNEL_DELAY, Burst
from decks import TABLE_CODES, bus
from prbs import SYNC_BITS

CLOCK_NETS = ["gck", "gckb", "ckd", "ckdb", "cke", "ckeb"]
SETTLED_CLOCK = 2e-9
POWER_GUARD = 0.5e-9


class Cost:
    """ngspice's own counts of every deck and the CPU time of the whole bench."""

    def __init__(self):
        self.decks = {}

    def run(self, setup, name, text, timeout=1800):
        path = setup.folder / f"{name}.sp"
        path.write_text(text)
        log = spice.run(path, setup.folder, timeout=timeout)
        counts = {}
        for key, pattern in (("newton_iterations", r"Total iterations\s*=\s*(\d+)"),
                             ("time_points", r"Transient timepoints\s*=\s*(\d+)")):
            match = re.search(pattern, log)
            if not match:
                raise spice.SimulationError(f"{name}.sp printed no '{key}' count")
            counts[key] = int(match.group(1))
        self.decks[name] = counts
        return log

    @staticmethod
    def cpu_seconds():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def aperture(waves, vdd):
    """Delay from the clock's mid-swing crossing to the instant at which the sampler takes its input."""
    time = waves["time"]
    clock = measure.crossings(time, waves["v(clk)"], vdd / 2, "rise")
    steps = measure.crossings(time, waves["v(inp)"] - waves["v(inn)"], 0.0, "both")
    period = float(np.median(np.diff(clock)))
    delays, taken = [], []
    for cycle, step in enumerate(steps):
        edge = clock[np.argmin(np.abs(clock - step))]
        sign = 1 if cycle % 2 == 0 else -1
        decision = measure.sample(time, waves["v(q)"], [edge + period / 2])[0] > vdd / 2
        delays.append(step - edge)
        taken.append(decision == (sign > 0))
    delays, taken = np.array(delays), np.array(taken)
    order = np.argsort(delays)
    delays, taken = delays[order], taken[order]
    if not taken[0] or taken[-1]:
        raise RuntimeError("aperture run: the sampling instant lies outside the swept range")
    boundary = int(np.argmin(taken))
    if taken[boundary:].any():
        raise RuntimeError("aperture run: decisions are not monotonic in the step time")
    return float((delays[boundary - 1] + delays[boundary]) / 2)


def data_timing(waves, burst, vdd, sampling_delay):
    """Delay to add to ckd so that the samplers take the eye centre, modulo one UI."""
    ui = burst.ui
    end = waves["time"][-1]
    differential = waves["v(xl.sp)"] - waves["v(xl.sn)"]
    crossings = measure.crossings(waves["time"], differential, 0.0, "both")
    clock = measure.crossings(waves["time"], waves["v(xl.ckd)"], vdd / 2, "rise")
    crossings = crossings[(crossings > 2.0e-9) & (crossings < end - 0.1e-9)]
    clock = clock[(clock > end - SETTLED_CLOCK) & (clock < end - 0.1e-9)]
    if len(crossings) < 8 or len(clock) < 4:
        raise RuntimeError(f"timing run: {len(crossings)} data crossings and {len(clock)} clock edges")
    phase_data = circular_mean(np.mod(crossings + ui / 2, ui), ui)
    phase_clock = circular_mean(np.mod(clock, ui), ui)
    return float(np.mod(phase_data - sampling_delay - phase_clock, ui))


def circular_mean(phases, period):
    angles = 2 * np.pi * np.asarray(phases) / period
    return float(np.mod(np.angle(np.mean(np.exp(1j * angles))), 2 * np.pi) * period / (2 * np.pi))


def delay_table(waves, vdd):
    """Delay added by the data and edge taps at each code of TABLE_CODES, against code zero.

    The settled phase of each tap, modulo the clock period, gives the delay finely, and the first edge
    through each line after the clock starts gives the whole number of periods.
    """
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ck)"], vdd / 2, "rise")
    if len(reference) < 6:
        raise RuntimeError("table run: the clock has too few edges")
    period = float(np.median(np.diff(reference)))
    settled = time[-1] - 4 * period

    def rising(name):
        edges = measure.crossings(time, waves[name], vdd / 2, "rise")
        edges = edges[edges > reference[0]]
        if len(edges) < 2 or edges[-1] < settled:
            raise RuntimeError(f"table run: {name} has too few edges")
        return edges

    def delays(kind):
        first = np.array([rising(f"v({kind}{index})")[0] - reference[0] for index in range(len(TABLE_CODES))])
        phases = []
        for index in range(len(TABLE_CODES)):
            edges = rising(f"v(c{kind}{index})")
            phases.append(circular_mean(np.mod(edges[edges > settled] - reference[0], period), period))
        fine = np.array(phases) - phases[0]
        whole = np.round((first - first[0] - fine) / period)
        return fine + whole * period

    return delays("d"), delays("e")


def code_for(added, table):
    """Code nearest the wanted added delay, interpolated in the table."""
    if not np.all(np.diff(table) > 0):
        raise RuntimeError("table run: the added delay does not grow with the code")
    if added > table[-1]:
        raise RuntimeError(f"wanted {added * 1e12:.1f} ps beyond the line's {table[-1] * 1e12:.1f} ps")
    return int(round(np.interp(added, table, TABLE_CODES)))


def choose_codes(offset, data_table, edge_table, ui):
    """Data tap at the eye centre, edge tap half a UI earlier, both inside the line's range."""
    data_added = offset if offset >= ui / 2 else offset + ui
    edge_added = data_added - ui / 2
    coded = 2 * code_for(data_added, data_table)
    codee = code_for(edge_added, edge_table)
    return coded, codee, True


def clock_figures(waves, burst, vdd):
    time = waves["time"]
    pulses = [measure.clock_pulse_min(time, waves[f"v(xl.{net})"], vdd / 2, burst.gate_open, burst.div_hold)
              for net in CLOCK_NETS]
    edges = measure.edges_before(time, waves["v(xl.ckd)"], waves["v(bclk)"], vdd / 2, burst.gate_open)
    spread = measure.byte_phase_spread(time, [waves["v(bclk)"], waves["v(xl.bclkd)"], waves["v(bclke)"]],
                                       vdd / 2, burst.gate_open, burst.div_hold, leads=[0, 0, burst.ui / 2])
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
    results.update(clock_figures(waves, burst, vdd))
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
    burst = Burst(bitrate=setup.bitrate, payload_bits=options.payload_bits).check()
    cost = Cost()
    temperature = spice.corners()[options.corner]["temp"] if options.corner else float(os.environ["SIGNOFF_TEMP"])
    # The model's characterisation runs beside the transistor decks, so the bench takes no longer.
    characterisation = model_eye.Characterisation(setup.folder / model_eye.SUBFOLDER, setup.header, setup.netlist,
                                                  setup.corner, setup.vdd, temperature, setup.bitrate)
    try:
        results, eye_data, payload = lane_run(setup, burst, cost, options)
        try:
            parameters = characterisation.wait()
            failure = None
        except model_eye.ModelEyeError as error:
            failure = error
    finally:
        characterisation.stop()
    results["cpu_seconds"] = Cost.cpu_seconds()
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    np.savez_compressed(setup.folder / "eye.npz", **{key: np.asarray(value) for key, value in eye_data.items()})
    (setup.folder / "figures.json").write_text(json.dumps({"figures": results, "decks": cost.decks}, indent=1))
    if failure:
        print(f"lane: {failure}", file=sys.stderr)
        return 1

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
    (setup.folder / "figures.json").write_text(json.dumps({"figures": results, "decks": cost.decks}, indent=1))
    return 0


def lane_run(setup, burst, cost, options):
    cost.run(setup, "aperture", decks.aperture_deck(setup))
    sampling_delay = aperture(measure.read_waveforms(setup.folder / "aperture.txt",
                                                     ["v(clk)", "v(inp)", "v(inn)", "v(q)"]), setup.vdd)

    cost.run(setup, "timing", decks.timing_deck(setup, burst))
    offset = data_timing(measure.read_waveforms(setup.folder / "timing.txt",
                                                ["v(xl.sp)", "v(xl.sn)", "v(xl.ckd)", "v(xl.cke)"]),
                         burst, setup.vdd, sampling_delay)

    cost.run(setup, "table", decks.table_deck(setup))
    data_table, edge_table = delay_table(measure.read_waveforms(setup.folder / "table.txt", decks.table_vectors()),
                                         setup.vdd)
    coded, codee, edge_leads = choose_codes(offset, data_table, edge_table, burst.ui)
    print(f"sampler_aperture_ps = {sampling_delay * 1e12:.2f}")
    print(f"timing_offset_ps = {offset * 1e12:.2f}")
    print(f"line_range_ps = {data_table[-1] * 1e12:.2f}")
    print(f"code_data = {coded}")
    print(f"code_edge = {codee}")

    payload = transmitter.payload(burst)
    cost.run(setup, "lane", decks.lane_deck(setup, burst, coded, codee), timeout=6300)
    waves = measure.read_waveforms(setup.folder / "lane.txt", decks.lane_vectors())
    results, eye_data = figures(waves, burst, payload, setup.vdd, edge_leads)
    results["sim_time_ns"] = burst.end * 1e9
    results["newton_iterations"] = cost.decks["lane"]["newton_iterations"]
    results["time_points"] = cost.decks["lane"]["time_points"]
    return results, eye_data, payload


if __name__ == "__main__":
    sys.exit(main())
