"""Lane measurements on ngspice waveforms."""

from pathlib import Path

import numpy as np

from prbs import byte_bits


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


def check_prbs(received_bits, payload_bits, sync_bits):
    """Bit errors of the received payload against the sent one, after the first sync byte."""
    received = list(received_bits)
    sync = list(sync_bits)
    if not sync:
        raise ValueError("empty sync pattern")
    starts = [start for start in range(len(received) - len(sync) + 1)
              if received[start:start + len(sync)] == sync]
    if not starts:
        raise ValueError("no sync byte in the received bits")
    offset = starts[0]
    following = received[offset + len(sync):]
    count = min(len(following), len(payload_bits))
    if count == 0:
        raise ValueError("no payload bit follows the sync byte")
    errors = sum(got != sent for got, sent in zip(following[:count], payload_bits[:count]))
    return {"errors": int(errors), "bits_checked": count, "offset": offset}


def eye(time, differential, bits, first_bit_time, unit_interval, phases=64):
    """Eye height in volts and width in UI of the waveform folded on its bits."""
    bits = np.asarray(bits)
    starts = first_bit_time + np.arange(len(bits)) * unit_interval
    inside = (starts >= time[0]) & (starts + unit_interval <= time[-1])
    ones, zeros = inside & (bits == 1), inside & (bits == 0)
    if not ones.any() or not zeros.any():
        raise ValueError("the eye needs both ones and zeros inside the waveform")
    offsets = np.arange(phases) / phases * unit_interval
    values = sample(time, differential, starts[inside, None] + offsets)
    folded_bits = bits[inside]
    heights = values[folded_bits == 1].min(axis=0) - values[folded_bits == 0].max(axis=0)
    return {"height": float(heights.max()), "width": float(np.mean(heights > 0))}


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
