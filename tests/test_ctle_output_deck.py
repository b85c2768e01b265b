"""The CTLE output deck's measurements, run by ngspice on a stand-in whose common mode and impedance are known."""

import re
from pathlib import Path

import pytest

import spice

DECK = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "ctle_output.sp"


def control_block():
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", DECK.read_text())
    assert match, "no control block in the CTLE output deck"
    return match.group(0)


def run(tmp_path, link_ohms):
    """Each output 600 ohm to a common mode of 0.24 V, 0.26 V with cal high, and outputs linked by link_ohms with cal high."""
    deck = "\n".join(["ctle output stand-in",
                      "Vcal cal 0 0.7",
                      "Ecommon common 0 cal 0 {0.02/0.7}",
                      "Vbase base 0 0.24",
                      "Rp outp middle 600",
                      "Rn outn middle 600",
                      "Vmiddle middle shifted 0",
                      "Eshift shifted base common 0 1",
                      f"Blink outp outn i=v(outp,outn)*v(cal)/(0.7*{link_ohms})",
                      "Iinjp 0 outp dc 0 ac 0.5",
                      "Iinjn 0 outn dc 0 ac 0.5 180",
                      control_block(), ".end"]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    return spice.measures(spice.run(tmp_path / "deck.sp", tmp_path, timeout=60))


def test_common_mode_and_impedance_in_both_modes(tmp_path):
    found = run(tmp_path, 600)
    assert found["cal_common_mode_v"] == pytest.approx(0.26, abs=1e-6)
    assert found["data_common_mode_v"] == pytest.approx(0.24, abs=1e-6)
    # 600 ohm to the common mode in parallel with half the 600 ohm link
    assert found["cal_output_ohms_100m"] == pytest.approx(200, rel=1e-3)
    assert found["cal_output_ohms_10g"] == pytest.approx(200, rel=1e-3)
    assert found["data_output_ohms_100m"] == pytest.approx(600, rel=1e-3)
    assert found["data_output_ohms_10g"] == pytest.approx(600, rel=1e-3)


def test_a_weaker_link_shows_in_cal_alone(tmp_path):
    found = run(tmp_path, 1800)
    assert found["cal_output_ohms_100m"] == pytest.approx(360, rel=1e-3)
    assert found["data_output_ohms_100m"] == pytest.approx(600, rel=1e-3)
