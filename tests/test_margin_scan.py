import json
from pathlib import Path

import numpy as np
import pytest

import margin_scan
import measure
from margin_scan import ScanError

CASES = Path(__file__).parent / "cases"
UI = 125e-12


def scan(failing, per_side=3):
    """Run the scan's plan to its end against a lane that fails where failing(offset) holds."""
    errors, rounds = {}, 0
    while True:
        wanted = margin_scan.next_offsets(errors, per_side)
        if not wanted:
            return errors, rounds
        rounds += 1
        for offset in wanted:
            assert offset not in errors
            errors[offset] = 5 if failing(offset) else 0


# plan

def test_the_first_round_runs_the_trained_code_and_the_first_steps_of_both_sides():
    assert margin_scan.next_offsets({}, 3) == [0, -4, -8, -12, 4, 8, 12]


@pytest.mark.parametrize("early, late", [(-13, 15), (-15, 13), (-6, 9), (-9, 6)])
def test_the_scan_finds_both_edges_to_one_32nd(early, late):
    errors, rounds = scan(lambda offset: offset < early or offset > late)
    assert margin_scan.error_free_range(errors) == (early, late)
    assert (early + late) / 64 == pytest.approx((early + late) / 2 / 32)


def test_an_asymmetric_range_gives_a_midpoint_of_its_own_sign_in_both_orders():
    late_side, _ = scan(lambda offset: offset < -10 or offset > 14)
    early_side, _ = scan(lambda offset: offset < -14 or offset > 10)
    assert sum(margin_scan.error_free_range(late_side)) / 64 == pytest.approx(4 / 64)
    assert sum(margin_scan.error_free_range(early_side)) / 64 == pytest.approx(-4 / 64)


def test_a_range_wider_than_the_first_round_takes_further_steps():
    errors, rounds = scan(lambda offset: abs(offset) > 17, per_side=1)
    assert margin_scan.error_free_range(errors) == (-17, 17)
    assert {-4, -8, -12, -16, -20, 4, 8, 12, 16, 20} <= set(errors)


def test_a_failing_trained_code_stops_the_scan():
    with pytest.raises(ScanError, match="trained code itself"):
        margin_scan.next_offsets({0: 3, 4: 0, -4: 0}, 3)


def test_a_lane_without_errors_at_the_farthest_offset_stops_the_scan():
    with pytest.raises(ScanError, match="no errors"):
        scan(lambda offset: offset < -13)


def test_a_range_not_yet_bisected_has_no_ends():
    with pytest.raises(ScanError, match="late edge"):
        margin_scan.error_free_range({0: 0, -4: 0, -8: 2, -7: 2, -6: 0, 4: 0, 8: 1})


# codes

def test_the_model_line_reads_from_a_parameter_file():
    codes, delays = margin_scan.line_map((CASES / "model_parameters_tt.txt").read_text())
    assert list(codes) == [0, 512, 1023]
    assert delays[-1] == pytest.approx(451.707)


@pytest.mark.parametrize("text", ["line_data_ps_at_0 = 0\n", "line_data_ps_at_0 = 10\nline_data_ps_at_512 = 5\n", ""])
def test_a_line_with_too_few_points_or_falling_fails(text):
    with pytest.raises(ScanError):
        margin_scan.line_map(text)


def test_an_eighth_of_a_ui_moves_the_code_by_the_line_slope_both_ways():
    line = (np.array([0.0, 512.0, 1023.0]), np.array([0.0, 200.0, 400.0]))
    later = margin_scan.code_at(line, 300, 1 / 8, UI)
    earlier = margin_scan.code_at(line, 300, -1 / 8, UI)
    assert later == 300 + round(15.625 / (200 / 512))
    assert earlier == 300 - round(15.625 / (200 / 512))


def test_an_offset_off_the_line_fails():
    line = (np.array([0.0, 1023.0]), np.array([0.0, 400.0]))
    with pytest.raises(ScanError, match="runs off the line"):
        margin_scan.code_at(line, 20, -1 / 4, UI)


# opening at a phase

def test_the_opening_at_a_phase_interpolates_and_wraps():
    least_one = np.arange(8) * 10e-3
    greatest_zero = np.zeros(8)
    assert measure.opening_at(least_one, greatest_zero, 0.5) == pytest.approx(40e-3)
    assert measure.opening_at(least_one, greatest_zero, 0.5 + 1 / 16) == pytest.approx(45e-3)
    assert measure.opening_at(least_one, greatest_zero, 1.25) == pytest.approx(20e-3)
    assert measure.opening_at(least_one, greatest_zero, -0.25) == pytest.approx(60e-3)
    assert measure.opening_at(least_one, greatest_zero, 15 / 16) == pytest.approx(35e-3)


def test_the_opening_subtracts_the_greatest_zero():
    assert measure.opening_at([0.1, 0.1], [-0.05, 0.02], 0.0) == pytest.approx(0.15)
    assert measure.opening_at([0.1, 0.1], [-0.05, 0.02], 0.5) == pytest.approx(0.08)


@pytest.mark.parametrize("least_one, greatest_zero, phase", [([0.1], [0.0], 0.0), ([0.1, np.nan], [0.0, 0.0], 0.0),
                                                             ([0.1, 0.1], [0.0, 0.0], np.nan)])
def test_a_short_or_garbled_eye_fails(least_one, greatest_zero, phase):
    with pytest.raises(ValueError):
        measure.opening_at(least_one, greatest_zero, phase)


# plot input

def test_a_scan_file_without_its_range_or_points_fails(tmp_path):
    import plot_margin
    path = tmp_path / "margin_scan.json"
    path.write_text('{"early_edge_32nds": -13, "late_edge_32nds": 15, "midpoint_ui": 0.03, "points": []}')
    with pytest.raises(ValueError, match="points"):
        plot_margin.read_scan(path)
    path.write_text('{"late_edge_32nds": 15, "midpoint_ui": 0.03, "points": [{}]}')
    with pytest.raises(ValueError, match="early_edge_32nds"):
        plot_margin.read_scan(path)


def test_the_first_guesses_settle_an_edge_that_lies_between_them_in_one_more_round():
    errors = {offset: int(offset < -13 or offset > 15) for offset in
              margin_scan.next_offsets({}, 3) + margin_scan.FIRST_GUESSES}
    assert sorted(margin_scan.next_offsets(errors, 3)) == [-13, 15]
    errors.update({-13: 0, 15: 0})
    assert margin_scan.next_offsets(errors, 3) == []
    assert margin_scan.error_free_range(errors) == (-13, 15)


def test_a_point_without_its_sync_byte_fails_as_one_with_errors():
    assert margin_scan.fails({"sync_found": False, "errors": None})
    assert margin_scan.fails({"sync_found": True, "errors": 3})
    assert not margin_scan.fails({"sync_found": True, "errors": 0})


def test_no_sync_byte_is_its_own_error():
    with pytest.raises(measure.NoSyncError):
        measure.check_prbs([0, 1] * 20, [1, 0, 1], [1, 1, 1, 0, 0, 0, 1, 1])
    assert issubclass(measure.NoSyncError, ValueError)


LOG = "Total iterations = 1234\nTransient timepoints = 56\n"


def finished_folder(tmp_path, deck="deck text", log=LOG, waves=True):
    (tmp_path / "lane.sp").write_text(deck)
    (tmp_path / "lane.log").write_text(log)
    if waves:
        (tmp_path / "lane.txt").write_text("time\n")
    return tmp_path


def test_a_finished_deck_of_the_same_text_gives_its_counts(tmp_path):
    import lane
    cost = lane.Cost()
    assert margin_scan.finished_deck(finished_folder(tmp_path), "deck text", cost)
    assert cost.decks["lane"] == {"newton_iterations": 1234, "time_points": 56}


def test_a_changed_deck_or_missing_waves_runs_again(tmp_path):
    import lane
    assert not margin_scan.finished_deck(finished_folder(tmp_path), "other text", lane.Cost())
    bare = tmp_path / "bare"
    bare.mkdir()
    assert not margin_scan.finished_deck(finished_folder(bare, waves=False), "deck text", lane.Cost())


def test_a_failed_or_unfinished_log_is_no_finished_deck(tmp_path):
    import lane
    import spice
    failed = tmp_path / "failed"
    failed.mkdir()
    with pytest.raises(spice.SimulationError):
        margin_scan.finished_deck(finished_folder(failed, log="doAnalyses: TRAN: Timestep too small\n" + LOG),
                                  "deck text", lane.Cost())
    cut = tmp_path / "cut"
    cut.mkdir()
    with pytest.raises(spice.SimulationError, match="count"):
        margin_scan.finished_deck(finished_folder(cut, log="Transient timepoints = 56\n"), "deck text", lane.Cost())


def test_the_plot_marks_a_point_without_sync(tmp_path):
    import plot_margin
    points = [{"offset_32nds": offset, "sync_found": True, "errors": 0, "opening_even_mv": 50.0, "opening_odd_mv": 49.0}
              for offset in (-4, 0, 4)]
    points.append({"offset_32nds": 8, "sync_found": False, "errors": None, "opening_even_mv": None,
                   "opening_odd_mv": None})
    scan = {"early_edge_32nds": -4, "late_edge_32nds": 4, "midpoint_ui": 0.0, "points": points}
    source = tmp_path / "scan.json"
    source.write_text(json.dumps(scan))
    plot_margin.main(source, tmp_path / "scan.png")
    assert (tmp_path / "scan.png").stat().st_size > 0
