"""Pseudo-random bit sequences of the bench transmitter."""

import numpy as np

POLYNOMIALS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """Return `count` bits of PRBS-`order` as a uint8 array.

    The register shifts left and feeds back the XOR of the two polynomial
    taps (x^7 + x^6 + 1, x^31 + x^28 + 1); the new bit is also the output.
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS of order {order}")
    first, second = POLYNOMIALS[order]
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if state == 0:
        raise ValueError("an all-zero seed locks the register")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits
