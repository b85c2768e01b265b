import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import phase_skew  # noqa: E402

SEQUENCE = phase_skew.trim_sequence()


def linear(nominal, per_code=1.5):
    """Skew that falls by per_code as trimck rises and rises by per_code as trimckb rises."""
    return [nominal - per_code * (ck - 16) + per_code * (ckb - 16) for ck, ckb in SEQUENCE]


def test_sequence_runs_from_one_end_to_the_other():
    assert SEQUENCE[0] == (0, 31) and SEQUENCE[-1] == (31, 0)
    assert len(SEQUENCE) == 63 and len(set(SEQUENCE)) == 63
    assert SEQUENCE.count((16, 16)) == 1
    for (ck, ckb), (next_ck, next_ckb) in zip(SEQUENCE, SEQUENCE[1:]):
        assert (next_ck - ck, next_ckb - ckb) in ((1, 0), (0, -1))
    assert all(0 <= code <= 31 for pair in SEQUENCE for code in pair)


def test_deck_sets_each_segment_trims_before_its_window():
    deck = phase_skew.deck(SEQUENCE)
    starts = phase_skew.segment_starts(len(SEQUENCE))

    def code_at(name, time):
        value = 0
        for bit in range(5):
            line = re.search(rf"(?m)^v{name}{bit} \S+ 0 pwl\((.*)\)$", deck).group(1)
            points = re.findall(r"(\S+) \{vdd\*(\d)\}", line)
            level = [int(point_level) for point_time, point_level in points if float(point_time) <= time][-1]
            value |= level << bit
        return value

    for index, (ck, ckb) in enumerate(SEQUENCE):
        start, stop = phase_skew.window(index)
        assert start - starts[index] >= phase_skew.SETTLE - 1e-15 or index == 0
        assert (code_at("trimck", start), code_at("trimckb", start)) == (ck, ckb)
        assert (code_at("trimck", stop), code_at("trimckb", stop)) == (ck, ckb)
    assert f"tran 1p {phase_skew.FIRST_SEGMENT + 63 * phase_skew.SEGMENT + phase_skew.PERIOD:.4e}" in deck


def test_summary_nulls_with_both_trims():
    # 23.4 ps is more than trimck alone takes out, so trimckb must go below 16
    assert phase_skew.summary(SEQUENCE, linear(23.4)) == (23.4, 31, 15, pytest.approx(-0.6), pytest.approx(1.5))
    assert phase_skew.summary(SEQUENCE, linear(-23.4)) == (-23.4, 15, 31, pytest.approx(0.6), pytest.approx(1.5))
    assert phase_skew.summary(SEQUENCE, linear(2.5)) == (2.5, 18, 16, pytest.approx(-0.5), pytest.approx(1.5))
    assert phase_skew.summary(SEQUENCE, linear(-2.5)) == (-2.5, 16, 18, pytest.approx(0.5), pytest.approx(1.5))
    assert phase_skew.summary(SEQUENCE, linear(5.0, 3.0))[1:] == (18, 16, pytest.approx(-1.0), pytest.approx(3.0))


def test_summary_takes_the_smaller_step_on_either_side():
    skews = linear(2.5)
    skews[SEQUENCE.index((17, 16))] = 0.6
    assert phase_skew.summary(SEQUENCE, skews)[1:] == (18, 16, pytest.approx(-0.5), pytest.approx(1.1))
    skews = linear(2.5)
    skews[SEQUENCE.index((19, 16))] = -1.6
    assert phase_skew.summary(SEQUENCE, skews)[1:] == (18, 16, pytest.approx(-0.5), pytest.approx(1.1))


def test_summary_fails_a_residual_beyond_the_step():
    skews = linear(2.5)
    skews[SEQUENCE.index((18, 16))] = 0.9
    skews[SEQUENCE.index((19, 16))] = -0.95
    with pytest.raises(ValueError, match="exceeds"):
        phase_skew.summary(SEQUENCE, skews)


def test_summary_fails_out_of_range_or_garbled_input():
    with pytest.raises(ValueError, match="sign"):
        phase_skew.summary(SEQUENCE, linear(60.0))
    with pytest.raises(ValueError, match="sign"):
        phase_skew.summary(SEQUENCE, linear(-60.0))
    skews = linear(2.5)
    skews[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        phase_skew.summary(SEQUENCE, skews)
    with pytest.raises(ValueError):
        phase_skew.summary(SEQUENCE, linear(2.5)[:-1])
    with pytest.raises(ValueError, match="path"):
        phase_skew.summary(SEQUENCE[::-1], linear(2.5)[::-1])
