# ----------------------------------------------------------------------
# test_calibration_reading.py  Weight reading's sequence and arithmetic
# ----------------------------------------------------------------------

import random

import pytest

from benches.calibration_reading import (CLOCK_PERIOD, PAIRS, STATES, TAPS, calibration_time, counted, phases,
                                         reading, reading_cycles)

HALF_STEPS = 2 * PAIRS


def comparator(gains, offset, noise=0.0, seed=1):
    """Output in trim steps: each tap's weight times the test code, less the trim."""
    draw = random.Random(seed)

    def decide(codes, test, trim):
        out = offset - trim + sum(gains[k] * codes[k] for k in range(TAPS)) * test / 31
        out += draw.gauss(0.0, noise) if noise else 0.0
        return 1 if out > 0 else 0
    return decide


def test_known_answer_both_signs():
    # the measure phase straddles zero and the reference phase does not
    gains = [0.0, 0.9, 0.0, 0.0, 0.0]
    decide = comparator(gains, offset=2.3, noise=0.6)
    for state in (5, 10):
        expected = 2 * 0.9 * STATES[state]
        assert reading(decide, 1, state) / HALF_STEPS == pytest.approx(expected, abs=0.3)


def test_straddle_costs_no_step():
    # Truncated codes alone would read 26 steps here, 1.2 short.
    gains = [0.0, 0.0, 0.0, 0.0, 0.85]
    decide = comparator(gains, offset=0.4)
    assert reading(decide, 4, 5) / HALF_STEPS == pytest.approx(2 * 0.85 * 16, abs=0.5)


def test_search_counted_at_the_middle_of_its_step():
    assert counted(0, [0, 16, 8, 4, 2, 1]) == 1
    assert counted(0, [0, -16, -8, -4, -2, -1]) == -1
    assert counted(5, [0, 16, 8, 4, 6, 5]) == 11
    assert counted(-5, [0, -16, -8, -4, -6, -5]) == -11
    with pytest.raises(ValueError):
        counted(3, [0, 16, 8])


def test_dither_beats_a_step():
    gains = [0.0, 0.0, 0.0, 0.0, 0.04]
    quiet = reading(comparator(gains, offset=0.1), 4, 4) / HALF_STEPS
    dithered = reading(comparator(gains, offset=0.1, noise=0.6), 4, 4) / HALF_STEPS
    expected = 2 * 0.04 * STATES[4]
    assert abs(dithered - expected) < abs(quiet - expected)


def test_tap_and_reference():
    gains = [0.5, 0.0, 0.0, 0.0, 0.0]
    decide = comparator(gains, offset=-2.2)
    assert reading(decide, 1, 5) == 0
    assert reading(decide, 0, 5) / HALF_STEPS == pytest.approx(16, abs=1)
    assert phases(0) == ((0, 31), (0, 0))
    assert phases(7) == ((-2, 31), (0, 31))


def test_time_of_a_calibration():
    assert reading_cycles() * CLOCK_PERIOD == pytest.approx(23.36e-6)
    # 65 taps and states, each read 64 times
    assert calibration_time() == pytest.approx(65 * 64 * 23.36e-6)


@pytest.mark.parametrize("tap, state, test", [(5, 0, 31), (0, 13, 31), (0, 1, 0), (0, 1, 32), (-1, 1, 31)])
def test_bad_selection_fails(tap, state, test):
    with pytest.raises(ValueError):
        reading(comparator([0] * TAPS, 0), tap, state, test_code=test)


def test_comparator_answer_not_a_bit_fails():
    with pytest.raises(ValueError):
        reading(lambda codes, test, trim: 0.5, 0, 1)
