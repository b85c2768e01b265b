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


def test_search_settings_follow_the_trim_control(tmp_path):
    assert offset.search_settings(ROOT / "rtl" / "ermin_trim_control.sv") == 8
    text = (ROOT / "rtl" / "ermin_trim_control.sv").read_text()
    overridden = tmp_path / "overridden.sv"
    overridden.write_text(text.replace("ermin_trim_search search (", "ermin_trim_search #(.FIRST_STEP(4)) search ("))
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


def feed_deck(feed, cal, injected=100e-6, diff=10e-3):
    """The feed of two seeds, 10 mV apart, with a current pulled out of seed 1's p input and nothing on seed 2."""
    return "\n".join(["feed of two seeds", ".param rscale=1.15", f"vdiff diff 0 {diff}",
                      *decks.feed_lines(feed, [1, 2], cal),
                      f"ipull inp1 0 {injected}",
                      ".control", "op",
                      "let inp1_v = v(inp1)", "let inn1_v = v(inn1)", "let inp2_v = v(inp2)", "let inn2_v = v(inn2)",
                      'echo "inp1_v = $&inp1_v"', 'echo "inn1_v = $&inn1_v"',
                      'echo "inp2_v = $&inp2_v"', 'echo "inn2_v = $&inn2_v"',
                      ".endc", ".end", ""])


@pytest.mark.parametrize("cal, common_mode", [(True, 0.241), (False, 0.256)])
def test_each_seed_takes_the_decks_common_mode_through_its_own_ctle_load(tmp_path, cal, common_mode):
    (tmp_path / "feed.sp").write_text(feed_deck(decks.Feed(0.241, 0.256), cal))
    found = spice.measures(spice.run(tmp_path / "feed.sp", tmp_path, timeout=60))
    assert found["inp2_v"] == pytest.approx(common_mode + 5e-3, abs=1e-6)
    assert found["inn2_v"] == pytest.approx(common_mode - 5e-3, abs=1e-6)
    # 100 uA through 600 ohm scaled by 1.15 moves seed 1 alone
    assert found["inp1_v"] == pytest.approx(common_mode + 5e-3 - 100e-6 * 600 * 1.15, abs=1e-6)
    assert found["inn1_v"] == pytest.approx(common_mode - 5e-3, abs=1e-6)


def test_the_load_path_resistor_is_the_ctles_own_second_stage_load():
    cell = spice.subcircuit(spice.ROOT / "analog" / "ermin_ctle.sp", "ermin_ctle")
    loads = re.findall(r"(?m)^Rload2[pn] out[pn] vss (\S+)$", cell)
    assert loads == [decks.CTLE_LOAD, decks.CTLE_LOAD]


def test_the_load_path_gives_every_seed_its_own_resistors():
    lines = decks.feed_lines(decks.Feed(0.241, 0.256), [3, 7], cal=True)
    assert "vcommon common 0 0.241000" in lines
    assert "rinp3 inp_source inp3 {600*rscale}" in lines and "rinn7 inn_source inn7 {600*rscale}" in lines
    assert not any("ermin_ctle" in line for line in lines)
    assert "vcommon common 0 0.256000" in decks.feed_lines(decks.Feed(0.241, 0.256), [3, 7], cal=False)


def test_the_ctle_path_gives_every_seed_a_ctle_with_cal_as_the_deck_wants():
    for cal, level in ((True, "{1*vdd}"), (False, "{0*vdd}")):
        lines = decks.feed_lines(decks.Feed(0.241, 0.256, path="ctle"), [3, 7], cal=cal)
        assert f"vcal cal 0 pwl(0 0 {decks.SAMPLER_SUPPLY_RAMP} {level})" in lines
        assert "xctle7 padp7 padn7 outp7 outn7 ib7 vdd cal vdd 0 ermin_ctle" in lines
        assert "fbias3 ib3 0 vbias_meter 1" in lines
        assert "einp3 inp3 outp3 diff 0 0.5" in lines and "einn3 inn3 outn3 diff 0 -0.5" in lines
        assert not any(line.startswith("vcommon") for line in lines)


def test_the_ctle_path_waits_for_its_ctles_and_a_wrong_feed_fails():
    assert decks.Feed(0.25, 0.25).first == decks.OFFSET_FIRST
    assert decks.Feed(0.25, 0.25, path="ctle").first == decks.OFFSET_FIRST + decks.CTLE_SETTLING
    with pytest.raises(ValueError, match="no feed path"):
        decks.Feed(0.25, 0.25, path="ideal")
    with pytest.raises(ValueError, match="outside the supply"):
        decks.Feed(0.25, -0.1)


def test_the_decks_start_their_clock_and_trims_at_the_feeds_first_edge(tmp_path):
    setup = decks.Setup(tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 8e9, "tt")
    for path in decks.FEED_PATHS:
        feed = decks.Feed(0.241, 0.256, path=path)
        cal = decks.cal_deck(setup, tmp_path / "s", [1], feed)
        assert f"pulse(0 {{vdd}} {feed.first:.6e} 15p 15p 110p" in cal
        # code -14 is set TRIM_LEAD before the edge after the warm-up
        assert f"{feed.first + 3 * decks.OFFSET_PERIOD - decks.TRIM_LEAD:.6e} {{1*vdd}}" in cal
        ramp = decks.ramp_deck(setup, tmp_path / "s", {1: 0}, 10.5, 43, feed)
        assert f"{feed.first + (decks.OFFSET_WARMUP + 42) * decks.OFFSET_PERIOD:.6e} 10.5m)" in ramp
        assert ("vcommon common 0 0.256000" in ramp) == (path == "load")


def common_mode_log(cal, data, leak=0.0):
    return (f"cal_common_mode_v = {cal}\ncal_differential_mv = {leak}\n"
            f"data_common_mode_v = {data}\ndata_differential_mv = 0\n")


def test_ctle_common_modes_keep_their_order(tmp_path, monkeypatch):
    setup = decks.Setup(tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 8e9, "tt")
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout=None: common_mode_log(0.2412, 0.2409))
    assert offset.ctle_common_modes(setup) == (0.2412, 0.2409, 0.0)
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout=None: common_mode_log(0.2734, 0.2723, -0.3))
    assert offset.ctle_common_modes(setup) == (0.2734, 0.2723, -0.3)
    deck = (tmp_path / "common_mode.sp").read_text()
    assert "xctle padp padn outp outn ib en cal vdd 0 ermin_ctle" in deck
    assert deck.index("vcal cal 0 {vdd}") < deck.index("alter vcal dc 0")


def test_the_common_mode_deck_sends_hs0_with_cal_high_and_the_common_mode_with_cal_low(tmp_path):
    setup = decks.Setup(tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 8e9, "tt")
    deck = decks.common_mode_deck(setup)
    first, second = deck.split("alter vcal dc 0")
    assert "vtransmitter_p transmitter_p 0 0.0" in first and "vtransmitter_n transmitter_n 0 0.4" in first
    assert "alter vtransmitter_p dc 0.2" in second and "alter vtransmitter_n dc 0.2" in second
    assert first.count("op") == 1 and "op" in second


@pytest.mark.parametrize("leak", [1.2, -1.2, 40.0])
def test_a_ctle_that_lets_hs0_through_in_cal_fails(tmp_path, monkeypatch, leak):
    setup = decks.Setup(tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 8e9, "tt")
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout=None: common_mode_log(0.25, 0.25, leak))
    with pytest.raises(offset.BenchError, match="with cal high the CTLE passes"):
        offset.ctle_common_modes(setup)


def test_a_common_mode_deck_without_the_leak_fails(tmp_path, monkeypatch):
    setup = decks.Setup(tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 8e9, "tt")
    log = "cal_common_mode_v = 0.25\ndata_common_mode_v = 0.25\n"
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout=None: log)
    with pytest.raises(offset.BenchError, match="printed no cal_differential_mv"):
        offset.ctle_common_modes(setup)


@pytest.mark.parametrize("log, message", [
    (common_mode_log(0.01, 0.25), "cal_common_mode_v = 0.0100 lies outside"),
    (common_mode_log(0.25, 0.31), "data_common_mode_v = 0.3100 lies outside"),
    ("cal_common_mode_v = 0.25\n", "printed no data_common_mode_v"),
])
def test_a_ctle_common_mode_missing_or_outside_the_samplers_range_fails(tmp_path, monkeypatch, log, message):
    setup = decks.Setup(tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 8e9, "tt")
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout=None: log)
    with pytest.raises(offset.BenchError, match=message):
        offset.ctle_common_modes(setup)


def test_a_common_mode_override_feeds_both_decks_without_the_ctle(tmp_path, monkeypatch):
    fed = []

    def stop(setup, samplers, seeds, feed):
        fed.append(feed)
        raise offset.BenchError("stopped after the feed")

    monkeypatch.setattr(offset, "ctle_common_modes", lambda setup: pytest.fail("the CTLE deck ran"))
    monkeypatch.setattr(decks, "cal_deck", stop)
    assert offset.main(["--corner", "tt", "--folder", str(tmp_path), "--seeds", "1", "--common-mode", "0.2"]) == 1
    assert (fed[0].cal_common_mode, fed[0].data_common_mode, fed[0].path) == (0.2, 0.2, "load")
    monkeypatch.setattr(offset, "ctle_common_modes", lambda setup: (0.241, 0.256, 0.0))
    assert offset.main(["--corner", "tt", "--folder", str(tmp_path), "--seeds", "1", "--path", "ctle"]) == 1
    assert (fed[1].cal_common_mode, fed[1].data_common_mode, fed[1].path) == (0.241, 0.256, "ctle")
