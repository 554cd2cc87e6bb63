import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a nonzero seven-bit state, oldest bit first."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a nonzero seven-bit state")
    state = seed
    bits = np.empty(count, dtype=int)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits
