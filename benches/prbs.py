"""PRBS7 (x^7 + x^6 + 1) and the D-PHY sync byte."""

SYNC_BYTE = 0xB8


def prbs7(count, seed=0x7F):
    """Bits of the Fibonacci LFSR x^7 + x^6 + 1, first bit first."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def byte_bits(value):
    """A byte as sent, least significant bit first."""
    return [(value >> position) & 1 for position in range(8)]


SYNC_BITS = byte_bits(SYNC_BYTE)
