"""Margin scan: PRBS7 errors of the transistor lane over data codes around the trained one.

The lane rows place the sampling instant at the clock edge plus the characterised sampler aperture,
the same figure the model trains with, so an error in that aperture would move training and
measurement together. The scan needs no aperture. It steps the data code away from the trained one
in eighths of a UI on each side until errors appear, bisects each edge of the error-free range down
to 1/32 UI, and sets the middle of that range against the trained code.
"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import decks
import harness
import lane
import measure
import model_eye
import spice
from burst import Burst

# offsets count 1/32 UI
STEP = 4
FINEST = 1
FARTHEST = 24
STEPS_PER_ROUND = 3
# The first round also runs the midpoints that bisection needs where the eye's width puts the edges, about
# 0.4 UI from the trained code, so the scan usually closes in two rounds of lane decks.
FIRST_GUESSES = [-16, -14, 14, 16]
MIDPOINT_LIMIT_UI = 0.1


class ScanError(ValueError):
    pass


def line_map(parameters_text, tap="data"):
    """Codes and delays of the model's piecewise-linear delay line, as the model interpolates it."""
    found = spice.measures(parameters_text)
    prefix = f"line_{tap}_ps_at_"
    points = sorted((int(name[len(prefix):]), value) for name, value in found.items() if name.startswith(prefix))
    if len(points) < 2:
        raise ScanError(f"the model parameters give {len(points)} points of the {tap} line")
    codes, delays = zip(*points)
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise ScanError(f"the {tap} line of the model parameters does not rise with the code")
    return np.array(codes, dtype=float), np.array(delays, dtype=float)


def code_at(line, trained_code, offset_ui, unit_interval):
    """The data code whose model delay lies offset_ui from the trained code's, clipped to the line."""
    codes, delays = line
    target = np.interp(trained_code, codes, delays) + offset_ui * unit_interval * 1e12
    if not delays[0] <= target <= delays[-1]:
        raise ScanError(f"an offset of {offset_ui:+.3f} UI from code {trained_code} runs off the line")
    return int(round(float(np.interp(target, delays, codes))))


def next_offsets(failed, per_side):
    """The offsets still to run, in 1/32 UI, from whether each offset run so far failed; empty when the scan is done.

    Each side first steps out by STEP until a run fails, then halves the gap between its last
    clean offset and its first failing one down to FINEST. The trained code runs with the first steps.
    """
    wanted = [] if 0 in failed else [0]
    if failed.get(0):
        raise ScanError("the trained code itself fails")
    for sign in (-1, 1):
        clean, failing = edge_bracket(failed, sign)
        if failing is None:
            reach = [sign * (abs(clean) + STEP * count) for count in range(1, per_side + 1)]
            reach = [offset for offset in reach if abs(offset) <= FARTHEST]
            if not reach:
                raise ScanError(f"no errors within {FARTHEST / 32:.2f} UI on the {'early' if sign < 0 else 'late'} side")
            wanted += [offset for offset in reach if offset not in failed]
        elif abs(failing - clean) > FINEST:
            wanted.append((clean + failing) // 2 if sign > 0 else -((abs(clean) + abs(failing)) // 2))
    return wanted


def edge_bracket(failed, sign):
    """Farthest clean offset reached from zero on one side without a failing one between, and the nearest failing one."""
    side = sorted((offset for offset in failed if offset * sign > 0), key=abs)
    clean, failing = 0, None
    for offset in side:
        if failed[offset]:
            failing = offset
            break
        clean = offset
    return clean, failing


def error_free_range(failed):
    """Both ends of the error-free range around the trained code, in 1/32 UI, once each edge is bisected."""
    ends = []
    for sign in (-1, 1):
        clean, failing = edge_bracket(failed, sign)
        if failing is None or abs(failing - clean) > FINEST:
            raise ScanError(f"the {'early' if sign < 0 else 'late'} edge of the error-free range is not bisected")
        ends.append(clean)
    return tuple(ends)


def finished_deck(folder, text, cost):
    """Whether a stopped scan ran this very deck to its end in the folder; its counts then go into cost."""
    deck, log, waves = (folder / name for name in ("lane.sp", "lane.log", "lane.txt"))
    if not (deck.is_file() and log.is_file() and waves.is_file()) or deck.read_text() != text:
        return False
    cost.decks["lane"] = spice.counts(spice.checked(log.read_text(), deck.name, folder), deck.name)
    return True


def fails(record):
    return not record["sync_found"] or record["errors"] > 0


def run_point(setup, trained, line, offset, folder, resume=False):
    codes = dict(trained.codes)
    codes["coded"] = code_at(line, trained.codes["coded"], offset / 32, trained.burst.ui)
    if not 0 <= codes["coded"] <= lane.CODE_LIMITS["coded"]:
        raise ScanError(f"offset {offset}/32 UI needs data code {codes['coded']}")
    point = decks.Setup(folder, setup.header, setup.netlist, setup.vdd, setup.bitrate, setup.corner,
                          wire_scale=setup.wire_scale)
    spice.prepare(point.folder)
    cost = lane.Cost()
    text = lane.lane_text(point, trained.burst, codes)
    if not (resume and finished_deck(point.folder, text, cost)):
        cost.run(point, "lane", text, timeout=lane.LANE_TIMEOUT)
    try:
        results, eye_data, _ = lane.lane_figures(point, trained.burst, cost, codes, trained.aperture)
    except measure.NoSyncError:
        # Count a lane that misses its sync byte as failing at this code, since it delivers no payload.
        record = {"offset_32nds": offset, "coded": codes["coded"], "sync_found": False, "errors": None,
                  "bits_checked": 0, "opening_even_mv": None, "opening_odd_mv": None,
                  "newton_iterations": cost.decks["lane"]["newton_iterations"]}
        (point.folder / "point.json").write_text(json.dumps(record, indent=1))
        return record
    least_one, greatest_zero = measure.eye_openings(eye_data["time"], eye_data["differential"], eye_data["bits"][8:],
                                                    eye_data["first"] + 8 * eye_data["ui"], eye_data["ui"])
    openings = {phase: measure.opening_at(least_one, greatest_zero,
                                          eye_data["centre_ui"] + results[f"sampling_offset_{phase}_ui"]) * 1e3
                for phase in ("even", "odd")}
    record = {"offset_32nds": offset, "coded": codes["coded"], "sync_found": True, "errors": results["errors"],
              "bits_checked": results["bits_checked"], "opening_even_mv": openings["even"],
              "opening_odd_mv": openings["odd"], "sampling_offset_even_ui": results["sampling_offset_even_ui"],
              "sampling_offset_odd_ui": results["sampling_offset_odd_ui"],
              "newton_iterations": results["newton_iterations"]}
    (point.folder / "point.json").write_text(json.dumps(record, indent=1))
    return record


def point_line(record):
    if not record["sync_found"]:
        return f"coded {record['coded']}, no sync byte found"
    return (f"coded {record['coded']}, {record['errors']} errors in {record['bits_checked']} bits, "
            f"opening {record['opening_even_mv']:.1f} / {record['opening_odd_mv']:.1f} mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/margin")
    parser.add_argument("--workers", type=int, default=11, help="lane decks run at once, one thread each")
    parser.add_argument("--resume", action="store_true",
                        help="measure again the decks that a stopped scan in the same folder ran to their end")
    options = parser.parse_args()
    if options.workers < 1:
        parser.error("--workers must be at least 1")

    setup = decks.Setup.for_corner(options.corner, Path(options.folder) / options.corner)
    spice.prepare(setup.folder)
    temperature = spice.corners()[options.corner]["temp"]
    try:
        trained = lane.Trained.at(setup, temperature, Burst.payload_bits)
        line = line_map(Path(trained.parameters).read_text())
    except (model_eye.ModelEyeError, harness.BenchError, lane.CodeError, ValueError, KeyError) as error:
        print(f"margin scan: {error}", file=sys.stderr)
        return 1
    trained.report(setup, temperature)

    records = {}
    try:
        with ThreadPoolExecutor(max_workers=options.workers) as pool:
            while True:
                wanted = next_offsets({offset: fails(record) for offset, record in records.items()}, STEPS_PER_ROUND)
                if not wanted:
                    break
                if not records:
                    wanted = sorted(set(wanted) | set(FIRST_GUESSES), key=lambda offset: (abs(offset), offset))
                jobs = {offset: pool.submit(run_point, setup, trained, line, offset,
                                            setup.folder / f"offset_{offset:+d}", options.resume) for offset in wanted}
                for offset, job in jobs.items():
                    records[offset] = job.result()
                    print(f"offset {offset:+d}/32 UI: {point_line(records[offset])}", flush=True)
        early, late = error_free_range({offset: fails(record) for offset, record in records.items()})
    except (spice.SimulationError, ScanError, ValueError, KeyError) as error:
        print(f"margin scan: {error}", file=sys.stderr)
        return 1

    midpoint_ui = (early + late) / 2 / 32
    summary = {"corner": options.corner, "trained_coded": trained.codes["coded"], "early_edge_32nds": early,
               "late_edge_32nds": late, "midpoint_ui": midpoint_ui, "runs": len(records),
               "points": [records[offset] for offset in sorted(records)]}
    (setup.folder / "margin_scan.json").write_text(json.dumps(summary, indent=1))
    print(f"error_free_from_ui = {early / 32:.5g}")
    print(f"error_free_to_ui = {late / 32:.5g}")
    print(f"margin_midpoint_ui = {midpoint_ui:.5g}")
    print(f"margin_runs = {len(records)}")
    if abs(midpoint_ui) > MIDPOINT_LIMIT_UI:
        print(f"margin scan: the error-free range is centred {midpoint_ui:+.3f} UI from the trained code", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
