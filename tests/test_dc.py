"""DC bench de-emphasis tests"""

import math

import pytest

from benchlib import BenchError
from dc import SWING_STEPS, deemphasis, differential, first_of_state


def steps(transition, repeated, vs=0.4):
    """Levels of steps 2 to 33 from transition and repeated differential levels."""
    levels = {0: (vs, 0.3, 0.1), 1: (vs, 0.1, 0.3)}
    for k in range(16):
        levels[2 * k + 2] = (vs, 0.5 * transition[k], -0.5 * transition[k])
        levels[2 * k + 3] = (vs, 0.5 * repeated[k], -0.5 * repeated[k])
    return levels


def distinct_gates():
    """A different gate tuple at every step."""
    return {step: tuple(bool(step >> bit & 1) for bit in range(6)) for step in range(34)}


def test_known_ratio():
    # Half the level on a repeated bit is 6.02 dB, a quarter 12.04 dB
    transition = [0.2] * 16
    repeated = [0.1] * 8 + [0.05] * 8
    values = deemphasis(steps(transition, repeated), distinct_gates())
    assert values[0] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert values[15] == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_levels_taken_relative_to_vs():
    # The same pad levels at a lower Vs on the repeated bit read as less de-emphasis
    levels = steps([0.2] * 16, [0.1] * 16)
    levels[3] = (0.2, 0.05, -0.05)
    values = deemphasis(levels, distinct_gates())
    assert values[0] == pytest.approx(0.0, abs=1e-9)
    assert values[1] == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_same_gates_take_the_first_sample():
    # Codes 11 and 12 share their gates; the second sample reads lower
    repeated = [0.2 / (1 + 0.1 * k) for k in range(16)]
    repeated[12] = repeated[11] * (1 + 1e-5)
    gates = distinct_gates()
    gates[2 * 12 + 2] = gates[2 * 11 + 2]
    gates[2 * 12 + 3] = gates[2 * 11 + 3]
    values = deemphasis(steps([0.2] * 16, repeated), gates)
    assert values[12] - values[11] == 0.0
    assert all(b > a for a, b in zip(values[:11], values[1:12]))


def test_distinct_gates_keep_their_own_sample():
    # A real decrease between two gate states is kept, in either order
    repeated = [0.2 / (1 + 0.1 * k) for k in range(16)]
    repeated[5], repeated[6] = repeated[6], repeated[5]
    values = deemphasis(steps([0.2] * 16, repeated), distinct_gates())
    assert values[6] < values[5]
    assert min(b - a for a, b in zip(values, values[1:])) < -0.3


def test_first_of_state_picks_the_earliest():
    gates = {4: (True,), 9: (False,), 2: (False,)}
    assert first_of_state(gates, 9) == 2
    assert first_of_state(gates, 4) == 4


def test_missing_gates_fail():
    gates = distinct_gates()
    del gates[7]
    with pytest.raises(BenchError):
        deemphasis(steps([0.2] * 16, [0.1] * 16), gates)


def test_negative_level_fails():
    repeated = [0.1] * 16
    repeated[3] = -0.01
    with pytest.raises(BenchError):
        deemphasis(steps([0.2] * 16, repeated), distinct_gates())


def test_differential_known_and_missing_step():
    levels = {0: (0.45, 0.34, 0.11), 1: (0.45, 0.11, 0.34)}
    one, vs = differential(levels, 0)
    zero, _ = differential(levels, 1)
    assert vs == pytest.approx(0.45)
    assert 1e3 * (one - zero) == pytest.approx(460.0)
    with pytest.raises(BenchError):
        differential(levels, 2)


def test_swing_codes_measure_only_what_they_need():
    # Two steps give the swing, 34 the de-emphasis sweep
    assert SWING_STEPS[0] == SWING_STEPS[31] == 2
    assert SWING_STEPS[11] == SWING_STEPS[27] == 2 + 2 * 16
