"""Lane measurements on ngspice waveforms."""

from pathlib import Path

import numpy as np

from prbs import byte_bits

COHERENCE_MIN = 0.9


def read_waveforms(path, names):
    """Named columns and time from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path} holds fewer than two time points")
    header, body = rows[0], rows[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path} row {number} has {len(row)} cells, expected {len(header)}")
    try:
        table = np.array(body, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a non-numeric cell: {error}") from None
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinite values")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path} has time that does not increase")
    waveforms = {name: table[:, header.index(name)] for name in names}
    waveforms["time"] = time
    return waveforms


def sample(time, values, instants):
    """Values linearly interpolated at the instants."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the waveform")
    return np.interp(instants, time, values)


def crossings(time, values, level, edge):
    """Times where the values cross the level on a rising, falling or either edge."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def logic_levels(time, values, instants, threshold):
    """Ones where the sampled values lie above the threshold, zeros elsewhere."""
    return (sample(time, values, instants) > threshold).astype(int)


def bytes_from_bus(time, bus, bclk, threshold):
    """Bytes on the bus d0..d7 at each falling edge of bclk, d0 least significant."""
    if len(bus) != 8:
        raise ValueError(f"a byte bus has 8 lines, not {len(bus)}")
    edges = crossings(time, bclk, threshold, "fall")
    bits = np.array([logic_levels(time, line, edges, threshold) for line in bus])
    weights = 1 << np.arange(8)
    return [int(value) for value in weights @ bits]


def bits_from_bytes(byte_values):
    """Bits of the bytes, d0 first within each byte."""
    return [bit for value in byte_values for bit in byte_bits(value)]


class NoSyncError(ValueError):
    """The received bits hold no sync byte, so no payload bit can be compared."""


def check_prbs(received_bits, payload_bits, sync_bits):
    """Bit errors of the received payload against the sent one, after the first sync byte."""
    received = list(received_bits)
    sync = list(sync_bits)
    if not sync:
        raise ValueError("empty sync pattern")
    starts = [start for start in range(len(received) - len(sync) + 1)
              if received[start:start + len(sync)] == sync]
    if not starts:
        raise NoSyncError("no sync byte in the received bits")
    offset = starts[0]
    following = received[offset + len(sync):]
    count = min(len(following), len(payload_bits))
    if count == 0:
        raise ValueError("no payload bit follows the sync byte")
    errors = sum(got != sent for got, sent in zip(following[:count], payload_bits[:count]))
    return {"errors": int(errors), "bits_checked": count, "offset": offset}


def eye_openings(time, differential, bits, first_bit_time, unit_interval, phases=64):
    """Least one and greatest zero at each of the phases across a UI, from the bit start."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("the eye needs bits of 0 and 1")
    starts = first_bit_time + np.arange(len(bits)) * unit_interval
    inside = (starts >= time[0]) & (starts + unit_interval <= time[-1])
    ones, zeros = inside & (bits == 1), inside & (bits == 0)
    if not ones.any() or not zeros.any():
        raise ValueError("the eye needs both ones and zeros inside the waveform")
    offsets = np.arange(phases) / phases * unit_interval
    values = sample(time, differential, starts[inside, None] + offsets)
    if not np.isfinite(values).all():
        raise ValueError("the waveform holds NaN or infinite values")
    folded_bits = bits[inside]
    return values[folded_bits == 1].min(axis=0), values[folded_bits == 0].max(axis=0)


def opening_at(least_one, greatest_zero, phase_ui):
    """Eye opening at a phase in UI from the bit start, interpolated around the UI from equally spaced phases."""
    opening = np.asarray(least_one, dtype=float) - np.asarray(greatest_zero, dtype=float)
    if opening.ndim != 1 or opening.size < 2:
        raise ValueError("the eye needs at least two phases")
    if not (np.isfinite(opening).all() and np.isfinite(phase_ui)):
        raise ValueError("an eye opening or the phase is not a number")
    position = (phase_ui % 1.0) * opening.size
    below = int(np.floor(position)) % opening.size
    share = position - np.floor(position)
    return float(opening[below] * (1 - share) + opening[(below + 1) % opening.size] * share)


def longest_run(flags):
    """First index and length of the longest run of true flags."""
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


def eye(time, differential, bits, first_bit_time, unit_interval, phases=64, window_volts=0.02, window_ui=0.40):
    """Eye width at plus and minus window_volts, and the least opening over window_ui around its centre.

    A phase is open where every one lies at or above +window_volts and every zero at or below
    -window_volts. The width is the longest run of open phases in UI. The centre is the middle of that
    run, or the phase of the widest opening when no phase is open, and the height is the least
    opening (least one minus greatest zero) within window_ui about the centre. A 40 mV by 0.40 UI
    window fits the eye when the width is at least 0.40 UI and the height at least 40 mV. The phases
    are not folded across the bit boundary, so an eye centred near it comes out narrower and lower.
    """
    least_one, greatest_zero = eye_openings(time, differential, bits, first_bit_time, unit_interval, phases)
    opening = least_one - greatest_zero
    start, length = longest_run((least_one >= window_volts) & (greatest_zero <= -window_volts))
    centre = start + (length - 1) / 2 if length else float(np.argmax(opening))
    index = np.arange(phases)
    central = np.abs(index - centre) <= window_ui / 2 * phases + 1e-9
    return {"height": float(opening[central].min()), "width": length / phases,
            "centre_ui": centre / phases, "best_height": float(opening.max()),
            "open_width": float(np.mean(opening > 0))}


def sampling_offset(instants, first_bit_time, unit_interval, centre_ui):
    """Mean offset of the sampling instants from the eye centre in UI, positive when late.

    Each instant is taken modulo one UI from the first bit, and the mean is circular, so instants on
    both sides of a bit boundary average to the boundary rather than to the middle of the bit.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no sampling instant to place in the eye")
    if not (np.isfinite(instants).all() and np.isfinite([first_bit_time, centre_ui]).all()):
        raise ValueError("a sampling instant or the eye centre is not a number")
    if unit_interval <= 0:
        raise ValueError("the unit interval must be positive")
    angles = 2 * np.pi * ((instants - first_bit_time) / unit_interval - centre_ui)
    mean = np.mean(np.exp(1j * angles))
    # Instants spread over the UI, as from a clock at another rate, have no one offset.
    if abs(mean) < COHERENCE_MIN:
        raise ValueError(f"the sampling instants spread over the UI (coherence {abs(mean):.2f}), so they have no offset")
    return float(np.angle(mean) / (2 * np.pi))


def align(time, differential, bits, unit_interval, search_start, search_stop):
    """First bit time that best correlates the waveform at bit centres with the bits."""
    if search_stop < search_start:
        raise ValueError("the search window is empty")
    pattern = 2 * np.asarray(bits, dtype=float) - 1
    centres = (np.arange(len(pattern)) + 0.5) * unit_interval

    def correlation(candidates):
        return sample(time, differential, candidates[:, None] + centres) @ pattern

    step = unit_interval / 32
    coarse = np.arange(search_start, search_stop + step / 2, step)
    best = _middle_of_maximum(coarse, correlation(coarse))
    fine = best + np.linspace(-step, step, 65)
    return _middle_of_maximum(fine, correlation(fine))


def _middle_of_maximum(candidates, scores):
    # Take the middle of a flat maximum, because a flat-topped eye ties over most of the UI.
    top = np.isclose(scores, scores.max(), rtol=1e-9, atol=1e-12 * np.abs(scores).max())
    first = int(np.argmax(top))
    last = first
    while last + 1 < len(top) and top[last + 1]:
        last += 1
    return float((candidates[first] + candidates[last]) / 2)


def mean_over(time, values, start, stop):
    """Time average of the values from start to stop, linearly interpolated between the time points."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the averaging window is empty or lies outside the waveform")
    inner = time[(time > start) & (time < stop)]
    window = np.concatenate(([start], inner, [stop]))
    return float(np.trapezoid(np.interp(window, time, values), window) / (stop - start))


def average_power(time, current, supply_volts, start, stop):
    """Power delivered by a supply over the window, from its ngspice source current."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the power window is empty or lies outside the waveform")
    inner = time[(time > start) & (time < stop)]
    window = np.concatenate(([start], inner, [stop]))
    charge = np.trapezoid(np.interp(window, time, current), window)
    return float(-supply_volts * charge / (stop - start))


def energy_per_bit(power, bitrate):
    """Energy per bit in joules."""
    if bitrate <= 0:
        raise ValueError("bit rate must be positive")
    return power / bitrate


def lp_power_percent(lp_power, hs_power):
    """LP-state power as a percentage of HS power."""
    if hs_power <= 0:
        raise ValueError("HS power must be positive")
    return 100 * lp_power / hs_power


def pulse_widths(time, values, threshold):
    """Narrowest complete high pulse and narrowest complete low pulse in seconds."""
    rises = crossings(time, values, threshold, "rise")
    falls = crossings(time, values, threshold, "fall")
    high = _until_next(rises, falls)
    low = _until_next(falls, rises)
    if not high.size or not low.size:
        raise ValueError("the waveform holds no complete high and low pulse")
    return float(high.min()), float(low.min())


def _until_next(starts, ends):
    following = np.searchsorted(ends, starts)
    complete = following < len(ends)
    return ends[following[complete]] - starts[complete]


def edge_votes(data_bits, edge_bits, edge_leads):
    """Early and late votes of the edge samples at the data transitions."""
    data = np.asarray(data_bits)
    edges = np.asarray(edge_bits)
    if edge_leads:
        edges = edges[1:]
    count = max(min(len(data) - 1, len(edges)), 0)
    before, middle, after = data[:count], edges[:count], data[1:count + 1]
    transition = before != after
    return {"early": int(np.sum(transition & (middle == before))),
            "late": int(np.sum(transition & (middle == after)))}


def settling_time(time, values, start, tolerance, final_start):
    """Time from start until the values stay within tolerance of their mean after final_start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < final_start < time[-1]:
        raise ValueError("the settling window is empty or lies outside the waveform")
    final = float(np.mean(values[time >= final_start]))
    outside = np.flatnonzero((time >= start) & (np.abs(values - final) > tolerance))
    if not outside.size:
        return 0.0
    last = outside[-1]
    if time[last] >= final_start:
        raise ValueError("the values have not settled before the final window")
    return float(time[last + 1] - start)


def pulse_settling(time, values, threshold, start, tolerance, final_pulses=4):
    """Time from start until every high and low pulse lies within tolerance of its final width.

    The final widths are the medians of the last final_pulses complete pulses of each level. A
    pulse that is too narrow or too wide counts until its end, so a runt or a missing edge late
    in the run moves the settling time there.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    rises = crossings(time, values, threshold, "rise")
    falls = crossings(time, values, threshold, "fall")
    rises, falls = rises[rises >= start], falls[falls >= start]
    if not rises.size or not falls.size:
        raise ValueError("the waveform does not toggle after the start")
    worst = min(rises[0], falls[0])
    for starts, ends in ((rises, falls), (falls, rises)):
        following = np.searchsorted(ends, starts)
        complete = following < len(ends)
        begin, end = starts[complete], ends[following[complete]]
        if len(begin) < 2 * final_pulses:
            raise ValueError(f"only {len(begin)} complete pulses after the start")
        final = float(np.median((end - begin)[-final_pulses:]))
        wrong = np.flatnonzero(np.abs(end - begin - final) > tolerance)
        if wrong.size:
            if wrong[-1] >= len(begin) - final_pulses:
                raise ValueError("the pulses have not settled before the last ones")
            worst = max(worst, float(end[wrong[-1]]))
    return float(worst - start)


def clock_pulse_min(time, values, threshold, open_time, close_time):
    """Narrowest high or low pulse from the first rise after open_time to the last fall before close_time.

    A clock that rests low between bursts starts with a high pulse and ends with one, so a runt at
    either end is one of the pulses counted. close_time must lie after the clock has drained.
    """
    rises = crossings(time, values, threshold, "rise")
    falls = crossings(time, values, threshold, "fall")
    rises = rises[(rises > open_time) & (rises < close_time)]
    falls = falls[(falls > open_time) & (falls < close_time)]
    if not rises.size or not falls.size:
        raise ValueError("the clock does not run between the opening and the closing")
    falls = falls[falls > rises[0]]
    rises = rises[rises < falls[-1]]
    high = _until_next(rises, falls)
    low = _until_next(falls, rises)
    widths = np.concatenate((high, low))
    if not high.size:
        raise ValueError("the clock holds no complete pulse between the opening and the closing")
    return float(widths.min())


def edges_before(time, clock, reference, threshold, start):
    """Rising edges of clock after start and before the first rising edge of reference after start."""
    first = crossings(time, reference, threshold, "rise")
    first = first[first > start]
    if not first.size:
        raise ValueError("the reference never rises after the start")
    rises = crossings(time, clock, threshold, "rise")
    return int(np.sum((rises > start) & (rises < first[0])))


def byte_phase_spread(time, clocks, threshold, start, stop, leads=None):
    """Worst spread among the k-th rising edges of the byte clocks after start, edge for edge.

    Edges are paired by their count from start, not by the nearest edge, so a clock that counted
    one bit more or less shows the whole bit time. leads gives how much earlier each clock is meant
    to rise, such as half a UI for a DESER on the edge tap, and is added back before the comparison.
    """
    leads = [0.0] * len(clocks) if leads is None else list(leads)
    if len(leads) != len(clocks):
        raise ValueError("one lead is needed for each byte clock")
    edges = []
    for clock, lead in zip(clocks, leads):
        rises = crossings(time, clock, threshold, "rise")
        edges.append(rises[(rises > start) & (rises < stop)] + lead)
    count = min(len(rises) for rises in edges)
    if count == 0:
        raise ValueError("a byte clock does not rise between the start and the stop")
    table = np.array([rises[:count] for rises in edges])
    return float((table.max(axis=0) - table.min(axis=0)).max())


def edge_shifts(reference, run, threshold, start, stop, edge="rise"):
    """Time of each edge of run less that of the same edge of reference, both (time, values), between start and stop.

    Edges are paired by their count from start, so a run that has one edge more or less fails rather than
    pairing each edge with its neighbour's.
    """
    found = []
    for time, values in (reference, run):
        edges = crossings(time, values, threshold, edge)
        found.append(edges[(edges > start) & (edges < stop)])
    if not found[0].size:
        raise ValueError("the reference has no edge between the start and the stop")
    if found[0].size != found[1].size:
        raise ValueError(f"the run has {found[1].size} edges where the reference has {found[0].size}")
    return found[1] - found[0]


def decisions(time, clock, output, supply, delay):
    """The output's level delay after each rising clock edge, as 0 or 1, and the edges.

    An output between a quarter and three quarters of the supply at that instant has not decided, which fails.
    """
    edges = crossings(time, clock, supply / 2, "rise")
    if not edges.size:
        raise ValueError("the clock never rises")
    levels = sample(time, output, edges + delay)
    undecided = np.flatnonzero((levels > supply / 4) & (levels < 3 * supply / 4))
    if undecided.size:
        raise ValueError(f"the output is at {levels[undecided[0]]:.3g} V after the edge at {edges[undecided[0]]:.4g} s")
    return edges, (levels > supply / 2).astype(int)


def ramp_offset(inputs, levels, band):
    """Input at which decisions under a rising ramp turn from 0 to 1, midway between the first 1 and the last 0.

    The decisions must start at 0 and end at 1, so a ramp that never crosses the offset fails. A sampler
    whose decision leans on its last one may turn back near its offset, so the decisions may change more
    than once, but only within band of input from the first 1 to the last 0; a wider spread fails.
    """
    inputs = np.asarray(inputs, dtype=float)
    levels = np.asarray(levels)
    if inputs.size != levels.size or inputs.size < 2:
        raise ValueError("need one input for each decision, and at least two")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the ramp does not rise")
    if not np.isin(levels, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    if levels[0] == 1:
        raise ValueError(f"the decision is already 1 at {inputs[0]:.4g}, below the ramp's start")
    if levels[-1] == 0:
        raise ValueError(f"the decision is still 0 at {inputs[-1]:.4g}, above the ramp's end")
    first_one = inputs[np.flatnonzero(levels == 1)[0]]
    last_zero = inputs[np.flatnonzero(levels == 0)[-1]]
    if last_zero - first_one > band:
        changes = np.flatnonzero(np.diff(levels)).size
        raise ValueError(f"the decision changes {changes} times over {last_zero - first_one:.4g} of the ramp")
    return float((first_one + last_zero) / 2)
