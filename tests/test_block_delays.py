import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import delays  # noqa: E402
import delayline_carries  # noqa: E402
import phase_skew  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import mismatch  # noqa: E402

PICO = 1e-12
PERIOD = 250 * PICO
STEP = 0.5 * PICO


def clock(time, first_rise, delay_at=lambda t: 0.0, edge=20 * PICO, drop=None):
    """0 to 1 V clock of 250 ps whose edges are delayed by delay_at(launch time); drop removes a pulse."""
    values = np.zeros_like(time)
    rise = first_rise
    number = 0
    while rise < time[-1]:
        if number != drop:
            start = rise + delay_at(rise)
            fall = rise + PERIOD / 2
            stop = fall + delay_at(fall)
            up = np.clip((time - start) / edge + 0.5, 0, 1)
            down = np.clip((time - stop) / edge + 0.5, 0, 1)
            values += up - down
        rise += PERIOD
        number += 1
    return values


TIME = np.arange(0, 6e-9, STEP)
SOURCE = clock(TIME, 100 * PICO)
WINDOWS = [(0.0, 1.5e-9), (1.5e-9, 3e-9), (3e-9, 4.5e-9)]


def bursts(delays, pulses=3, drop=None):
    """Three clock periods from 100 ps into each window, delayed by that window's delay."""
    values = np.zeros_like(TIME)
    for (start, stop), delay in zip(WINDOWS, delays):
        for pulse in range(pulses):
            if (start, pulse) == drop:
                continue
            rise = start + 100 * PICO + pulse * PERIOD + delay
            values += np.clip((TIME - rise) / (20 * PICO) + 0.5, 0, 1)
            values -= np.clip((TIME - rise - PERIOD / 2) / (20 * PICO) + 0.5, 0, 1)
    return values


def test_burst_delay_longer_than_a_period_in_each_window():
    found = delays.burst_delays(TIME, bursts([0, 0, 0]), bursts([300 * PICO, 310 * PICO, 290 * PICO]),
                                0.5, WINDOWS, PERIOD)
    assert found == pytest.approx([300 * PICO, 310 * PICO, 290 * PICO], abs=0.05 * PICO)
    found = delays.burst_delays(TIME, bursts([0, 0, 0]), bursts([300 * PICO, 310 * PICO, 290 * PICO]),
                                0.5, WINDOWS[::-1], PERIOD)
    assert found == pytest.approx([290 * PICO, 310 * PICO, 300 * PICO], abs=0.05 * PICO)


def test_burst_falling_output_is_not_taken():
    source = bursts([0, 0, 0])
    output = bursts([300 * PICO] * 3)
    inverted = np.where(TIME > 0, 1 - output, 0)
    with pytest.raises(ValueError):
        delays.burst_delays(TIME, source, inverted, 0.5, WINDOWS, PERIOD)


def test_burst_edge_still_on_its_way_fails():
    with pytest.raises(ValueError, match="output edges"):
        delays.burst_delays(TIME, bursts([0, 0, 0]), bursts([1.2e-9] * 3), 0.5, WINDOWS, PERIOD)


def test_burst_lost_pulse_fails():
    with pytest.raises(ValueError, match="output edges"):
        delays.burst_delays(TIME, bursts([0, 0, 0]), bursts([300 * PICO] * 3, drop=(1.5e-9, 1)),
                            0.5, WINDOWS, PERIOD)


def test_burst_runt_fails():
    output = bursts([300 * PICO] * 3)
    output[(TIME > 2.18e-9) & (TIME < 2.28e-9)] = 0
    with pytest.raises(ValueError, match="clock phase"):
        delays.burst_delays(TIME, bursts([0, 0, 0]), output, 0.5, WINDOWS, PERIOD)


def test_burst_flat_output_fails():
    with pytest.raises(ValueError):
        delays.burst_delays(TIME, bursts([0, 0, 0]), np.zeros_like(TIME), 0.5, WINDOWS, PERIOD)


def test_steps_and_worst_in_both_orders():
    steps = delays.code_steps([10.0, 10.5, 10.3, 11.0], [(0, 1), (1, 2), (2, 3)])
    assert steps == pytest.approx([0.5, -0.2, 0.7])
    assert delays.worst([0.5, -0.2], ["a", "b"]) == (-0.2, "b")
    assert delays.worst([-0.2, 0.5], ["b", "a"]) == (-0.2, "b")
    with pytest.raises(ValueError):
        delays.worst([], [])
    with pytest.raises(ValueError):
        delays.code_steps([10.0, np.nan], [(0, 1)])


def test_phase_skew_sign():
    late = clock(TIME, 100 * PICO + PERIOD / 2 + 3 * PICO)
    early = clock(TIME, 100 * PICO + PERIOD / 2 - 3 * PICO)
    assert delays.phase_skew(TIME, SOURCE, late, 0.5, 1e-9, 4e-9, PERIOD / 2) == pytest.approx(3 * PICO, abs=0.02 * PICO)
    assert delays.phase_skew(TIME, SOURCE, early, 0.5, 1e-9, 4e-9, PERIOD / 2) == pytest.approx(-3 * PICO, abs=0.02 * PICO)
    with pytest.raises(ValueError):
        delays.phase_skew(TIME, SOURCE, np.zeros_like(TIME), 0.5, 1e-9, 4e-9, PERIOD / 2)


def test_nulling_code():
    assert delays.nulling_code([-3.0, -1.0, 0.4, 2.0], [0, 1, 2, 3]) == (2, 0.4)
    assert delays.nulling_code([2.0, 0.4, -1.0, -3.0], [0, 1, 2, 3]) == (1, 0.4)
    with pytest.raises(ValueError, match="sign"):
        delays.nulling_code([1.0, 2.0, 3.0], [0, 1, 2])
    with pytest.raises(ValueError):
        delays.nulling_code([1.0, np.nan], [0, 1])


def test_carry_codes():
    assert decks.carry_codes(3) == [(1, 2), (3, 4), (5, 6)]
    assert decks.carry_codes(4) == [(1, 2), (3, 4), (7, 8), (11, 12), (13, 14)]
    data, edge, data_steps, edge_steps = delayline_carries.sequence([(1, 2), (3, 4)], [(1, 2)])
    assert data == [0, 1, 2, 3, 4, 1023]
    assert edge == [0, 1, 2, 511, 511, 511]
    assert data_steps == [(1, 2), (3, 4), (0, 5)]
    assert edge_steps == [(1, 2), (0, 3)]


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(ValueError, match="no waveform file"):
        delayline_carries.measure_run(tmp_path / "waves.txt", [0, 1], [(0, 1)], [0, 1], [(0, 1)],
                                      [(0, 1e-9, 2e-9), (2e-9, 3e-9, 4e-9)], 0.7)


def uneven_burst(delays):
    """One burst in the first window whose pulses come out with the given delays in turn."""
    values = np.zeros_like(TIME)
    for pulse, delay in enumerate(delays):
        rise = 100 * PICO + pulse * PERIOD + delay
        values += np.clip((TIME - rise) / (20 * PICO) + 0.5, 0, 1)
        values -= np.clip((TIME - rise - PERIOD / 2) / (20 * PICO) + 0.5, 0, 1)
    return values


def test_burst_delay_of_an_edge_before_the_last():
    source = uneven_burst([0] * 4)
    output = uneven_burst([300 * PICO, 310 * PICO, 290 * PICO, 305 * PICO])
    windows = WINDOWS[:1]
    assert delays.burst_delays(TIME, source, output, 0.5, windows, PERIOD)[0] == pytest.approx(305 * PICO, abs=0.05 * PICO)
    assert delays.burst_delays(TIME, source, output, 0.5, windows, PERIOD, 1)[0] == pytest.approx(290 * PICO, abs=0.05 * PICO)
    assert delays.burst_delays(TIME, source, output, 0.5, windows, PERIOD, 3)[0] == pytest.approx(300 * PICO, abs=0.05 * PICO)
    with pytest.raises(ValueError, match="too few"):
        delays.burst_delays(TIME, source, output, 0.5, windows, PERIOD, 4)


def test_clock_bursts_idle_between_segments():
    bounds = delayline_carries.segments([0, 1023], [0, 511], 0.3e-9, 0.55e-9)
    # ceil(delay / period) + 3 pulses up to the measured one, three more behind it, each segment ending after its landing
    assert [round((launch - start - 0.1e-9) / PERIOD) + 1 for start, launch, end in bounds] == [5, 6]
    assert all(end - launch > 3.5 * PERIOD + delay for (start, launch, end), delay in zip(bounds, (0.3e-9, 0.55e-9)))
    line = delayline_carries.clock_source("vsource_p", bounds, False)
    points = line.split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in points[0::2]]
    assert times == sorted(times)
    rises = [times[index] for index in range(1, len(times), 4)]
    assert rises[:8] == pytest.approx([0.09e-9 + pulse * PERIOD for pulse in range(8)])
    assert rises[8] == pytest.approx(bounds[1][0] + 0.09e-9)
    assert points[1] == "0" and points[-1] == "0"
    inverted = delayline_carries.clock_source("vsource_n", bounds, True).split("pwl(")[1].split()
    assert inverted[1] == "{vdd}"


def test_mismatch_sigma_scales_with_fins():
    netlist = "".join(f"Na{index} d g s b nmos_lvt l=20n nfin=1 $ one\nNb{index} d g s b pmos_lvt l=20n nfin=4\n"
                      for index in range(2000))
    drawn = mismatch.with_mismatch(netlist, np.random.default_rng(7))
    values = {"a": [], "b": []}
    for line in drawn.splitlines():
        values[line[1]].append(float(line.split("delvtrand=")[1].split()[0]))
    assert np.std(values["a"]) == pytest.approx(0.025, rel=0.1)
    assert np.std(values["b"]) == pytest.approx(0.0125, rel=0.1)
    assert drawn == mismatch.with_mismatch(netlist, np.random.default_rng(7))
    assert "$ one" in drawn
    with pytest.raises(ValueError):
        mismatch.with_mismatch("* no devices\n", np.random.default_rng(7))


def test_each_latch_instance_gets_its_own_copy():
    gate = (".subckt ermin_clkgate_latch d q\nN1 q d 0 0 nmos_lvt l=20n nfin=1\n.ends ermin_clkgate_latch\n"
            ".subckt ermin_clkgate a b\nxone a m ermin_clkgate_latch\nxtwo m b ermin_clkgate_latch\n.ends ermin_clkgate\n")
    split = mismatch.separate_copies(gate, "ermin_clkgate_latch")
    assert ".subckt ermin_clkgate_latch_xone " in split and ".subckt ermin_clkgate_latch_xtwo " in split
    assert "xone a m ermin_clkgate_latch_xone\n" in split and "xtwo m b ermin_clkgate_latch_xtwo\n" in split
    assert ".subckt ermin_clkgate_latch d q" not in split
    with pytest.raises(ValueError):
        mismatch.separate_copies(".subckt ermin_clkgate a b\n.ends ermin_clkgate\n", "ermin_clkgate_latch")


def test_summary_finds_the_nulling_trim():
    sequence = phase_skew.trim_sequence()
    # skew falls by 1.5 ps a code as trimck rises and grows as trimckb rises, 2.5 ps at nominal
    skews = [2.5 - 1.5 * (ck - 16) + 1.5 * (ckb - 16) for ck, ckb in sequence]
    assert phase_skew.summary(sequence, skews) == (2.5, 18, 16, pytest.approx(-0.5), pytest.approx(1.5))
    skews = [-2.5 - 1.5 * (ck - 16) + 1.5 * (ckb - 16) for ck, ckb in sequence]
    assert phase_skew.summary(sequence, skews) == (-2.5, 16, 18, pytest.approx(0.5), pytest.approx(1.5))
    # a trim that barely moves next to the zero crossing cannot null the skew within its step
    skews = [2.5 - 1.5 * (ck - 16) + 1.5 * (ckb - 16) for ck, ckb in sequence]
    skews[sequence.index((18, 16))] = 0.9
    skews[sequence.index((19, 16))] = -0.95
    with pytest.raises(ValueError, match="exceeds"):
        phase_skew.summary(sequence, skews)
    with pytest.raises(ValueError, match="sign"):
        phase_skew.summary(sequence, [60.0 - 1.5 * (ck - 16) + 1.5 * (ckb - 16) for ck, ckb in sequence])
