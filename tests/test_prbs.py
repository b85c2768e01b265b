import pytest

from prbs import SYNC_BITS, SYNC_BYTE, byte_bits, prbs7


def test_prbs7_repeats_every_127_bits():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    windows = {tuple(bits[start:start + 7]) for start in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_period_holds_64_ones():
    assert sum(prbs7(127)) == 64


def test_prbs7_first_bits_from_the_default_seed():
    # b[n] = b[n-7] xor b[n-6], with seven ones before the first bit
    expected = [0, 0, 0, 0, 0, 0, 1, 0,
                0, 0, 0, 0, 1, 1, 0, 0,
                0, 0, 1, 0, 1, 0, 0, 0,
                1, 1, 1, 1]
    assert prbs7(28) == expected


def test_prbs7_rejects_a_zero_seed():
    with pytest.raises(ValueError):
        prbs7(8, seed=0)


def test_sync_byte_is_sent_least_significant_bit_first():
    assert SYNC_BYTE == 0xB8
    assert SYNC_BITS == [0, 0, 0, 1, 1, 1, 0, 1]


def test_byte_bits_put_bit_zero_first():
    assert byte_bits(0x01) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert byte_bits(0x80) == [0, 0, 0, 0, 0, 0, 0, 1]
