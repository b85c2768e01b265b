from pathlib import Path

import numpy as np
import pytest

import measure
from prbs import SYNC_BITS, prbs7

CASES = Path(__file__).parent / "cases"
UI = 125e-12
PICO = 1e-12


def ramp_nrz(bits, first, rise_fraction, amplitude, points=64):
    """NRZ of ±amplitude whose transitions ramp linearly from the start of each bit."""
    levels = amplitude * (2 * np.asarray(bits, dtype=float) - 1)
    time = first + np.arange(len(bits) * points + 1) * UI / points
    position = (time - first) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    phase = position - index
    previous = levels[np.maximum(index - 1, 0)]
    progress = np.minimum(phase / rise_fraction, 1)
    return time, previous + (levels[index] - previous) * progress


def lobed_eye(bits, first, lobes, half_width, points=256):
    """Bits as tent lobes of unequal size, so the eye height differs between phases."""
    scales = {1: (1.0, 1.4), 0: (1.0, 1.2)}
    time = first + np.arange(len(bits) * points + 1) * UI / points
    position = (time - first) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    phase = position - index
    shape = sum(height / 2 * np.maximum(0, 1 - np.abs(phase - peak) / half_width)
                for peak, height in lobes)
    sign = np.where(np.asarray(bits)[index] == 1, 1.0, -1.0)
    scale = np.array([scales[bit][count % 2] for count, bit in enumerate(bits)])[index]
    return time, sign * scale * shape


def clock(edges, start_high, stop, edge_time=2 * PICO):
    """Clock whose mid-edge times are given, with linear edges."""
    level = 0.7 if start_high else 0.0
    points = [(0.0, level)]
    for middle in edges:
        points.append((middle - edge_time / 2, level))
        level = 0.7 - level
        points.append((middle + edge_time / 2, level))
    points.append((stop, level))
    time, values = zip(*points)
    return np.array(time), np.array(values)


# read_waveforms

def test_read_waveforms_returns_named_columns_and_time():
    waveforms = measure.read_waveforms(CASES / "waveforms.txt", ["v(q)", "v(ckd)"])
    assert set(waveforms) == {"time", "v(q)", "v(ckd)"}
    np.testing.assert_allclose(waveforms["time"], [0, 1e-12, 2e-12])
    np.testing.assert_allclose(waveforms["v(ckd)"], [0, 0.35, 0.7])
    np.testing.assert_allclose(waveforms["v(q)"], [0.7, 0.7, 0])


def test_read_waveforms_keeps_the_sign_of_a_supply_current():
    current = measure.read_waveforms(CASES / "waveforms.txt", ["i(vdd)"])["i(vdd)"]
    np.testing.assert_allclose(current, [-1e-3, -2e-3, -3e-3])


def test_read_waveforms_rejects_a_missing_file():
    with pytest.raises(ValueError):
        measure.read_waveforms(CASES / "absent.txt", ["v(ckd)"])


def test_read_waveforms_rejects_a_missing_column():
    with pytest.raises(ValueError, match="v\\(ckb\\)"):
        measure.read_waveforms(CASES / "waveforms.txt", ["v(ckd)", "v(ckb)"])


@pytest.mark.parametrize("case", ["text_cell.txt", "nan.txt", "backwards.txt",
                                  "repeated_time.txt", "short_row.txt", "one_row.txt"])
def test_read_waveforms_rejects_a_garbled_file(case):
    with pytest.raises(ValueError):
        measure.read_waveforms(CASES / case, ["v(ckd)", "v(q)"])


# sample, crossings, logic_levels

def test_sample_interpolates_linearly():
    time = np.array([0, 100]) * PICO
    values = np.array([0.0, 1.0])
    np.testing.assert_allclose(measure.sample(time, values, np.array([25, 50]) * PICO), [0.25, 0.5])


@pytest.mark.parametrize("instant", [-1 * PICO, 101 * PICO])
def test_sample_rejects_an_instant_outside_the_waveform(instant):
    time = np.array([0, 100]) * PICO
    with pytest.raises(ValueError):
        measure.sample(time, np.array([0.0, 1.0]), [50 * PICO, instant])


def test_crossings_separate_rising_and_falling_edges():
    time = np.arange(6) * 10 * PICO
    values = np.array([0, 1, 1, 0, 0, 0.5])
    np.testing.assert_allclose(measure.crossings(time, values, 0.25, "rise") / PICO, [2.5, 45])
    np.testing.assert_allclose(measure.crossings(time, values, 0.25, "fall") / PICO, [27.5])
    np.testing.assert_allclose(measure.crossings(time, values, 0.25, "both") / PICO, [2.5, 27.5, 45])


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1.5, "rising")


def test_logic_levels_compare_with_the_threshold():
    time = np.array([0, 100]) * PICO
    values = np.array([0.0, 0.7])
    levels = measure.logic_levels(time, values, np.array([10, 45, 55, 90]) * PICO, 0.35)
    assert list(levels) == [0, 0, 1, 1]


# bytes and bits

def test_bytes_from_bus_samples_on_falling_edges_of_bclk():
    picoseconds = np.arange(0, 4201)
    time = picoseconds * PICO
    bclk = np.where(picoseconds % 1000 >= 500, 0.7, 0.0)
    sent = [0x01, 0x80, 0xB8, 0x5A]
    # Bytes change 100 ps after each rising edge, as a register output would
    byte_at = np.select([picoseconds < 1000 * m + 600 for m in range(4)], [0] + sent[:3], sent[3])
    bus = [0.7 * ((byte_at >> position) & 1) for position in range(8)]
    assert measure.bytes_from_bus(time, bus, bclk, 0.35) == sent


def test_bytes_from_bus_needs_eight_lines():
    time = np.arange(10) * PICO
    with pytest.raises(ValueError):
        measure.bytes_from_bus(time, [np.zeros(10)] * 7, np.zeros(10), 0.35)


def test_bits_from_bytes_sends_d0_first():
    assert measure.bits_from_bytes([0x01, 0xB8]) == [1, 0, 0, 0, 0, 0, 0, 0,
                                                     0, 0, 0, 1, 1, 1, 0, 1]


# check_prbs

def burst_bits(payload, lead=(1, 0, 1, 1), zeros=10, trail=(1, 1, 1)):
    return list(lead) + [0] * zeros + SYNC_BITS + list(payload) + list(trail)


def test_check_prbs_counts_no_error_on_a_clean_stream():
    payload = prbs7(160, seed=0x5A)
    result = measure.check_prbs(burst_bits(payload), payload, SYNC_BITS)
    assert result == {"errors": 0, "bits_checked": 160, "offset": 14}


def test_check_prbs_counts_each_flipped_bit():
    payload = prbs7(160, seed=0x5A)
    received = burst_bits(payload)
    for position in (22, 23, 150):
        received[position] ^= 1
    assert measure.check_prbs(received, payload, SYNC_BITS)["errors"] == 3


def test_check_prbs_checks_only_the_bits_received():
    payload = prbs7(160, seed=0x5A)
    received = burst_bits(payload[:100], trail=())
    result = measure.check_prbs(received, payload, SYNC_BITS)
    assert (result["errors"], result["bits_checked"]) == (0, 100)


def test_check_prbs_takes_the_first_sync_byte():
    payload = prbs7(127)
    received = [0, 0] + SYNC_BITS + [1 - bit for bit in payload[:20]] + burst_bits(payload)
    result = measure.check_prbs(received, payload, SYNC_BITS)
    assert result["offset"] == 2
    assert result["errors"] > 20


def test_check_prbs_ignores_a_partial_sync_byte():
    payload = prbs7(127)
    received = SYNC_BITS[:7] + [0] + burst_bits(payload, lead=())
    assert measure.check_prbs(received, payload, SYNC_BITS)["offset"] == 18


def test_check_prbs_rejects_a_stream_without_sync_byte():
    with pytest.raises(ValueError):
        measure.check_prbs([0] * 40 + [1, 0] * 20, prbs7(127), SYNC_BITS)


def test_check_prbs_rejects_a_sync_byte_with_nothing_after_it():
    with pytest.raises(ValueError):
        measure.check_prbs([0] * 10 + SYNC_BITS, prbs7(127), SYNC_BITS)


# eye

def test_eye_of_ramped_nrz_has_known_height_and_width():
    bits = prbs7(127)
    first = 1e-9
    time, wave = ramp_nrz(bits, first, rise_fraction=0.6, amplitude=0.1)
    result = measure.eye(time, wave, bits, first, UI)
    # A one after a zero crosses zero at 0.3 UI, so the eye is open from 0.3 to 1 UI
    assert result["height"] == pytest.approx(0.2, rel=1e-6)
    assert result["width"] == pytest.approx(0.7, abs=1 / 64)


def test_eye_folded_on_the_wrong_bits_is_closed():
    bits = prbs7(128)
    first = 1e-9
    time, wave = ramp_nrz(bits[:127], first, rise_fraction=0.6, amplitude=0.1)
    result = measure.eye(time, wave, bits[1:], first, UI)
    assert result["width"] == 0
    assert result["height"] == pytest.approx(-0.2, rel=1e-6)


@pytest.mark.parametrize("lobes", [[(0.25, 0.03), (0.75, 0.08)], [(0.25, 0.08), (0.75, 0.03)]])
def test_eye_height_is_the_best_phase_off_centre(lobes):
    bits = prbs7(127)
    first = 2e-9
    time, wave = lobed_eye(bits, first, lobes, half_width=0.15)
    result = measure.eye(time, wave, bits, first, UI)
    assert result["height"] == pytest.approx(0.08, rel=1e-6)
    assert result["width"] == pytest.approx(0.6, abs=1 / 64)


def test_eye_skips_bits_outside_the_waveform():
    bits = prbs7(127)
    first = 1e-9
    time, wave = ramp_nrz(bits, first, rise_fraction=0.6, amplitude=0.1)
    kept = time <= first + 126.5 * UI
    # Wrong labels on the bit before and the bit cut short would close the eye if folded
    labels = [1 - bits[0]] + bits[:126] + [1 - bits[126]]
    result = measure.eye(time[kept], wave[kept], labels, first - UI, UI)
    assert result["height"] == pytest.approx(0.2, rel=1e-6)


def test_eye_needs_ones_and_zeros():
    time, wave = ramp_nrz([1] * 8, 0.0, rise_fraction=0.5, amplitude=0.1)
    with pytest.raises(ValueError):
        measure.eye(time, wave, [1] * 8, 0.0, UI)


# align

def bumps(bits, first, pad=6):
    """Each bit a half sine of its sign, zero outside the bits."""
    signs = 2 * np.asarray(bits, dtype=float) - 1
    time = first + np.arange(-pad * 64, (len(bits) + pad) * 64 + 1) * UI / 64
    position = (time - first) / UI
    index = np.floor(position).astype(int)
    inside = (index >= 0) & (index < len(bits))
    wave = np.zeros_like(time)
    wave[inside] = signs[index[inside]] * 0.1 * np.sin(np.pi * (position[inside] - index[inside]))
    return time, wave


def test_align_finds_a_first_bit_time_off_the_grid():
    bits = prbs7(127)
    first = 1.3e-9 + 0.37 * UI
    time, wave = bumps(bits, first)
    # The search starts 0.025 UI off the coarse grid through the answer
    found = measure.align(time, wave, bits, UI, first - 2.9 * UI, first + 3.1 * UI)
    assert found == pytest.approx(first, abs=UI / 200)


def test_align_centres_a_flat_topped_eye():
    bits = prbs7(127)
    first = 1e-9
    time, wave = ramp_nrz(bits + [0] * 4, first, rise_fraction=0.2, amplitude=0.1)
    # Open from 0.1 to 1.1 UI, so the bit centres belong 0.1 UI late
    found = measure.align(time, wave, bits, UI, first - 0.5 * UI, first + 0.7 * UI)
    assert found == pytest.approx(first + 0.1 * UI, abs=UI / 32)


def test_align_rejects_a_search_past_the_waveform():
    bits = prbs7(127)
    time, wave = bumps(bits, 1e-9, pad=1)
    with pytest.raises(ValueError):
        measure.align(time, wave, bits, UI, 1e-9 - 3 * UI, 1e-9 + 3 * UI)


def test_align_rejects_an_empty_search():
    bits = prbs7(127)
    time, wave = bumps(bits, 1e-9)
    with pytest.raises(ValueError):
        measure.align(time, wave, bits, UI, 1.1e-9, 1e-9)


# power

def test_average_power_of_a_known_supply_current():
    time = np.arange(11) * 1e-9
    current = -0.2e-3 * np.arange(11)
    # Mean current over 0.5 to 2.5 ns is 0.3 mA
    assert measure.average_power(time, current, 0.7, 0.5e-9, 2.5e-9) == pytest.approx(0.21e-3)
    assert measure.average_power(time, current, 0.7, 0, 10e-9) == pytest.approx(0.7e-3)


def test_average_power_of_an_absorbing_supply_is_negative():
    time = np.arange(3) * 1e-9
    assert measure.average_power(time, np.full(3, 1e-3), 0.7, 0, 2e-9) == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (1e-9, 11e-9), (2e-9, 2e-9), (3e-9, 2e-9)])
def test_average_power_rejects_a_bad_window(start, stop):
    time = np.arange(11) * 1e-9
    with pytest.raises(ValueError):
        measure.average_power(time, np.full(11, -1e-3), 0.7, start, stop)


def test_energy_per_bit():
    assert measure.energy_per_bit(9.4e-3, 8e9) == pytest.approx(1.175e-12)


def test_lp_power_percent():
    assert measure.lp_power_percent(0.1e-3, 4e-3) == pytest.approx(2.5)


@pytest.mark.parametrize("hs_power", [0.0, -4e-3])
def test_lp_power_percent_rejects_a_non_positive_hs_power(hs_power):
    with pytest.raises(ValueError):
        measure.lp_power_percent(0.1e-3, hs_power)


# pulse_widths

@pytest.mark.parametrize("widths, narrowest", [
    ([40, 60, 25, 70, 50, 30], (25, 30)),
    ([35, 60, 45, 20, 50, 40], (35, 20)),
])
def test_pulse_widths_pick_the_narrowest_high_and_low(widths, narrowest):
    # Partial pulses at both ends, low for 5 ps and high for 8 ps, must not count
    edges = 5 + np.cumsum([0] + widths)
    time, values = clock(edges * PICO, start_high=False, stop=(edges[-1] + 8) * PICO)
    high, low = measure.pulse_widths(time, values, 0.35)
    assert (high / PICO, low / PICO) == pytest.approx(narrowest)


@pytest.mark.parametrize("edges", [[], [50], [50, 80]])
def test_pulse_widths_need_a_complete_high_and_low_pulse(edges):
    time, values = clock(np.array(edges) * PICO, start_high=False, stop=200 * PICO)
    with pytest.raises(ValueError):
        measure.pulse_widths(time, values, 0.35)


# edge_votes

DATA = [0, 1, 1, 0, 0, 1, 0]


@pytest.mark.parametrize("edges, votes", [
    ([0, 1, 1, 0, 1, 1], {"early": 3, "late": 1}),
    ([1, 1, 0, 0, 0, 0], {"early": 1, "late": 3}),
])
def test_edge_votes_compare_with_the_bits_around_each_transition(edges, votes):
    assert measure.edge_votes(DATA, edges, edge_leads=False) == votes
    assert measure.edge_votes(DATA, [1] + edges, edge_leads=True) == votes


def test_edge_votes_ignore_runs_without_transition():
    assert measure.edge_votes([1, 1, 1, 0, 0], [0, 1, 0, 1, 0], edge_leads=False) == {"early": 0, "late": 1}
