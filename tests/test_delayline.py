import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import delayline  # noqa: E402
import delays  # noqa: E402
import mismatch  # noqa: E402

PICO = 1e-12
PERIOD = delayline.PERIOD
TIME = np.arange(0, 8e-9, 0.5 * PICO)


def clock(first_rise, delay_at=lambda t: 0.0, high=0.5, drop=None, squeeze=None):
    """0 to 1 V clock whose rising edge launched at t comes delay_at(t) later, its high phase high periods long."""
    values = np.zeros_like(TIME)
    rise, number = first_rise, 0
    while rise < TIME[-1]:
        if number != drop:
            start = rise + delay_at(rise)
            stop = start + (0.1 if number == squeeze else high) * PERIOD
            values += np.clip((TIME - start) / (20 * PICO) + 0.5, 0, 1)
            values -= np.clip((TIME - stop) / (20 * PICO) + 0.5, 0, 1)
        rise += PERIOD
        number += 1
    return values


def stepped(t):
    """Delay of 700 ps before 3 ns and 763 ps after, both longer than a period."""
    return 700 * PICO if t < 3e-9 else 763 * PICO


SOURCE = clock(100 * PICO)
LAUNCHES = [100 * PICO + 4 * PERIOD, 100 * PICO + 16 * PERIOD]


def test_running_delays_pair_edges_by_count():
    found = delays.running_delays(TIME, SOURCE, clock(100 * PICO, stepped), 0.5, LAUNCHES, PERIOD, 1.5e-9)
    assert found == pytest.approx([700 * PICO, 763 * PICO], abs=0.05 * PICO)


def test_running_delays_take_rising_edges():
    # A high phase of 0.3 periods moves every falling edge 50 ps from where a square clock has it.
    found = delays.running_delays(TIME, SOURCE, clock(100 * PICO, lambda t: 700 * PICO, high=0.3), 0.5,
                                  LAUNCHES, PERIOD, 1.5e-9)
    assert found == pytest.approx([700 * PICO, 700 * PICO], abs=0.05 * PICO)


def test_running_delays_lost_or_runt_pulse_fails():
    with pytest.raises(ValueError):
        delays.running_delays(TIME, SOURCE, clock(100 * PICO, stepped, drop=9), 0.5, LAUNCHES, PERIOD, 1.5e-9)
    with pytest.raises(ValueError):
        delays.running_delays(TIME, SOURCE, clock(100 * PICO, stepped, squeeze=9), 0.5, LAUNCHES, PERIOD, 1.5e-9)


def test_running_delays_missing_edge_or_launch_fails():
    late = [100 * PICO + 30 * PERIOD]
    with pytest.raises(ValueError, match="missing"):
        delays.running_delays(TIME, SOURCE, clock(100 * PICO, stepped), 0.5, late, PERIOD, 1.5e-9)
    with pytest.raises(ValueError, match="no source edge"):
        delays.running_delays(TIME, SOURCE, clock(100 * PICO, stepped), 0.5, [LAUNCHES[0] + PERIOD / 2],
                              PERIOD, 1.5e-9)
    with pytest.raises(ValueError):
        delays.running_delays(TIME, SOURCE, np.zeros_like(TIME), 0.5, LAUNCHES, PERIOD, 1.5e-9)


def test_running_delays_output_before_source_fails():
    early = clock(100 * PICO - 80 * PICO)
    with pytest.raises(ValueError, match="first output edge"):
        delays.running_delays(TIME, SOURCE, early, 0.5, LAUNCHES, PERIOD, 1.5e-9)


def test_carry_sequence_holds_every_carry_and_both_ends():
    data, edge, data_steps, edge_steps = delayline.carry_sequence()
    assert len(data) == len(edge) == 36
    assert data[0] == edge[0] == 0 and data[-1] == 1023 and 511 in edge
    pairs = {(data[a], data[b]) for a, b in data_steps}
    assert {(511, 512), (895, 896), (1021, 1022), (1, 2), (0, 1), (1022, 1023)} <= pairs
    assert all(data[b] - data[a] == 1 for a, b in data_steps)
    assert {(edge[a], edge[b]) for a, b in edge_steps} >= {(255, 256), (447, 448), (509, 510), (510, 511)}
    assert len(data_steps) == 21 and len(edge_steps) == 19


def code_at(deck, name, width, time):
    value = 0
    for bit in range(width):
        line = re.search(rf"(?m)^v{name}{bit} \S+ 0 pwl\((.*)\)$", deck).group(1)
        points = re.findall(r"(\S+) \{vdd\*(\d)\}", line)
        level = [int(point_level) for point_time, point_level in points if float(point_time) <= time][-1]
        value |= level << bit
    return value


def test_codes_hold_from_change_until_the_measured_edges_leave_the_line():
    data, edge, _, _ = delayline.carry_sequence()
    bounds = [delayline.line_bound("ss_hot", a, b) for a, b in zip(data, edge)]
    segments = delayline.schedule(bounds)
    deck = delayline.line_deck(data, edge, segments, delayline.ACCURACY["bench"])
    for index, (change, launch, end) in enumerate(segments):
        assert launch - change >= delayline.SETTLE_PERIODS * PERIOD - 1e-15
        assert (launch - delayline.LEAD) / PERIOD == pytest.approx(round((launch - delayline.LEAD) / PERIOD))
        assert end >= launch + PERIOD / 2 + bounds[index]
        for time in (launch - 2 * PERIOD, end - 1e-12):
            assert code_at(deck, "coded", 10, time) == data[index]
            assert code_at(deck, "codee", 9, time) == edge[index]
    assert code_at(deck, "dskd", 6, 1e-9) == 32 and code_at(deck, "ptdo", 5, 1e-9) == 16
    assert f"tran 1p {segments[-1][2] + delayline.AFTER_LINE:.4e} 0 1.5p" in deck


def test_line_bound_grows_with_either_tap():
    assert delayline.line_bound("tt", 0, 0) == pytest.approx(0.78e-9)
    assert delayline.line_bound("tt", 1023, 0) == pytest.approx(1.16e-9)
    assert delayline.line_bound("tt", 0, 511) == pytest.approx(1.16e-9)
    assert delayline.line_bound("tt", 0, 255) < delayline.line_bound("tt", 0, 256)


def test_carry_figures_in_both_orders():
    data = [0, 1, 2, 3, 4, 7]
    edge = [0, 1, 2, 3, 3, 3]
    data_steps, edge_steps = [(0, 1), (1, 2), (2, 3), (3, 4)], [(0, 1), (1, 2), (2, 3)]
    rising = np.array([100.0, 101.5, 101.2, 103.0, 104.0, 110.0])
    figures, places = delayline.carry_figures(
        {"ckd": rising, "ckdb": rising + 1, "cke": rising[::-1].copy(), "ckeb": rising},
        data, edge, data_steps, edge_steps, widths=(3, 2))
    assert figures["ckd_min_step_ps"] == pytest.approx(-0.3)
    assert places["ckd"] == ("2 to 3", "1 to 2")
    assert figures["ckd_range_ps"] == pytest.approx(10.0)
    assert figures["cke_range_ps"] == pytest.approx(101.2 - 110.0)
    assert places["cke"] == ("1 to 2", "0 to 1")
    assert figures["range_ps"] == pytest.approx(-8.8)
    assert figures["max_step_ps"] == pytest.approx(1.8)
    assert figures["min_step_ps"] == pytest.approx(-6.0)


def test_carry_figures_without_the_full_code_fail():
    values = np.array([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        delayline.carry_figures({"ckd": values}, [0, 1, 2], [0, 1, 2], [(0, 1)], [(0, 1)], widths=(3, 2))


def test_trim_cover():
    assert delayline.trim_cover([5.0, 40.0, -30.0]) == (5.0, 40.0, -30.0, True)
    assert delayline.trim_cover([-25.0, -2.0, -60.0])[3] is False
    assert delayline.trim_cover([25.0, 60.0, 2.0])[3] is False
    with pytest.raises(ValueError):
        delayline.trim_cover([5.0, -30.0, 40.0])
    with pytest.raises(ValueError):
        delayline.trim_cover([50.0, 40.0, -30.0])


CELLS = """.subckt inner a b vdd vss
Nn b a vss vss nmos_lvt l=20n nfin=2 $ pull-down
.ends inner
.subckt outer a b vdd vss
xone a m vdd vss inner
xtwo m b vdd vss inner
.ends outer
"""


def test_own_copies_give_every_instance_its_devices():
    copies, top = mismatch.own_copies(CELLS, ["xa in mid vdd 0 outer", "xb mid out vdd 0 outer"])
    assert top == ["xa in mid vdd 0 outer_xa", "xb mid out vdd 0 outer_xb"]
    assert copies.count(".subckt inner_") == 4 and copies.count(".subckt outer_") == 2
    assert "xtwo m b vdd vss inner_xb_xtwo" in copies
    drawn = mismatch.with_mismatch(copies, np.random.default_rng(1))
    values = re.findall(r"delvtrand=(\S+)", drawn)
    assert len(values) == 4 and len(set(values)) == 4


def test_own_copies_of_an_unknown_cell_fail():
    with pytest.raises(ValueError):
        mismatch.own_copies(CELLS, ["xa in out vdd 0 nokit_inverter"])


def test_netlist_text_follows_includes(tmp_path):
    (tmp_path / "cell.sp").write_text(CELLS)
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "cell.sp"}"\n')
    assert delayline.netlist_text(tmp_path / "cells.spice") == CELLS
    (tmp_path / "broken.spice").write_text(".include missing.sp\n")
    with pytest.raises(OSError):
        delayline.netlist_text(tmp_path / "broken.spice")


def test_seed_deck_sets_each_trim_before_its_window():
    deck = delayline.seed_deck(delayline.TRIMS, delayline.ACCURACY["bench"])
    for index, (even, odd) in enumerate(delayline.TRIMS):
        for time in delayline.skew_deck.window(index):
            assert code_at(deck, "ptde", 5, time) == code_at(deck, "ptee", 5, time) == even
            assert code_at(deck, "ptdo", 5, time) == code_at(deck, "pteo", 5, time) == odd
    assert "{path}" in deck and "xdskd" not in deck


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(ValueError):
        delayline.output_delays(tmp_path / "waves.txt", [(0, 1e-9, 2e-9)], 0.7, 1.5e-9)
    (tmp_path / "waves.txt").write_text("time v(ckd)\n0 0\n1e-12 x\n")
    with pytest.raises(ValueError):
        delayline.seed_skews(tmp_path / "waves.txt", 3, 0.7)


def test_an_edge_still_in_the_line_at_the_next_change_fails(tmp_path):
    time = TIME[TIME < 5e-9]
    source = SOURCE[:time.size]
    waves = {"ck": source, "ckb": 1 - source}
    for output, line in delayline.LINE_OUTPUTS.items():
        base = source if output in ("ckd", "cke") else 1 - source
        waves[line] = np.interp(time - 600 * PICO, time, base, left=base[0])
        waves[output] = np.interp(time - 900 * PICO, time, base, left=base[0])
    names = list(waves)
    rows = np.column_stack([time] + [waves[name] for name in names])
    path = tmp_path / "waves.txt"
    np.savetxt(path, rows, header=" ".join(["time"] + [f"v({name})" for name in names]), comments="")
    launch = 100 * PICO + 4 * PERIOD
    found = delayline.output_delays(path, [(0.0, launch, 2e-9), (2e-9, launch + 8 * PERIOD, 4e-9)], 1.0, 1.5e-9)
    assert found["ckd"] == pytest.approx([900.0, 900.0], abs=0.05)
    with pytest.raises(ValueError, match="still in the line"):
        delayline.output_delays(path, [(0.0, launch, 1.5e-9), (launch + 0.5e-9, launch + 8 * PERIOD, 4e-9)],
                                1.0, 1.5e-9)


def test_either_phase_launches_the_first_edge_a_period_after_each_change():
    bounds = [0.5e-9 + 0.013e-9 * index for index in range(12)]
    segments = delayline.schedule(bounds, settle=1, margin=20 * PICO, either_phase=True)
    phases = set()
    for index, (change, launch, end) in enumerate(segments):
        if index:
            assert PERIOD - 1e-15 <= launch - change < 1.5 * PERIOD
        on_ck = (launch - delayline.LEAD) / PERIOD
        phases.add(abs(on_ck - round(on_ck)) < 1e-6)
        ck, ckb = delayline.phase_launch(launch, "ck"), delayline.phase_launch(launch, "ckb")
        assert min(ck, ckb) == pytest.approx(launch, abs=1e-18)
        assert abs(ck - ckb) == pytest.approx(PERIOD / 2)
        assert end == pytest.approx(launch + PERIOD / 2 + bounds[index] + 20 * PICO)
    assert phases == {True, False}


def test_phase_launch_takes_each_phase_on_its_own_grid():
    lead = delayline.LEAD
    assert delayline.phase_launch(lead + 3 * PERIOD, "ck") == pytest.approx(lead + 3 * PERIOD)
    assert delayline.phase_launch(lead + 3 * PERIOD, "ckb") == pytest.approx(lead + 3.5 * PERIOD)
    assert delayline.phase_launch(lead + 3.5 * PERIOD, "ck") == pytest.approx(lead + 4 * PERIOD)
    assert delayline.phase_launch(lead + 3.5 * PERIOD, "ckb") == pytest.approx(lead + 3.5 * PERIOD)


def test_line_alone_deck_loads_the_line_with_the_tap_gates_only():
    data, edge, _, _ = delayline.carry_sequence()
    segments = delayline.schedule([0.6e-9] * len(data), settle=1, either_phase=True)
    deck = delayline.line_alone_deck(data, edge, segments, delayline.ACCURACY["bench"])
    assert "xdgate ckd0 ckdb0 dtap_en ckd1 ckdb1 vdd 0 ermin_clkgate" in deck
    assert "xegate cke0 ckeb0 etap_en cke1 ckeb1 vdd 0 ermin_clkgate" in deck
    assert "ermin_deskew" not in deck and "Nload" not in deck
    for net in ("ckd0", "ckdb0", "cke0", "ckeb0", "ckd1", "ckeb1"):
        assert f"Cwire_{net} {net} 0 {{0.15f*wire_scale}}" in deck
    assert f"tran 1p {segments[-1][2]:.4e} 0" in deck
    for index, (change, launch, end) in enumerate(segments):
        assert code_at(deck, "coded", 10, launch) == data[index]
        assert code_at(deck, "codee", 9, end - 1e-12) == edge[index]


class Wired:
    corner = "ss_hot"

    def __init__(self, wire_scale):
        self.wire_scale = wire_scale


def test_line_alone_bound_grows_with_code_and_wire_loads():
    shortest, longest = delayline.LINE_ALONE_BOUNDS["ss_hot"]
    assert delayline.line_alone_bound(Wired(1.0), 0, 0) == pytest.approx(shortest)
    assert delayline.line_alone_bound(Wired(1.0), 0, 511) == pytest.approx(longest)
    assert delayline.line_alone_bound(Wired(2.0), 1023, 0) == pytest.approx(
        longest * (1 + delayline.WIRE_DELAY_SHARE))


def test_step_agreement_picks_our_thinnest_and_largest_steps_in_either_order():
    codes = [0, 1, 2, 3, 4, 5]
    steps = [(0, 1), (1, 2), (2, 3), (3, 4), (4, 5)]
    ours = np.array([100.0, 100.5, 101.5, 101.7, 103.7, 104.0])
    converged = ours + np.array([0.0, 0.01, 0.0, -0.02, 0.0, 0.05])
    rows = delayline.step_agreement({"ckd": ours}, {"ckd": converged}, codes, codes, steps, steps)
    assert [row[1] for row in rows] == ["2 to 3", "4 to 5", "0 to 1", "3 to 4"]
    assert rows[0][2] == pytest.approx(0.2) and rows[0][4] == pytest.approx(0.02)
    assert rows[1][4] == pytest.approx(-0.05)
    assert rows[3][2] == pytest.approx(2.0) and rows[3][3] == pytest.approx(2.02)
    backwards = delayline.step_agreement({"ckd": converged}, {"ckd": ours}, codes, codes, steps, steps)
    assert backwards[0][1] == "2 to 3" and backwards[0][4] == pytest.approx(-0.02)


def test_step_agreement_of_runs_that_do_not_match_fails():
    codes, steps = [0, 1, 2], [(0, 1), (1, 2)]
    values = np.array([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        delayline.step_agreement({"ckd": values}, {"cke": values}, codes, codes, steps, steps)
    with pytest.raises(ValueError):
        delayline.step_agreement({"ckd": values}, {"ckd": values[:2]}, codes, codes, steps, steps)
    with pytest.raises(ValueError):
        delayline.step_agreement({"ckd": values}, {"ckd": np.array([1.0, np.nan, 3.0])}, codes, codes, steps, steps)
    with pytest.raises(ValueError):
        delayline.step_agreement({}, {}, codes, codes, steps, steps)


def test_accuracy_check_of_the_path_deck_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        delayline.main(["--corner", "tt", "--folder", str(tmp_path), "--deck", "path", "--check-accuracy"])
    assert stop.value.code == 2
