import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import transmitter  # noqa: E402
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
    with pytest.raises(ValueError):
        transmitter.data_points(Burst(trail_bits=1))


def test_source_lines_round_trip():
    burst = Burst()
    points = transmitter.data_points(burst)
    lines = transmitter.source_lines("data", "padp", "padn", points)
    assert max(len(line) for line in lines) < 300
    assert lines[0].startswith("Vdata_p data_source_p 0 pwl(")
    assert "Rdata_p data_source_p padp 50" in lines
    assert "Rdata_n data_source_n padn 50" in lines
    body = " ".join(line[1:] for line in lines[1:lines.index("+ )")])
    pairs = re.findall(r"(\S+)p (\S+)", body)
    assert len(pairs) == len(points)
    assert [float(t) * 1e-12 for t, _ in pairs] == pytest.approx([p[0] for p in points], abs=1e-15)
    assert [float(v) for _, v in pairs] == pytest.approx([p[1] for p in points])


def test_source_lines_reject_garbled_points():
    with pytest.raises(ValueError):
        transmitter.source_lines("data", "padp", "padn", [(0.0, 0.7, 0.7), (0.0, 0.0, 0.7)])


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
