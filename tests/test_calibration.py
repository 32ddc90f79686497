# ----------------------------------------------------------------------
# test_calibration.py   Reading bench's operating-point arithmetic
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.calibration import (bitwise_transfer, dithered_core, error_pct, fractional_code, input_noise, lead_code,
                                 op_difference, replay, schedule, table_rows, trim_step)
from benches.calibration_reading import CLOCK_PERIOD, STATES, reading_cycles
from benches.measure import MeasureError

CODES = list(range(-31, 32))
STEP = 1.6e-3


def ideal_transfer(step=STEP):
    return [code * step for code in CODES]


def test_fraction_of_an_ideal_ruler():
    assert fractional_code(CODES, ideal_transfer(), 5.5 * STEP) == pytest.approx(5.5)
    assert fractional_code(CODES, ideal_transfer(), -12.25 * STEP) == pytest.approx(-12.25)
    assert trim_step(CODES, ideal_transfer()) == pytest.approx(STEP)


def test_fraction_follows_a_long_bit():
    # code 16 removes half a step more than it should
    transfer = [c * STEP + (0.5 * STEP if c >= 16 else 0.0) for c in CODES]
    assert fractional_code(CODES, transfer, 16.5 * STEP) == pytest.approx(16.0)
    assert fractional_code(CODES, transfer, 15.0 * STEP) == pytest.approx(15.0)
    assert fractional_code(CODES, transfer, 15.75 * STEP) == pytest.approx(15.5)


def test_difference_of_two_phases():
    # tap code 16 moves the output by 4 steps a side, code 0 by 0.25
    outputs = {(16, 31): 6.0 * STEP, (16, -31): -2.0 * STEP, (0, 31): 2.25 * STEP, (0, -31): 1.75 * STEP}
    difference = op_difference(CODES, ideal_transfer(), outputs, ((16, 31), (0, 31)))
    assert difference == pytest.approx(8.0 - 0.5)
    # the phases in the other order read the opposite sign
    assert op_difference(CODES, ideal_transfer(), outputs, ((0, 31), (16, 31))) == pytest.approx(-7.5)


def test_difference_in_steps_of_the_part():
    outputs = {(16, 31): 8.0 * STEP, (16, -31): -8.0 * STEP, (0, 31): 0.0, (0, -31): 0.0}
    slow = ideal_transfer(2 * STEP)
    assert op_difference(CODES, slow, outputs, ((16, 31), (0, 31))) == pytest.approx(8.0)


def test_error_in_percent_of_a_full_tap():
    assert error_pct(10.5, 10.0, 25.0) == pytest.approx(2.0)
    assert error_pct(9.5, 10.0, 25.0) == pytest.approx(-2.0)


@pytest.mark.parametrize("arguments", [(1.0, 1.0, 0.0), (1.0, 1.0, -3.0), (math.nan, 1.0, 20.0),
                                       (1.0, math.inf, 20.0)])
def test_bad_error_input_fails(arguments):
    with pytest.raises(MeasureError):
        error_pct(*arguments)


def test_bad_transfer_fails():
    transfer = ideal_transfer()
    with pytest.raises(MeasureError):
        fractional_code(CODES[1:], transfer[1:], 0.0)
    with pytest.raises(MeasureError):
        fractional_code(CODES, transfer[::-1], 0.0)
    broken = list(transfer)
    broken[40] = math.nan
    with pytest.raises(MeasureError):
        fractional_code(CODES, broken, 0.0)
    shifted = [value + 1e-4 for value in transfer]
    with pytest.raises(MeasureError):
        fractional_code(CODES, shifted, 0.0)
    with pytest.raises(MeasureError):
        fractional_code(CODES, transfer, 32 * STEP)
    with pytest.raises(MeasureError):
        fractional_code(CODES, transfer, math.nan)


def test_missing_operating_point_fails():
    with pytest.raises(MeasureError):
        op_difference(CODES, ideal_transfer(), {(16, 31): 0.0}, ((16, 31), (0, 31)))


def test_lead_code_drops_the_trial_bit():
    assert lead_code(0) == 0
    assert lead_code(16) == 0
    assert lead_code(24) == 16
    assert lead_code(-13) == -12
    assert lead_code(-1) == 0
    with pytest.raises(MeasureError):
        lead_code(32)


def test_schedule_matches_the_logic():
    starts, length = schedule(2)
    assert len(starts) == 2 * 2 * 2 * 6
    assert length == pytest.approx(reading_cycles(2) * CLOCK_PERIOD)
    assert starts[0] == pytest.approx(8 * CLOCK_PERIOD)
    assert starts[1] - starts[0] == pytest.approx(3 * CLOCK_PERIOD)
    assert starts[24] - starts[23] == pytest.approx(11 * CLOCK_PERIOD)


def test_rows_hold_every_phase_once():
    rows = table_rows(STATES.index(16), 31)
    assert len(rows) == len(set(rows))
    for key in ((16, 31, 0), (16, -31, 0), (0, 31, 0), (0, -31, 0), (31, 31, 0), (31, -31, 0), (0, 0, -16), (0, 0, 1)):
        assert key in rows


def test_dither_goes_in_series_with_the_comparator():
    core = ".subckt equalizer_core a\nxsum a b out_p out_n summer\nxcmp out_p out_n s c q comparator\n.ends equalizer_core\n"
    text = dithered_core(core, [1e-9, 4e-9], [1e-4, -2e-4])
    assert "xcmp dither_p out_n" in text
    assert "xsum a b out_p out_n" in text
    assert "vdither dither_p out_p pwl(" in text
    assert text.index("vdither") < text.index(".ends")
    with pytest.raises(MeasureError):
        dithered_core(core.replace("xcmp out_p", "xcmp sum_p"), [1e-9], [0.0])
    with pytest.raises(MeasureError):
        dithered_core(core, [1e-9], [0.0, 1.0])


def test_noise_referred_to_the_input():
    log = "onoise_total = 2.0e-03\ngain = 5.0e+00\n"
    assert input_noise(log) == pytest.approx(4e-4)
    with pytest.raises(MeasureError):
        input_noise("onoise_total = 2.0e-03\n")
    with pytest.raises(MeasureError):
        input_noise("onoise_total = 2.0e-03\ngain = 0.5\n")


def test_transfer_from_bits():
    bits = {1 << k: (1 << k) * STEP for k in range(5)}
    bits.update({-(1 << k): -(1 << k) * STEP for k in range(5)})
    bits[16] = 16.5 * STEP
    transfer = bitwise_transfer(bits)
    assert transfer[31 + 15] == pytest.approx(15 * STEP)
    assert transfer[31 + 17] == pytest.approx(17.5 * STEP)
    assert transfer[31 - 21] == pytest.approx(-21 * STEP)
    assert transfer[31] == 0.0
    del bits[-4]
    with pytest.raises(MeasureError):
        bitwise_transfer(bits)


def test_replay_of_a_quiet_reading():
    # 5.6 steps a side at the state, the reference at an offset of 2.3
    outputs = {(16, 31): 5.6 * STEP, (16, -31): -5.6 * STEP, (0, 31): 2.3 * STEP, (0, -31): 2.3 * STEP}
    quiet = np.zeros(24)
    assert replay(outputs, ideal_transfer(), quiet, 4, STATES.index(16), 1) == pytest.approx(11.0)
    # a draw of -0.7 step on the first decision flips the plus search's sign
    small = {(16, 31): 0.5 * STEP, (16, -31): -0.5 * STEP, (0, 31): 0.1 * STEP, (0, -31): 0.1 * STEP}
    assert replay(small, ideal_transfer(), quiet, 4, STATES.index(16), 1) == pytest.approx(1.0)
    flipped = np.array([-0.7 * STEP] + [0.0] * 23)
    assert replay(small, ideal_transfer(), flipped, 4, STATES.index(16), 1) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        replay(outputs, ideal_transfer(), np.zeros(10), 4, STATES.index(16), 1)
    with pytest.raises(MeasureError):
        replay({(16, 31): 0.0}, ideal_transfer(), quiet, 4, STATES.index(16), 1)
