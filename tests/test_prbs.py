"""PRBS7 tests"""

import pytest

from model.prbs import PRBS7_PERIOD, prbs7, words


def reference_prbs7(n, seed=0x7F):
    # Bit n = bit n-6 xor bit n-7, with the seed's bit i sent i+1 steps earlier
    history = [(seed >> i) & 1 for i in range(7)][::-1]
    for _ in range(n):
        history.append(history[-6] ^ history[-7])
    return history[7:]


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_first_bits_from_all_ones():
    assert prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x40, 0x55])
def test_matches_recurrence(seed):
    assert prbs7(400, seed) == reference_prbs7(400, seed)


def test_period_and_balance():
    bits = prbs7(3 * PRBS7_PERIOD)
    period = bits[:PRBS7_PERIOD]
    assert bits[PRBS7_PERIOD:2 * PRBS7_PERIOD] == period
    assert bits[2 * PRBS7_PERIOD:] == period
    assert sum(period) == 64
    assert longest_run(period + period, 1) == 7
    assert longest_run(period + period, 0) == 6


def test_every_nonzero_state_once():
    bits = prbs7(PRBS7_PERIOD + 6)
    windows = {tuple(bits[k:k + 7]) for k in range(PRBS7_PERIOD)}
    assert len(windows) == PRBS7_PERIOD
    assert (0,) * 7 not in windows


def test_other_seed_is_a_shift():
    base = prbs7(PRBS7_PERIOD)
    other = prbs7(PRBS7_PERIOD, seed=0x2B)
    doubled = base + base
    assert any(doubled[k:k + PRBS7_PERIOD] == other for k in range(PRBS7_PERIOD))
    assert other != base


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


def test_word_bit_order():
    assert words([1] + [0] * 15) == [0x0001]
    assert words([0] * 15 + [1]) == [0x8000]
    assert words([0, 1] + [0] * 14 + [0] * 15 + [1]) == [0x0002, 0x8000]


def test_words_of_prbs7():
    assert words(prbs7(32)) == [0x3040, 0x4F14]


def test_words_round_trip():
    bits = prbs7(16 * PRBS7_PERIOD)
    unpacked = [(word >> i) & 1 for word in words(bits) for i in range(16)]
    assert unpacked == bits


def test_partial_word_raises():
    with pytest.raises(ValueError):
        words([0] * 17)


def test_non_bit_raises():
    with pytest.raises(ValueError):
        words([0] * 15 + [2])
