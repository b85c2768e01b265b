import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import decks
import measure
import mismatch
import offset
import spice

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 250e-12
SUPPLY = 0.7
CODES = list(range(-15, 16))


def clocked_output(decided, delay=60e-12, step=1e-12):
    """A 0 to SUPPLY clock of PERIOD from 100 ps and an output that takes each decision delay after its edge."""
    count = len(decided)
    time = np.arange(0, 100e-12 + (count - 1) * PERIOD + 240e-12, step)
    phase = (time - 100e-12) % PERIOD
    clock = np.where((time >= 100e-12) & (phase < PERIOD / 2), SUPPLY, 0.0)
    output = np.zeros_like(time)
    for index, level in enumerate(decided):
        output[time >= 100e-12 + index * PERIOD + delay] = level * SUPPLY
    return time, clock, output


def step_table(flip):
    """Decisions over the codes that turn to 1 at the flip code."""
    return {code: int(code >= flip) for code in CODES}


def test_decisions_read_each_edge():
    decided = [0, 1, 1, 0, 1]
    time, clock, output = clocked_output(decided)
    edges, levels = measure.decisions(time, clock, output, SUPPLY, 200e-12)
    assert list(levels) == decided
    assert edges == pytest.approx(100e-12 + PERIOD * np.arange(5), abs=1e-12)


def test_decisions_read_too_early_see_the_previous_decision():
    time, clock, output = clocked_output([0, 1, 0, 1], delay=100e-12)
    _, levels = measure.decisions(time, clock, output, SUPPLY, 50e-12)
    assert list(levels) == [0, 0, 1, 0]


def test_an_undecided_output_fails():
    time, clock, output = clocked_output([0, 1, 1])
    output[(time > 500e-12) & (time < 600e-12)] = SUPPLY / 2
    with pytest.raises(ValueError, match="output is at"):
        measure.decisions(time, clock, output, SUPPLY, 200e-12)


def test_decisions_need_a_clock():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError, match="never rises"):
        measure.decisions(time, np.zeros_like(time), np.zeros_like(time), SUPPLY, 200e-12)


def test_ramp_offset_lies_midway_at_the_flip():
    inputs = np.linspace(-10e-3, 10e-3, 41)
    levels = (inputs > 3.2e-3).astype(int)
    assert measure.ramp_offset(inputs, levels, 2e-3) == pytest.approx(3.25e-3)
    levels = (inputs > -6.1e-3).astype(int)
    assert measure.ramp_offset(inputs, levels, 2e-3) == pytest.approx(-6.25e-3)


def test_ramp_offset_takes_the_middle_of_a_narrow_turn_back():
    inputs = np.linspace(-10e-3, 10e-3, 41)
    levels = (inputs > 3.2e-3).astype(int)
    levels[np.isclose(inputs, 2.5e-3)] = 1
    assert measure.ramp_offset(inputs, levels, 2e-3) == pytest.approx(2.75e-3)
    levels[np.isclose(inputs, 0.5e-3)] = 1
    with pytest.raises(ValueError, match="changes 5 times"):
        measure.ramp_offset(inputs, levels, 2e-3)


@pytest.mark.parametrize("levels, message", [
    ([1, 1, 1, 1], "already 1"),
    ([0, 0, 0, 0], "still 0"),
    ([0, 1, 0, 1], "changes 3 times over 2"),
    ([0, 1, 2, 1], "0 or 1"),
])
def test_ramp_offset_without_one_clean_flip_fails(levels, message):
    with pytest.raises(ValueError, match=message):
        measure.ramp_offset([-2.0, -1.0, 1.0, 2.0], levels, 1.0)


def test_ramp_offset_needs_a_rising_ramp_and_one_input_a_decision():
    with pytest.raises(ValueError, match="does not rise"):
        measure.ramp_offset([2.0, 1.0, -1.0], [0, 1, 1], 1.0)
    with pytest.raises(ValueError, match="one input"):
        measure.ramp_offset([-1.0, 0.0, 1.0], [0, 1], 1.0)


def test_worst_residual_is_the_largest_magnitude_in_either_order():
    assert offset.worst({1: 2.5, 2: -4.0, 3: 3.0}) == (2, 4.0)
    assert offset.worst({3: 3.0, 2: -4.0, 1: 2.5}) == (2, 4.0)
    assert offset.worst({1: 4.5, 2: -4.0}) == (1, 4.5)
    with pytest.raises(offset.BenchError):
        offset.worst({})


def test_decision_tables_split_the_sweeps():
    sequence = decks.cal_sequence()
    rising, falling = step_table(5), step_table(3)
    levels = [0] * decks.OFFSET_WARMUP + [rising[code] for code in CODES] + [falling[code] for code in reversed(CODES)]
    assert offset.decision_tables(levels, sequence) == (rising, falling)
    with pytest.raises(offset.BenchError, match="decisions for the"):
        offset.decision_tables(levels[1:], sequence)
    with pytest.raises(offset.BenchError, match="upward and then downward"):
        offset.decision_tables(levels, list(reversed(sequence)))


def test_flip_code():
    assert offset.flip_code(step_table(-4)) == -4
    assert offset.flip_code(step_table(7)) == 7
    assert offset.flip_code(step_table(99)) is None
    table = step_table(2)
    table[9] = 0
    with pytest.raises(offset.BenchError, match="do not rise"):
        offset.flip_code(table)


def test_table_text_puts_code_plus_15_first():
    text = offset.table_text(step_table(14))
    assert text == "11" + "0" * 29


def test_search_results_parse():
    output = "seed 1 code -3 saturated 0 observations 84\nseed 2 code 15 saturated 1 observations 70\n"
    assert offset.search_results(output, [1, 2]) == {1: (-3, False), 2: (15, True)}


@pytest.mark.parametrize("output, message", [
    ("seed 1 code -3 saturated 0 observations 84\n", "not \\[1, 2\\]"),
    ("seed 1 code -3 saturated 0 observations 84\nseed 2 code x saturated 0 observations 84\n", "unread line"),
    ("seed 1 code -3 saturated 0 observations 84\nseed 1 code 2 saturated 0 observations 84\n", "twice"),
    ("seed 1 code -3 saturated 0 observations 84\nseed 2 code 16 saturated 0 observations 84\n", "outside"),
    ("", "not \\[1, 2\\]"),
])
def test_search_results_that_are_missing_or_garbled_fail(output, message):
    with pytest.raises(offset.BenchError, match=message):
        offset.search_results(output, [1, 2])


def test_search_settings_follow_the_lane_logic(tmp_path):
    assert offset.search_settings(ROOT / "rtl" / "ermin_lane_logic.sv") == 8
    text = (ROOT / "rtl" / "ermin_lane_logic.sv").read_text()
    overridden = tmp_path / "overridden.sv"
    overridden.write_text(text.replace("ermin_trim_search trim_search (", "ermin_trim_search #(.FIRST_STEP(4)) trim_search ("))
    with pytest.raises(offset.BenchError, match="parameters"):
        offset.search_settings(overridden)
    missing = tmp_path / "missing.sv"
    missing.write_text(text.replace("ermin_trim_search", "other_search"))
    with pytest.raises(offset.BenchError, match="0 trim search"):
        offset.search_settings(missing)


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@needs_icarus
def test_the_rtl_search_ends_beside_the_flip(tmp_path):
    tables = {1: (step_table(3), step_table(3)), 2: (step_table(-7), step_table(-7)),
              3: (step_table(99), step_table(99)), 4: (step_table(-99), step_table(-99))}
    found = offset.run_search(tables, tmp_path, 8)
    assert found[1] == (3, False)
    assert found[2] in ((-7, False), (-8, False))
    assert found[3] == (15, True)
    assert found[4] == (-15, True)


@needs_icarus
def test_the_rtl_search_reads_the_table_of_the_last_decision(tmp_path):
    # From 8 after a 1 the search steps down through 4 and 2, where code 2 still gives 1 after a 1, and
    # stops at 1. Without the memory code 2 gives 0 and the search stops at 3 on its way back up.
    found = offset.run_search({1: (step_table(3), step_table(2)), 2: (step_table(3), step_table(3))}, tmp_path, 8)
    assert found == {1: (1, False), 2: (3, False)}


@needs_icarus
def test_a_broken_table_file_fails_the_rtl_search(tmp_path, monkeypatch):
    monkeypatch.setattr(offset, "table_text", lambda table: "01")
    with pytest.raises(offset.BenchError, match="not 31"):
        offset.run_search({1: (step_table(3), step_table(3))}, tmp_path, 8)


def test_trim_levels_carry_the_sign_in_trim4():
    assert decks.trim_levels(5) == [1, 0, 1, 0, 1]
    assert decks.trim_levels(-5) == [0, 0, 1, 0, 1]
    assert decks.trim_levels(-12) == [0, 1, 1, 0, 0]
    assert decks.trim_levels(0) == [0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        decks.trim_levels(16)


def test_cal_sequence_steps_up_then_down():
    sequence = decks.cal_sequence()
    assert sequence[:decks.OFFSET_WARMUP + 2] == [-15] * (decks.OFFSET_WARMUP + 1) + [-14]
    assert sequence[-31:] == list(range(15, -16, -1))
    assert len(sequence) == decks.OFFSET_WARMUP + 62


def test_trim_sources_change_only_the_bits_that_move():
    lines = decks.trim_sources(3, [(0.0, -1), (1e-9, 1)])
    assert lines[0].startswith("vtrim4_3 trim4_3 0 pwl(0 {0*vdd} 1.000000e-09 {0*vdd}")
    assert lines[4] == "vtrim0_3 trim0_3 0 pwl(0 {1*vdd})"
    assert all("1.000000e-09" not in line for line in lines[1:])


SAMPLER = """.subckt ermin_sampler inp inn q vdd vss
Nin_p q inp vdd vdd pmos_slvt l=20n nfin=8 $ input
Nin_n q inn vss vss nmos_slvt l=20n nfin=1 $ input
.ends
"""


def test_each_seed_draws_its_own_sampler():
    text = decks.seeded_samplers(SAMPLER, [1, 2])
    assert ".subckt ermin_sampler_xseed1 " in text and ".subckt ermin_sampler_xseed2 " in text
    assert "xseed1 inp1 inn1 clk1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 q1 qb1 vdd 0 ermin_sampler_xseed1" in text
    alone = decks.seeded_samplers(SAMPLER, [2])
    assert alone.replace("xseed2", "") in text.replace("xseed2", "")
    draws = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert len(draws) == 4 and len(set(draws)) == 4
    nominal = decks.seeded_samplers(SAMPLER, [1], 0.0)
    assert set(re.findall(r"delvtrand=(\S+)", nominal)) == {"0.00000"}


def test_separate_copies_takes_a_bare_ends():
    split = mismatch.separate_copies(SAMPLER + "xa a b q vdd 0 ermin_sampler\n", "ermin_sampler")
    assert ".subckt ermin_sampler_xa " in split and split.endswith("ermin_sampler_xa\n")


def test_subcircuit_follows_includes(tmp_path):
    (tmp_path / "cell.sp").write_text("* cell\n" + SAMPLER)
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "cell.sp"}"\n')
    assert spice.subcircuit(tmp_path / "cells.spice", "ermin_sampler") == SAMPLER
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        spice.subcircuit(tmp_path / "cells.spice", "ermin_deser")
    with pytest.raises(spice.SimulationError, match="no netlist"):
        spice.subcircuit(tmp_path / "absent.spice", "ermin_sampler")


def test_seed_decisions_fail_on_a_missing_waveform_file(tmp_path):
    with pytest.raises(ValueError, match="no waveform file"):
        offset.seed_decisions(tmp_path / "cal.txt", [1], SUPPLY)
