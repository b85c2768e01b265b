"""The sampler block deck's offset measure, run by ngspice on flip times whose ramp input is known."""

import re
from pathlib import Path

import pytest

import spice

DECK = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "sampler.sp"
PERIOD = 250e-12
FIRST = 200e-12


def deck_lines(pattern):
    found = re.findall(pattern, DECK.read_text(), flags=re.M)
    assert len(found) == 1, pattern
    return found[0]


def offsets(tmp_path, flips, ramp_start=None, ramp_stop=None, trim_ramp=None):
    """offset_mv of the deck's own lines for each q flip time, with the deck's ramp unless given."""
    params = dict(re.findall(r"(\w+)=(\S+)", deck_lines(r"^\.param ramp=0 .*$")))
    ramp_start = ramp_start or params["ramp_start"]
    ramp_stop = ramp_stop or params["ramp_stop"]
    trim_ramp = trim_ramp or params["trim_ramp"]
    lines = ["block deck offset measure", "v1 a 0 1", "r1 a 0 1",
             f".csparam period={PERIOD} first={FIRST} ramp_start={ramp_start} ramp_stop={ramp_stop} trim_ramp={trim_ramp}",
             ".control", "op"]
    for index, flip in enumerate(flips):
        lines += [f"let flip = {flip:.6e}", deck_lines(r"^ *let edge = .*$").strip(),
                  deck_lines(r"^ *let offset_mv = .*$").strip(), f'echo "offset_{index} = $&offset_mv"']
    lines += [".endc", ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    found = spice.measures(spice.run(tmp_path / "deck.sp", tmp_path, timeout=60))
    return [found[f"offset_{index}"] for index in range(len(flips))]


def flip_after(edge, delay=40e-12):
    """A q rise delay after the clock edge of the given number, counted from the first."""
    return FIRST + edge * PERIOD + delay


def test_the_ramp_rises_one_millivolt_a_period_through_zero_at_its_middle(tmp_path):
    params = dict(re.findall(r"(\w+)=(\S+)", deck_lines(r"^\.param ramp=0 .*$")))
    # The deck takes a q rise 40 ps after edge k + 1 for the decision of edge k. Edge 83 lies at 20.95 ns,
    # where the ramp from -80 mV at 1 ns to +80 mV at 41 ns reads -0.2 mV, and the measure subtracts half a period's 1 mV.
    middle, later, earlier = offsets(tmp_path, [flip_after(84), flip_after(104), flip_after(24)])
    assert params["trim_ramp"] == "80m" and params["ramp_stop"] == "41n"
    assert middle == pytest.approx(-0.7, abs=1e-6)
    assert later == pytest.approx(19.3, abs=1e-6)
    assert earlier == pytest.approx(-60.7, abs=1e-6)


def test_the_measure_gives_the_narrower_ramp_as_the_old_constants_did(tmp_path):
    flips = [flip_after(edge) for edge in (10, 40, 64, 100)]
    found = offsets(tmp_path, flips, ramp_start="1n", ramp_stop="31n", trim_ramp="60m")
    expected = []
    for flip in flips:
        edge = FIRST + PERIOD * ((flip - FIRST - PERIOD / 2) // PERIOD)
        expected.append(1e3 * (-60e-3 + 120e-3 * (edge - 1e-9) / 30e-9) - 0.5)
    assert found == pytest.approx(expected, abs=1e-6)
