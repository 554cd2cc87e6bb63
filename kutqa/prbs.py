import numpy as np


def sequence(count, seed, tap):
    """Bits of a seven-stage shift register, oldest first: bit n is bit n - 7 XOR bit n - tap."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a nonzero seven-bit state")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"{count!r} is not a count of bits")
    state = int(seed)
    bits = np.empty(count, dtype=int)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def prbs7(count, seed=0x7F):
    """PRBS7 of x^7 + x^6 + 1, the data's pattern."""
    return sequence(count, seed, 6)


def reciprocal_prbs7(count, seed):
    """PRBS7 of the reciprocal polynomial x^7 + x + 1, the neighbours' pattern.

    Every seed of the data's polynomial gives a shift of the data, so a lane that sampled a neighbour carrying one
    would compare without error; this sequence differs from the data in at least 54 of 127 bits at every lag.
    """
    return sequence(count, seed, 1)
