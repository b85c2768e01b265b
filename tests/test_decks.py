import pytest

import decks
import spice
from burst import Burst

CORNER = "ss_hot"
LOCKED = spice.corners()[CORNER]["params"]


def environment(**changes):
    values = {f"SIGNOFF_{name.upper()}": str(value) for name, value in LOCKED.items()}
    values.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in changes.items()})
    return values


def setup(tmp_path, moved=()):
    return decks.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.665, 8e9, CORNER, moved)


def deck(tmp_path, accuracy):
    return decks.lane_deck(setup(tmp_path), Burst().check(), decks.nominal_codes(512, 256), accuracy)


# which runs time the clocks

def test_a_run_at_the_locked_corner_moves_nothing_and_runs_accurately(tmp_path):
    assert decks.moved_parameters(CORNER, environment()) == []
    assert decks.accuracy(setup(tmp_path)) is decks.ACCURATE


@pytest.mark.parametrize("changes, moved", [({"wire_scale": 2}, ["wire_scale"]), ({"bitrate": 1e10}, ["bitrate"]),
                                            ({"wire_scale": 2, "bitrate": 1e10}, ["wire_scale", "bitrate"])])
def test_a_stretch_run_keeps_the_quick_step(tmp_path, changes, moved):
    assert sorted(decks.moved_parameters(CORNER, environment(**changes))) == sorted(moved)
    assert decks.accuracy(setup(tmp_path, moved)) is decks.QUICK


def test_a_missing_corner_parameter_fails():
    values = environment()
    del values["SIGNOFF_WIRE_SCALE"]
    with pytest.raises(KeyError, match="SIGNOFF_WIRE_SCALE"):
        decks.moved_parameters(CORNER, values)


# step and charge tolerance of the deck

def test_the_accurate_deck_sets_the_charge_tolerance_and_its_step(tmp_path):
    text = deck(tmp_path, decks.ACCURATE)
    option = [line for line in text.splitlines() if line.startswith(".option")]
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert option == [".option method=trap itl4=100 klu chgtol=3e-17"]
    assert len(tran) == 1 and tran[0].split()[4] == "10p"


def test_the_quick_deck_keeps_the_default_charge_tolerance(tmp_path):
    text = deck(tmp_path, decks.QUICK)
    assert "chgtol" not in text and ".option method=gear " in text
    assert [line.split()[4] for line in text.splitlines() if line.startswith(".tran")] == ["5p"]


def test_a_deck_moves_to_another_accuracy_and_back(tmp_path):
    accurate = deck(tmp_path, decks.ACCURATE)
    converged = decks.with_accuracy(accurate, decks.CONVERGED)
    assert ".option method=gear itl4=100 klu chgtol=1e-17" in converged and "3e-17" not in converged
    assert [line.split()[4] for line in converged.splitlines() if line.startswith(".tran")] == ["10p"]
    assert decks.with_accuracy(converged, decks.ACCURATE) == accurate.rstrip("\n") + "\n"
    assert decks.with_accuracy(accurate, decks.QUICK) == deck(tmp_path, decks.QUICK).rstrip("\n") + "\n"


@pytest.mark.parametrize("text", ["* empty\n.end\n", ".option a\n.option b\n.tran 1p 10n 0 5p uic\n",
                                  ".option a\n.tran 1p 10n 5p\n"])
def test_a_deck_without_one_option_and_one_tran_line_fails(text):
    with pytest.raises(ValueError):
        decks.with_accuracy(text, decks.CONVERGED)


# counts

def test_the_counts_come_from_the_rusage_lines():
    log = "Total iterations = 7257\nTransient timepoints = 2551\nAccepted timepoints = 1872\n"
    assert spice.counts(log) == {"newton_iterations": 7257, "time_points": 2551}


@pytest.mark.parametrize("log", ["Transient timepoints = 2551\n", "Total iterations = 7257\n", ""])
def test_a_log_without_a_count_fails(log):
    with pytest.raises(spice.SimulationError, match="printed no"):
        spice.counts(log)


def test_the_reference_is_tighter_than_the_accurate_deck_in_charge_and_step():
    charge = {name: float(accuracy["options"].split("=")[1]) for name, accuracy in
              (("accurate", decks.ACCURATE), ("converged", decks.CONVERGED))}
    assert charge["converged"] * 3 <= charge["accurate"]
    assert float(decks.CONVERGED["max_step"][:-1]) <= float(decks.ACCURATE["max_step"][:-1])
