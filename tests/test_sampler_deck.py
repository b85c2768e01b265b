"""The sampler bench's resolve measurement, run by ngspice on clock and output waveforms with known delays."""

import re
from pathlib import Path

import pytest

import spice

DECK = Path(__file__).resolve().parents[1] / "benches" / "sampler.sp"
PERIOD = 250e-12
FIRST = 200e-12
LEAD = 236e-12
EDGE = 10e-12


def control_block():
    text = DECK.read_text()
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert match, "no control block in the sampler deck"
    return match.group(0)


def clock_points():
    points = ["0 0"]
    for cycle in range(10):
        rise = FIRST + LEAD + cycle * PERIOD
        fall = rise + PERIOD / 2
        points.append(f"{rise - EDGE / 2:.4e} 0 {rise + EDGE / 2:.4e} 0.7 {fall - EDGE / 2:.4e} 0.7 {fall + EDGE / 2:.4e} 0")
    return " ".join(points)


def output_points(toggles):
    """q starting low and toggling at the given times."""
    level, points = 0.0, ["0 0"]
    for time in toggles:
        points.append(f"{time - EDGE / 2:.4e} {level} {time + EDGE / 2:.4e} {0.7 - level}")
        level = 0.7 - level
    return " ".join(points)


def run(tmp_path, toggles, outputs=(0.25, 0.25)):
    """The deck's control block on a clock, q toggling at the given times and the CTLE's outputs at fixed levels."""
    deck = "\n".join(["sampler deck measurement",
                      f".param period={PERIOD} first={FIRST}",
                      f".csparam period={PERIOD} first={FIRST}",
                      "vsupply vdd 0 0.7",
                      f"vclock ckd 0 pwl({clock_points()})",
                      f"vq qde 0 pwl({output_points(toggles)})",
                      f"voutp outp 0 {outputs[0]}",
                      f"voutn outn 0 {outputs[1]}",
                      "rclock ckd 0 1k",
                      "rq qde 0 1k",
                      f".tran 1p {FIRST + 10 * PERIOD:.4e} 0 1p",
                      control_block(),
                      ".end"]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    return spice.measures(spice.run(tmp_path / "deck.sp", tmp_path, timeout=120))


def edge(number):
    return FIRST + LEAD + (number - 1) * PERIOD


def toggles(delays):
    """q toggling once after each clock edge from the fourth, delays in s for edges 4 to 8."""
    return [edge(number) + delay for number, delay in zip(range(4, 9), delays)]


def test_resolve_takes_the_slower_of_two_edges(tmp_path):
    found = run(tmp_path, toggles([20e-12, 30e-12, 45e-12, 25e-12, 25e-12]))
    assert found["resolve_edge5_ps"] == pytest.approx(30, abs=0.5)
    assert found["resolve_edge6_ps"] == pytest.approx(45, abs=0.5)
    assert found["resolve_ps"] == pytest.approx(45, abs=0.5)
    assert found["clock_lead_ps"] == pytest.approx(LEAD * 1e12, abs=0.5)


def test_resolve_in_the_other_order(tmp_path):
    found = run(tmp_path, toggles([20e-12, 52e-12, 31e-12, 25e-12, 25e-12]))
    assert found["resolve_ps"] == pytest.approx(52, abs=0.5)


def test_a_sampler_that_misses_its_edge_counts_past_the_next(tmp_path):
    # no toggle after the fifth and sixth edges, q moves only after the seventh
    found = run(tmp_path, [edge(4) + 20e-12, edge(7) + 40e-12, edge(8) + 30e-12])
    assert found["resolve_edge5_ps"] == pytest.approx(540, abs=1)
    assert found["resolve_ps"] > 250


def test_an_output_that_never_moves_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, [edge(4) + 20e-12])


def test_common_mode_is_the_mean_of_the_outputs(tmp_path):
    found = run(tmp_path, toggles([20e-12, 30e-12, 45e-12, 25e-12, 25e-12]), outputs=(0.29, 0.23))
    assert found["common_mode_v"] == pytest.approx(0.26, abs=1e-4)
    assert found["resolve_ps"] == pytest.approx(45, abs=0.5)


@pytest.mark.parametrize("outputs", [(0.0, 0.0), (0.19, 0.19), (0.31, 0.31), (0.35, 0.27)])
def test_a_common_mode_outside_the_samplers_range_prints_no_resolve_time(tmp_path, outputs):
    found = run(tmp_path, toggles([20e-12, 30e-12, 45e-12, 25e-12, 25e-12]), outputs=outputs)
    assert found["common_mode_v"] == pytest.approx(sum(outputs) / 2, abs=1e-4)
    assert "resolve_edge6_ps" in found
    assert "resolve_ps" not in found
