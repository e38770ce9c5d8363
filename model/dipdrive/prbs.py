# ==============================================================================
# prbs.py  PRBS7, PRBS9 and PRBS15 sequences and word packing
# ==============================================================================

import numbers

import numpy as np


def _count(count):
    if isinstance(count, bool) or not isinstance(count, numbers.Integral):
        raise ValueError(f"count must be an integer, got {count!r}")
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    return int(count)


def _lfsr(count, seed, order, tap):
    """Fibonacci LFSR for x^order + x^tap + 1, one output bit (the feedback) a shift."""
    count = _count(count)
    mask = (1 << order) - 1
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed <= mask:
        raise ValueError(f"seed must be a nonzero {order}-bit value, got {seed:#x}")

    # One period, then repeat
    period = mask
    length = min(count, period)
    bits = np.empty(length, dtype=np.uint8)
    state = int(seed)
    for n in range(length):
        feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
        bits[n] = feedback

    if count > period:
        bits = np.resize(bits, count)
    return bits


def prbs7(count, seed=0b1111111):
    return _lfsr(count, seed, 7, 6)


def prbs9(count, seed=0x1FF):
    return _lfsr(count, seed, 9, 5)


def prbs15(count, seed=0x7FFF):
    return _lfsr(count, seed, 15, 14)


def words(bits, width=16):
    """Pack a bit stream into words, bit 0 of each word being the first bit sent."""
    if isinstance(width, bool) or not isinstance(width, numbers.Integral) or not 1 <= width <= 62:
        raise ValueError(f"width must be an integer from 1 to 62, got {width!r}")
    stream = np.asarray(bits)
    if stream.ndim != 1 or stream.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((stream == 0) | (stream == 1)):
        raise ValueError("bits must hold only 0 and 1")
    if stream.size % width:
        raise ValueError(f"{stream.size} bits do not fill whole {width}-bit words")

    weights = np.left_shift(np.int64(1), np.arange(width, dtype=np.int64))
    return stream.astype(np.int64).reshape(-1, width) @ weights
