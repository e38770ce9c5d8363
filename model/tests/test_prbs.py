# ==============================================================================
# test_prbs.py  PRBS7, PRBS9, PRBS15 and word packing cases
# ==============================================================================

import numpy as np
import pytest

from dipdrive.prbs import prbs7, prbs9, prbs15, words


def smallest_period(bits, candidates):
    return min(p for p in candidates if np.array_equal(bits[p:], bits[:-p]))


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert smallest_period(bits, [1, 127]) == 127
    assert np.count_nonzero(bits[:127]) == 64


def test_prbs7_visits_every_state():
    bits = prbs7(127 + 6)
    states = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(states) == 127
    assert (0,) * 7 not in states


def test_prbs9_period_and_balance():
    bits = prbs9(2 * 511)
    assert smallest_period(bits, [7, 73, 511]) == 511
    assert np.count_nonzero(bits[:511]) == 256


def test_prbs15_period_and_balance():
    bits = prbs15(2 * 32767 + 100)
    divisors = [7, 31, 151, 217, 1057, 4681, 32767]
    assert smallest_period(bits, divisors) == 32767
    assert np.count_nonzero(bits[:32767]) == 16384


@pytest.mark.parametrize("generator, order, tap", [(prbs7, 7, 6), (prbs9, 9, 5), (prbs15, 15, 14)])
def test_polynomial_recurrence(generator, order, tap):
    # x^order + x^tap + 1 means b[n] = b[n - order] xor b[n - tap]
    bits = generator(600).astype(int)
    n = np.arange(order, bits.size)
    assert np.array_equal(bits[n], bits[n - order] ^ bits[n - tap])


def test_prbs7_first_bits_from_ones():
    assert prbs7(14).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_seed_moves_the_phase():
    reference = prbs7(254)
    shifted = prbs7(127, seed=0b0000001)
    assert not np.array_equal(shifted, reference[:127])
    assert any(np.array_equal(shifted, reference[k:k + 127]) for k in range(127))


@pytest.mark.parametrize("count, seed", [(10, 0), (10, 0x80), (0, 1), (5.0, 1), (None, 1)])
def test_prbs7_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs7(count, seed=seed)


def test_prbs15_zero_seed():
    with pytest.raises(ValueError):
        prbs15(10, seed=0)


# ------------------------------------------------------------------------------
# Word packing
# ------------------------------------------------------------------------------

def test_first_bit_is_bit_zero():
    bits = np.zeros(32, dtype=np.uint8)
    bits[[0, 1, 15, 17]] = 1
    assert words(bits).tolist() == [0x8003, 0x0002]


def test_words_round_trip():
    bits = prbs15(16 * 40)
    packed = words(bits)
    unpacked = (packed[:, None] >> np.arange(16)) & 1
    assert np.array_equal(unpacked.ravel(), bits)


def test_words_width():
    assert words([0, 1, 1, 0, 0, 0, 0, 1], width=4).tolist() == [6, 8]


@pytest.mark.parametrize("bits", [[1] * 15, [2] + [0] * 15, [], None, [np.nan] * 16])
def test_words_bad_bits(bits):
    with pytest.raises(ValueError):
        words(bits)
