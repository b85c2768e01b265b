import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import transmitter  # noqa: E402
import burst as burst_module  # noqa: E402
import decks  # noqa: E402
from burst import Burst  # noqa: E402

SYNC_SENT = [0, 0, 0, 1, 1, 1, 0, 1]
PRBS7_FROM_0X5A = [1, 1, 0, 1, 1, 1, 1]


def waveform(points, times):
    times = np.asarray(times)
    table = np.array(points)
    return np.interp(times, table[:, 0], table[:, 1]), np.interp(times, table[:, 0], table[:, 2])


def bit_centres(burst, start, count):
    return start + (np.arange(count) + 0.5) * burst.ui


def sent_bits(burst, start, count):
    vp, vn = waveform(transmitter.data_points(burst), bit_centres(burst, start, count))
    return [int(p > n) for p, n in zip(vp, vn)]


def crossings(times, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    return times[index] + (level - values[index]) / (values[index + 1] - values[index]) * (times[1] - times[0])


def terminated(vp, vn):
    """Line voltages with 50 ohm sources into 100 ohm differential termination."""
    current = (vp - vn) / (2 * transmitter.SOURCE_RESISTANCE + 100.0)
    return vp - current * transmitter.SOURCE_RESISTANCE, vn + current * transmitter.SOURCE_RESISTANCE


def test_hs_levels_into_a_matched_load():
    burst = Burst()
    one = burst.sync_start + 3.5 * burst.ui
    zero = burst.sync_start + 0.5 * burst.ui
    vp, vn = terminated(*waveform(transmitter.data_points(burst), [one, zero]))
    assert vp == pytest.approx([0.3, 0.1], abs=1e-9)
    assert vn == pytest.approx([0.1, 0.3], abs=1e-9)


def test_hs_edge_is_25_ps_from_20_to_80_percent():
    burst = Burst()
    edge = burst.sync_start + 3 * burst.ui
    times = np.arange(edge - 50e-12, edge + 50e-12, 0.01e-12)
    vp, vn = waveform(transmitter.data_points(burst), times)
    low, high = transmitter.HS_LOW, transmitter.HS_HIGH
    t20 = crossings(times, vp, low + 0.2 * (high - low), True)[0]
    t80 = crossings(times, vp, low + 0.8 * (high - low), True)[0]
    t50 = crossings(times, vn, (low + high) / 2, False)[0]
    assert t80 - t20 == pytest.approx(25e-12, abs=0.05e-12)
    assert t50 == pytest.approx(edge, abs=0.05e-12)


def test_sync_byte_is_sent_least_significant_bit_first():
    burst = Burst()
    assert sent_bits(burst, burst.sync_start, 8) == SYNC_SENT
    assert sent_bits(burst, burst.sync_start - 4 * burst.ui, 4) == [0, 0, 0, 0]


def test_payload_is_prbs7_from_the_seed():
    burst = Burst(payload_bits=300)
    bits = sent_bits(burst, burst.payload_start, 300)
    assert bits[:7] == PRBS7_FROM_0X5A
    assert bits == transmitter.payload(burst)
    assert bits[:127] == bits[127:254]
    assert all(bits[:shift] + bits[shift:127] != bits[shift:127] + bits[:shift] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_another_seed_starts_elsewhere_in_the_sequence():
    assert transmitter.payload(Burst(seed=0x01))[:7] != PRBS7_FROM_0X5A


def test_trail_is_the_inverse_of_the_last_bit():
    burst = Burst()
    last = transmitter.payload(burst)[-1]
    assert sent_bits(burst, burst.payload_end, burst.trail_bits) == [1 - last] * burst.trail_bits


def test_lp_sequence():
    burst = Burst()
    middle = [burst.lp01 / 2, (burst.lp01 + burst.lp10) / 2, (burst.lp10 + burst.hs_start) / 2,
              (burst.lp11 + burst.end) / 2]
    vp, vn = waveform(transmitter.data_points(burst), middle)
    assert list(vp) == pytest.approx([0.7, 0.0, 0.7, 0.7])
    assert list(vn) == pytest.approx([0.7, 0.7, 0.0, 0.7])

    times = np.arange(0, burst.hs_start, 1e-12)
    vp, vn = waveform(transmitter.data_points(burst), times)
    assert crossings(times, vp, 0.35, False) == pytest.approx([burst.lp01], abs=2e-12)
    assert crossings(times, vp, 0.35, True) == pytest.approx([burst.lp10], abs=2e-12)
    assert crossings(times, vn, 0.35, False) == pytest.approx([burst.lp10], abs=2e-12)

    edge = (times > burst.lp10 - 1e-9) & (times < burst.lp10 + 1e-9)
    rise = (crossings(times[edge], vp[edge], 0.56, True)[0]
            - crossings(times[edge], vp[edge], 0.14, True)[0])
    assert rise == pytest.approx(0.6 * transmitter.LP_EDGE, abs=2e-12)


@pytest.mark.parametrize("bitrate", [8e9, 10e9])
def test_clock_rises_at_the_centre_of_even_bits(bitrate):
    burst = Burst(bitrate=bitrate)
    times = np.arange(burst.sync_start - 2e-9, burst.sync_start + 3e-9, 0.05e-12)
    vp, vn = waveform(transmitter.clock_points(burst), times)
    rising = crossings(times, vp - vn, 0.0, True)
    falling = crossings(times, vp - vn, 0.0, False)
    phase = (rising - burst.sync_start - burst.ui / 2) / (2 * burst.ui)
    assert phase == pytest.approx(np.round(phase), abs=1e-3)
    assert np.diff(rising) == pytest.approx(2 * burst.ui, abs=0.1e-12)
    assert (falling - burst.sync_start - 1.5 * burst.ui) / (2 * burst.ui) == pytest.approx(
        np.round((falling - burst.sync_start - 1.5 * burst.ui) / (2 * burst.ui)), abs=1e-3)


def test_clock_runs_in_hs_from_start_to_end():
    burst = Burst()
    points = transmitter.clock_points(burst)
    levels = {round(value, 6) for _, vp, vn in points for value in (vp, vn)}
    assert levels == {transmitter.HS_LOW, transmitter.HS_HIGH}
    assert points[0][0] == 0.0 and points[-1][0] == burst.end
    assert points[-1][0] - points[-2][0] < 3 * burst.ui


def test_10_gbps_sync_and_payload():
    burst = Burst(bitrate=10e9)
    assert sent_bits(burst, burst.sync_start, 8) == SYNC_SENT
    assert sent_bits(burst, burst.payload_start, 7) == PRBS7_FROM_0X5A


def test_deterministic():
    assert transmitter.data_points(Burst()) == transmitter.data_points(Burst())
    assert transmitter.data_points(Burst()) != transmitter.data_points(Burst(seed=0x33))


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_is_rejected(seed):
    with pytest.raises(ValueError):
        transmitter.data_points(Burst(seed=seed))


def test_bit_rate_too_high_for_the_edges_is_rejected():
    with pytest.raises(ValueError):
        transmitter.clock_points(Burst(bitrate=30e9))


def test_overlapping_edges_are_rejected():
    edge = transmitter.HS_EDGE
    with pytest.raises(ValueError):
        transmitter.ramps([(0.0, (0.0, 0.4), edge), (1e-9, (0.4, 0.0), edge), (1e-9 + edge / 2, (0.0, 0.4), edge)],
                          0.0, 2e-9)


def test_source_lines_round_trip():
    burst = Burst()
    points = transmitter.data_points(burst)
    lines = transmitter.source_lines("data", "padp", "padn", points)
    assert max(len(line) for line in lines) < 300
    assert lines[0] == "Bdata_p data_source_p 0 v = pwl(time,"
    assert "Rdata_p data_source_p padp 50" in lines
    assert "Rdata_n data_source_n padn 50" in lines
    end = next(index for index, line in enumerate(lines) if line.endswith(")"))
    body = "".join(line[1:].strip() for line in lines[1:end + 1]).rstrip(")")
    numbers = [float(value) for value in body.split(",")]
    assert len(numbers) == 2 * len(points)
    assert numbers[0::2] == pytest.approx([p[0] for p in points], abs=1e-15)
    assert numbers[1::2] == pytest.approx([p[1] for p in points])
    assert lines[end + 2] == "Bdata_n data_source_n 0 v = pwl(time,"


def test_source_lines_reject_garbled_points():
    with pytest.raises(ValueError):
        transmitter.source_lines("data", "padp", "padn", [(0.0, 0.7, 0.7), (0.0, 0.0, 0.7)])


@pytest.mark.parametrize("points", [[(1e-9, 0.7, 0.7), (2e-9, 0.7, 0.7)],
                                    [(0.0, 0.7, 0.7), (1e-9, 0.7, 0.7), (2e-9, 0.0, 0.7)],
                                    [(0.0, 0.7, 0.7)]])
def test_source_lines_reject_tables_that_a_b_source_extrapolates(points):
    with pytest.raises(ValueError, match="start at 0 and end level"):
        transmitter.source_lines("data", "padp", "padn", points)


def test_ngspice_levels_into_the_termination(tmp_path):
    burst = Burst()
    lines = transmitter.source_lines("data", "padp", "padn", transmitter.data_points(burst))
    one = burst.sync_start + 3.5 * burst.ui
    deck = tmp_path / "levels.sp"
    deck.write_text("transmitter levels\n" + "\n".join(lines) + f"""
Rterm padp padn 100
.tran 10p {burst.end:.4g}
.control
run
meas tran one_p find v(padp) at={one:.6g}
meas tran one_n find v(padn) at={one:.6g}
meas tran lp_p find v(padp) at={burst.lp10 + 5e-9:.6g}
.endc
.end
""")
    found = spice.measures(spice.run(deck, tmp_path))
    assert found["one_p"] == pytest.approx(0.3, abs=1e-3)
    assert found["one_n"] == pytest.approx(0.1, abs=1e-3)
    assert found["lp_p"] == pytest.approx(0.525, abs=1e-3)


# burst timeline

TIMING = {"LP_SYNC_STAGES": 2, "LP_FILTER_WORDS_RESET": 3, "GATE_DELAY_WORDS_RESET": 6,
          "DIV_RESET_AFTER_GATE_WORDS": 2, "EDGE_VOTE_WORDS_RESET": 16}


def test_timing_constants_come_from_the_package():
    found = burst_module.timing_constants()
    text = (ROOT / "rtl" / "ermin_pkg.sv").read_text()
    for name, value in found.items():
        assert re.search(rf"localparam int unsigned {name} = {value};", text)


def test_timing_constants_reject_a_package_without_them(tmp_path):
    package = tmp_path / "ermin_pkg.sv"
    package.write_text("package ermin_pkg;\n  localparam int unsigned LP_SYNC_STAGES = 2;\nendpackage\n")
    with pytest.raises(ValueError):
        burst_module.timing_constants(package)


def test_states_follow_the_word_clock_edges():
    burst = Burst(timing=dict(TIMING)).check()
    # LP-01 at the pads at 5 ns: sampled at 6 ns, synchronised at 8 ns, stable three words later
    assert burst.request == pytest.approx(14e-9)
    assert burst.div_release == pytest.approx(16e-9)
    assert burst.gate_open == pytest.approx(26e-9)
    assert burst.entry == pytest.approx(22e-9)
    assert burst.sync_state == pytest.approx(30e-9)
    assert burst.stop - burst.trail == pytest.approx(4e-9)
    assert burst.div_hold - burst.stop == pytest.approx(4e-9)
    assert burst.taps_reopen - burst.div_hold == pytest.approx(2e-9)


@pytest.mark.parametrize("name, moved", [("LP_FILTER_WORDS_RESET", 6e-9), ("LP_SYNC_STAGES", 2e-9)])
def test_a_longer_filter_or_synchroniser_delays_request(name, moved):
    timing = dict(TIMING, **{name: TIMING[name] + (3 if name == "LP_FILTER_WORDS_RESET" else 1)})
    assert Burst(timing=timing).request - Burst(timing=dict(TIMING)).request == pytest.approx(moved)


def test_lp_states_last_long_enough_for_a_sampled_filter():
    """A filter that samples the pads on every word-clock edge accepts each state where the bench says."""
    burst = Burst(timing=dict(TIMING)).check()
    word = burst_module.WORD
    stages, words = TIMING["LP_SYNC_STAGES"], TIMING["LP_FILTER_WORDS_RESET"]
    changes = [(0.0, "11"), (burst.lp01_pad, "01"), (burst.lp10_pad, "10"), (burst.hs_start_pad, "00")]
    edges = np.arange(1, 40) * word
    seen = [[state for time, state in changes if time < edge][-1] for edge in edges]
    synchronised = ["11"] * (stages - 1) + seen[:len(seen) - stages + 1]
    accepted, run = {}, 0
    for index, state in enumerate(synchronised):
        run = run + 1 if index and state == synchronised[index - 1] else 0
        if run == words and state not in accepted:
            accepted[state] = edges[index]
    assert accepted["01"] == pytest.approx(burst.request)
    assert accepted["10"] == pytest.approx(burst.entry)
    assert accepted["00"] == pytest.approx(burst.sync_state)


def test_sync_byte_reaches_the_pads_after_sync_and_the_open_gate():
    burst = Burst(timing=dict(TIMING)).check()
    at_pads = burst.sync_start + burst_module.CHANNEL_DELAY
    assert at_pads > burst.sync_state and at_pads > burst.gate_open
    assert at_pads - max(burst.sync_state, burst.gate_open) < 1.2e-9
    assert (burst.sync_start - burst.hs_start) / burst.ui == pytest.approx(round((burst.sync_start - burst.hs_start) / burst.ui))


def test_lp11_reaches_the_pads_mid_word():
    burst = Burst(timing=dict(TIMING))
    phase = np.mod(burst.lp11 + burst_module.CHANNEL_DELAY, burst_module.WORD) / burst_module.WORD
    assert phase == pytest.approx(0.5, abs=0.5 * burst.ui / burst_module.WORD + 1e-9)
    assert burst.trail_bits >= 8


def test_lp_windows_lie_in_stop():
    burst = Burst(timing=dict(TIMING))
    assert burst.before_window[1] < burst.lp01_pad
    assert burst.after_window[0] > burst.taps_reopen
    assert burst.end > burst.after_window[1]


def test_a_gate_delay_that_holds_the_sync_byte_past_the_search_is_rejected():
    assert Burst(timing=dict(TIMING, GATE_DELAY_WORDS_RESET=60)).check()
    with pytest.raises(ValueError):
        Burst(timing=dict(TIMING, GATE_DELAY_WORDS_RESET=70)).check()


def test_a_payload_shorter_than_prbs7_is_rejected():
    with pytest.raises(ValueError):
        Burst(payload_bits=100, timing=dict(TIMING)).check()


def test_tap_enables_reopen_only_behind_the_closed_gate_and_held_dividers():
    burst = Burst(timing=dict(TIMING)).check()
    schedule = decks.lane_schedule(burst)
    gate_close = schedule["gate_en"][-1][0]
    hold = schedule["div_rstb"][-1][0]
    for tap, closes in (("etap_en", burst.edge_close), ("dtap_en", burst.trail)):
        assert schedule[tap] == [(0, 1), (closes, 0), (burst.taps_reopen, 1)]
        assert gate_close < hold < burst.taps_reopen
    assert schedule["edes_en"][-1] == (burst.edge_close, 0)
    assert schedule["ddes_en"][-1] == (burst.trail, 0)


def test_edge_tap_votes_for_its_words_of_data_and_closes_at_trail_at_the_latest():
    short = Burst(timing=dict(TIMING, EDGE_VOTE_WORDS_RESET=2)).check()
    assert short.edge_close == short.sync_found + 2 * burst_module.WORD
    assert short.sync_found < short.edge_close < short.trail
    long = Burst(timing=dict(TIMING, EDGE_VOTE_WORDS_RESET=200)).check()
    assert long.edge_close == long.trail
    closed = Burst(timing=dict(TIMING, EDGE_VOTE_WORDS_RESET=0)).check()
    assert closed.edge_close == closed.sync_found


# lane decks

def test_no_large_instance_has_a_node_named_like_a_parameter(tmp_path):
    """ngspice 45 turns such a node into the parameter once an instance has more than 100 nodes."""
    setup = decks.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 8e9, "tt")
    burst = Burst(timing=dict(TIMING)).check()
    parameters = {"vdd", "temp"} | {name.lower() for name in spice.corners()["tt"]["params"]}
    checked = 0
    for line in decks.lane_deck(setup, burst, decks.nominal_codes(512, 256)).splitlines():
        if line.lower().startswith("x"):
            nodes = line.split()[1:-1]
            if len(nodes) > 100:
                checked += 1
                assert not parameters & {node.lower() for node in nodes}
    assert checked == 1


def test_lane_instance_follows_the_lane_port_list():
    ports = re.search(r"\.subckt ermin_lane\s*\n((?:\+.*\n)+)", (ROOT / "analog" / "ermin_lane.sp").read_text())
    names = ports.group(1).replace("+", " ").split()
    assert names[:-2] == decks.LANE_PORTS[:-2]
    instance = decks.lane_instance().split()
    assert len(instance) == len(names) + 2 and instance[-3:] == [decks.SUPPLY, "0", "ermin_lane"]
