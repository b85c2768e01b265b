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

def profile_eye(bits, first, one, zero, points=256):
    """Each bit follows one(x) or zero(x) across its UI, x from -0.5 at its start to 0.5 at its end."""
    time = first + np.arange(len(bits) * points) * UI / points
    index = np.arange(len(bits) * points) // points
    x = (np.arange(len(bits) * points) % points) / points - 0.5
    labels = np.asarray(bits)[index]
    return time, np.where(labels == 1, one(x), zero(x))


def test_eye_of_ramped_nrz_has_known_height_and_width():
    bits = prbs7(127)
    first = 1e-9
    time, wave = ramp_nrz(bits, first, rise_fraction=0.6, amplitude=0.1)
    result = measure.eye(time, wave, bits, first, UI)
    # A one after a zero reaches +20 mV at 0.36 UI, so phases 24 to 63 of 64 are open
    assert result["width"] == pytest.approx(40 / 64)
    # The window reaches back to phase 31, where a transition has reached 61.5 mV
    assert result["height"] == pytest.approx(2 * (-0.1 + 0.2 * (31 / 64) / 0.6), rel=1e-6)


def test_eye_folded_on_the_wrong_bits_is_closed():
    bits = prbs7(128)
    first = 1e-9
    time, wave = ramp_nrz(bits[:127], first, rise_fraction=0.6, amplitude=0.1)
    result = measure.eye(time, wave, bits[1:], first, UI)
    assert result["width"] == 0
    assert result["height"] < -0.1


def test_diamond_eye_open_in_each_direction_does_not_fit_the_window():
    # Open 41.6 mV at the centre and above 0 V over 0.42 UI, as the first lane's rows measured it
    bits = prbs7(127)
    first = 1e-9
    diamond = lambda x: 0.0208 * (1 - np.abs(x) / 0.2125)
    time, wave = profile_eye(bits, first, diamond, lambda x: -diamond(x))
    result = measure.eye(time, wave, bits, first, UI)
    assert result["best_height"] == pytest.approx(0.0416, rel=1e-6)
    assert result["open_width"] == pytest.approx(27 / 64)
    assert result["width"] == pytest.approx(1 / 64)
    assert result["height"] == pytest.approx(0.0416 * (1 - 0.1875 / 0.2125), rel=1e-6)
    assert result["height"] < 0.040 or result["width"] < 0.40


def test_eye_width_holds_ones_and_zeros_each_outside_20_mv():
    # Ones clear +20 mV over 0.8 UI but zeros clear -20 mV over 0.4 UI only, though the opening
    # passes 40 mV over 0.6 UI
    bits = prbs7(127)
    first = 1e-9
    time, wave = profile_eye(bits, first, lambda x: 0.06 - 0.1 * np.abs(x), lambda x: -0.04 + 0.1 * np.abs(x))
    result = measure.eye(time, wave, bits, first, UI)
    assert result["width"] == pytest.approx(25 / 64)
    assert result["centre_ui"] == pytest.approx(0.5)
    assert result["height"] == pytest.approx(0.1 - 0.2 * 0.1875, rel=1e-6)


def test_eye_with_ones_and_zeros_swapped_is_closed():
    bits = prbs7(127)
    first = 1e-9
    time, wave = profile_eye(bits, first, lambda x: -0.06 + 0 * x, lambda x: 0.06 + 0 * x)
    result = measure.eye(time, wave, bits, first, UI)
    assert result["width"] == 0
    assert result["height"] == pytest.approx(-0.12)


@pytest.mark.parametrize("tilt, lowest", [(1, -19 / 64 + 0.5), (-1, 44 / 64 - 0.5)])
def test_eye_height_is_the_least_opening_on_either_side(tilt, lowest):
    bits = prbs7(127)
    first = 1e-9
    time, wave = profile_eye(bits, first, lambda x: 0.06 + tilt * 0.05 * x, lambda x: -0.06 - tilt * 0.05 * x)
    result = measure.eye(time, wave, bits, first, UI)
    assert result["width"] == 1
    assert result["height"] == pytest.approx(0.12 - 0.1 * lowest, rel=1e-6)


@pytest.mark.parametrize("runs", [[(0.1, 0.3), (0.45, 0.85)], [(0.15, 0.55), (0.7, 0.9)]])
def test_eye_width_is_the_longest_open_run(runs):
    bits = prbs7(127)
    first = 1e-9
    is_open = lambda x: sum((x + 0.5 >= low) & (x + 0.5 < high) for low, high in runs)
    time, wave = profile_eye(bits, first, lambda x: np.where(is_open(x), 0.05, -0.05),
                             lambda x: np.where(is_open(x), -0.05, 0.05))
    result = measure.eye(time, wave, bits, first, UI)
    assert result["width"] == pytest.approx(26 / 64)


def test_eye_skips_bits_outside_the_waveform():
    bits = prbs7(127)
    first = 1e-9
    time, wave = ramp_nrz(bits, first, rise_fraction=0.6, amplitude=0.1)
    kept = time <= first + 126.5 * UI
    # Wrong labels on the bit before and the bit cut short would close the eye if folded
    labels = [1 - bits[0]] + bits[:126] + [1 - bits[126]]
    result = measure.eye(time[kept], wave[kept], labels, first - UI, UI)
    assert result["width"] == pytest.approx(40 / 64)


def test_eye_needs_ones_and_zeros():
    time, wave = ramp_nrz([1] * 8, 0.0, rise_fraction=0.5, amplitude=0.1)
    with pytest.raises(ValueError):
        measure.eye(time, wave, [1] * 8, 0.0, UI)


def test_eye_rejects_a_garbled_waveform_or_bits():
    bits = prbs7(127)
    time, wave = ramp_nrz(bits, 1e-9, rise_fraction=0.6, amplitude=0.1)
    wave[300] = np.nan
    with pytest.raises(ValueError):
        measure.eye(time, wave, bits, 1e-9, UI)
    time, wave = ramp_nrz(bits, 1e-9, rise_fraction=0.6, amplitude=0.1)
    with pytest.raises(ValueError):
        measure.eye(time, wave, [2] + bits[1:], 1e-9, UI)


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


def test_mean_over_a_ramp_is_its_middle_value():
    time = np.arange(11) * 1e-9
    assert measure.mean_over(time, 0.1 * np.arange(11), 2e-9, 6e-9) == pytest.approx(0.4)
    assert measure.mean_over(time, 0.1 * np.arange(11), 2.5e-9, 3.5e-9) == pytest.approx(0.3)


def test_mean_over_weighs_by_time_not_by_time_points():
    # 0.3 V for 1 ns at 100 points, then 0.1 V for 3 ns at 4 points
    time = np.concatenate([np.linspace(0, 1e-9, 100), [1.001e-9, 2e-9, 3e-9, 4e-9]])
    values = np.where(time <= 1e-9, 0.3, 0.1)
    assert measure.mean_over(time, values, 0, 4e-9) == pytest.approx(0.15, abs=1e-4)
    assert measure.mean_over(time, np.where(time <= 1e-9, 0.1, 0.3), 0, 4e-9) == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (1e-9, 11e-9), (2e-9, 2e-9), (3e-9, 2e-9)])
def test_mean_over_rejects_a_bad_window(start, stop):
    with pytest.raises(ValueError, match="averaging window"):
        measure.mean_over(np.arange(11) * 1e-9, np.zeros(11), start, stop)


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


# settling

def test_settling_time_of_an_exponential():
    time = np.linspace(0, 12e-9, 24001)
    values = np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / 0.5e-9), 0.0)
    settle = measure.settling_time(time, values, 1e-9, 0.02, 10e-9)
    assert settle == pytest.approx(0.5e-9 * np.log(50), abs=1e-12)


def test_settling_time_rejects_values_still_moving():
    time = np.linspace(0, 12e-9, 1201)
    with pytest.raises(ValueError):
        measure.settling_time(time, time / 1e-9, 1e-9, 0.02, 10e-9)


def steady_clock(first_widths, count, start=1e-9, width=125e-12):
    """Clock starting high with the given first pulse widths, then count pulses of the steady width."""
    widths = list(first_widths) + [width] * count
    edges = start + np.cumsum([0] + widths[:-1]) * 1.0
    return clock(np.array(edges), start_high=False, stop=edges[-1] + 300e-12)


@pytest.mark.parametrize("first, settled", [([40e-12, 125e-12, 125e-12], 1e-9 + 40e-12),
                                            ([125e-12, 60e-12, 125e-12], 1e-9 + 125e-12 + 60e-12)])
def test_pulse_settling_ends_with_the_last_wrong_pulse(first, settled):
    time, values = steady_clock(first, 20)
    assert measure.pulse_settling(time, values, 0.35, 0.5e-9, 5e-12) == pytest.approx(settled - 0.5e-9)


def test_pulse_settling_counts_the_wait_for_the_first_edge():
    time, values = steady_clock([], 20, start=2e-9)
    assert measure.pulse_settling(time, values, 0.35, 0.5e-9, 5e-12) == pytest.approx(1.5e-9)


def test_pulse_settling_rejects_a_clock_that_stops():
    time, values = steady_clock([], 3)
    with pytest.raises(ValueError):
        measure.pulse_settling(time, values, 0.35, 0.5e-9, 5e-12)


# clock pulses, edge counts and byte phases

def pulse_train(widths, start):
    """Clock resting low, then alternately high and low for the widths, an odd count to end low."""
    edges = start + np.cumsum([0] + list(widths))
    return clock(edges, start_high=False, stop=edges[-1] + 2e-9)


@pytest.mark.parametrize("widths, narrowest", [
    ([20e-12] + [125e-12] * 14, 20e-12),
    ([125e-12] * 14 + [30e-12], 30e-12),
    ([125e-12] * 6 + [45e-12] + [125e-12] * 8, 45e-12),
    ([125e-12] * 7 + [35e-12] + [125e-12] * 7, 35e-12),
])
def test_clock_pulse_min_sees_a_runt_anywhere(widths, narrowest):
    time, values = pulse_train(widths, 1e-9)
    assert measure.clock_pulse_min(time, values, 0.35, 0.9e-9, 5e-9) == pytest.approx(narrowest)


def test_clock_pulse_min_ignores_pulses_outside_the_window():
    time, values = pulse_train([10e-12, 200e-12] + [125e-12] * 9, 1e-9)
    assert measure.clock_pulse_min(time, values, 0.35, 1.1e-9, 5e-9) == pytest.approx(125e-12)


def test_clock_pulse_min_rejects_a_clock_that_never_runs():
    time, values = pulse_train([125e-12] * 5, 1e-9)
    with pytest.raises(ValueError):
        measure.clock_pulse_min(time, values, 0.35, 3e-9, 5e-9)


def test_edges_before_counts_the_rises_before_the_first_reference_rise():
    time, ckd = pulse_train([125e-12] * 20, 1e-9)
    _, bclk = pulse_train([500e-12] * 4, 1e-9 + 3 * 250e-12 + 60e-12)
    fine = np.union1d(time, _)
    ckd, bclk = np.interp(fine, time, ckd), np.interp(fine, _, bclk)
    assert measure.edges_before(fine, ckd, bclk, 0.35, 0.5e-9) == 4


def test_edges_before_rejects_a_reference_that_never_rises():
    time, ckd = pulse_train([125e-12] * 20, 1e-9)
    with pytest.raises(ValueError):
        measure.edges_before(time, ckd, np.zeros_like(ckd), 0.35, 0.5e-9)


def byte_clocks(starts, count=4):
    grid = np.arange(0, 8e-9, 1e-12)
    waves = []
    for start in starts:
        time, values = pulse_train([500e-12] * (2 * count), start)
        waves.append(np.interp(grid, time, values))
    return grid, waves


@pytest.mark.parametrize("starts, spread", [
    ([1e-9, 1e-9 + 5e-12, 1e-9 + 125e-12], 125e-12),
    ([1e-9 + 125e-12, 1e-9 + 5e-12, 1e-9], 125e-12),
    ([1e-9, 1e-9, 2e-9], 1e-9),
])
def test_byte_phase_spread_pairs_edges_by_count(starts, spread):
    grid, waves = byte_clocks(starts)
    assert measure.byte_phase_spread(grid, waves, 0.35, 0.5e-9, 7.9e-9) == pytest.approx(spread, abs=1e-12)


def test_byte_phase_spread_rejects_a_clock_that_never_rises():
    grid, waves = byte_clocks([1e-9, 1e-9])
    with pytest.raises(ValueError):
        measure.byte_phase_spread(grid, waves + [np.zeros_like(grid)], 0.35, 0.5e-9, 7.9e-9)


def test_byte_phase_spread_adds_back_the_edge_tap_lead():
    grid, waves = byte_clocks([1e-9, 1e-9 + 5e-12, 1e-9 - 62.5e-12])
    leads = [0, 0, 62.5e-12]
    assert measure.byte_phase_spread(grid, waves, 0.35, 0.5e-9, 7.9e-9, leads) == pytest.approx(5e-12, abs=1e-12)
    grid, waves = byte_clocks([1e-9, 1e-9, 1e-9 - 62.5e-12 + 125e-12])
    assert measure.byte_phase_spread(grid, waves, 0.35, 0.5e-9, 7.9e-9, leads) == pytest.approx(125e-12, abs=1e-12)
    with pytest.raises(ValueError):
        measure.byte_phase_spread(grid, waves, 0.35, 0.5e-9, 7.9e-9, leads[:2])


# sampling offset

@pytest.mark.parametrize("phase, centre, offset", [
    (0.60, 0.50, 0.10),
    (0.40, 0.50, -0.10),
    (0.55, 0.30, 0.25),
    (0.30, 0.55, -0.25),
    (0.95, 0.05, -0.10),
    (0.05, 0.95, 0.10),
])
def test_sampling_offset_places_instants_against_the_eye_centre(phase, centre, offset):
    first = 3e-9
    instants = first + (np.arange(5, 40, 2) + phase) * UI
    assert measure.sampling_offset(instants, first, UI, centre) == pytest.approx(offset, abs=1e-9)


def test_sampling_offset_averages_across_a_bit_boundary():
    instants = np.array([10.97, 12.01, 13.99, 15.01]) * UI
    assert measure.sampling_offset(instants, 0.0, UI, 0.0) == pytest.approx(-0.005, abs=1e-4)
    assert abs(measure.sampling_offset(instants, 0.0, UI, 0.5)) == pytest.approx(0.495, abs=1e-4)


@pytest.mark.parametrize("instants, first, unit", [
    ([], 0.0, UI),
    ([1e-9, np.nan], 0.0, UI),
    ([1e-9], np.nan, UI),
    ([1e-9], 0.0, 0.0),
])
def test_sampling_offset_refuses_missing_or_garbled_input(instants, first, unit):
    with pytest.raises(ValueError):
        measure.sampling_offset(instants, first, unit, 0.5)


def test_sampling_offset_refuses_instants_from_a_clock_at_another_rate():
    # a clock at 0.8 times the bit rate walks its instants across the whole UI
    instants = 3e-9 + np.arange(40) * UI / 0.8
    with pytest.raises(ValueError, match="spread"):
        measure.sampling_offset(instants, 3e-9, UI, 0.5)


# edge shifts between two runs of one deck

def _clock(delay, period=250e-12, stop=5e-9, points=20001):
    time = np.linspace(0, stop, points)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * (time - delay) / period)


def test_a_late_run_shows_its_delay_on_every_edge():
    shifts = measure.edge_shifts(_clock(0), _clock(10e-12), 0.35, 1.1e-9, 3.9e-9)
    assert len(shifts) == 11
    assert np.allclose(shifts, 10e-12, atol=0.1e-12)


def test_an_early_run_shows_a_negative_shift_in_both_orders():
    assert np.allclose(measure.edge_shifts(_clock(8e-12), _clock(3e-12), 0.35, 1.1e-9, 3.9e-9), -5e-12, atol=0.1e-12)
    assert np.allclose(measure.edge_shifts(_clock(3e-12), _clock(8e-12), 0.35, 1.1e-9, 3.9e-9), 5e-12, atol=0.1e-12)


def test_falling_edges_are_paired_on_their_own():
    assert np.allclose(measure.edge_shifts(_clock(0), _clock(4e-12), 0.35, 1.1e-9, 3.9e-9, "fall"), 4e-12, atol=0.1e-12)


def test_a_run_with_an_edge_more_fails():
    time, values = _clock(0)
    extra = values.copy()
    extra[(time > 3.9e-9) & (time < 4.1e-9)] = 0.7
    pulse = (time > 2.01e-9) & (time < 2.03e-9)
    extra[pulse] = 0.0
    with pytest.raises(ValueError, match="edges where the reference has"):
        measure.edge_shifts((time, values), (time, extra), 0.35, 1.1e-9, 3.9e-9)


def test_a_reference_without_edges_fails():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(ValueError, match="no edge"):
        measure.edge_shifts((time, np.zeros_like(time)), _clock(0), 0.35, 1.1e-9, 3.9e-9)
