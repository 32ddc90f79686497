# ----------------------------------------------------------------------
# test_measure.py       Known answers for the waveform measurements
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

FREQ = np.logspace(6, 11, 2001)


def first_order(pole, gain=1.0):
    return gain / (1 + 1j * FREQ / pole)


# ----------------------------------------------------------------------
# Bandwidth and notch
# ----------------------------------------------------------------------

def test_bandwidth_of_a_single_pole():
    assert measure.bandwidth_3db(FREQ, first_order(7e9)) == pytest.approx(7e9, rel=0.01)


def test_bandwidth_ignores_gain_and_sign():
    assert measure.bandwidth_3db(FREQ, first_order(3e9, -0.2)) == pytest.approx(3e9, rel=0.01)


def test_bandwidth_of_two_equal_poles_is_the_cascade_law():
    response = first_order(10e9) ** 2
    expected = 10e9 * math.sqrt(2 ** 0.5 - 1)
    assert measure.bandwidth_3db(FREQ, response) == pytest.approx(expected, rel=0.01)


def test_bandwidth_without_a_crossing_fails():
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(FREQ[:100], first_order(7e9)[:100])


def two_tap(delay, weight):
    # 1 + w exp(-j w T): null where w T = pi when the weight is one
    return 1 + weight * np.exp(-2j * np.pi * FREQ * delay)


def test_notch_depth_of_a_two_tap_filter():
    # T = 100 ps gives a null at 5 GHz; weight 0.9 leaves |1-0.9| = 0.1 there
    response = two_tap(100e-12, 0.9)
    low = abs(1 + 0.9 * np.exp(-2j * np.pi * 300e6 * 100e-12))
    expected = 20 * math.log10(low / 0.1)
    assert measure.notch_depth_db(FREQ, response, 5e9) == pytest.approx(expected, abs=0.05)


def test_deepest_notch_finds_its_frequency():
    frequency, depth = measure.deepest_notch(FREQ, two_tap(125e-12, 0.99))
    assert frequency == pytest.approx(4e9, rel=0.01)
    assert depth > 30


def test_notch_target_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        measure.notch_depth_db(FREQ[:500], two_tap(100e-12, 0.9)[:500], 5e9)


def test_garbled_response_fails():
    response = two_tap(100e-12, 0.9)
    response[10] = np.nan
    with pytest.raises(MeasureError):
        measure.notch_depth_db(FREQ, response, 5e9)
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(FREQ[::-1], first_order(7e9))
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(FREQ, first_order(7e9)[:-1])


def test_group_delay_of_a_pure_delay():
    response = np.exp(-2j * np.pi * FREQ * 9e-12)
    assert measure.group_delay(FREQ, response, 1e9) == pytest.approx(9e-12, rel=0.01)


# ----------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------

def test_phase_margin_of_a_two_pole_loop():
    # T = 100 / ((1 + s/p1)(1 + s/p2)), crossing near 10.5 GHz
    p1, p2 = 1e9, 10e9
    loop = 10 / ((1 + 1j * FREQ / p1) * (1 + 1j * FREQ / p2))
    margin, crossing = measure.phase_margin_deg(FREQ, loop)
    phase = -math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))
    assert margin == pytest.approx(180 + phase, abs=0.5)
    assert 20 < margin < 90
    assert abs(10 / abs((1 + 1j * crossing / p1) * (1 + 1j * crossing / p2))) == pytest.approx(1, rel=0.02)


def test_phase_margin_below_unity_has_no_crossing():
    margin, crossing = measure.phase_margin_deg(FREQ, first_order(5e9, 0.5))
    assert margin == 180.0 and crossing is None


def test_positive_feedback_loop_fails():
    loop = -10 / (1 + 1j * FREQ / 1e9)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(FREQ, loop)


def test_double_injection_gives_the_return_ratio():
    # gm into Ro || C at the return node, Rin at the forward node: T = gm (Ro || Rin || 1/sC)
    gm, ro, rin, cap = 0.1, 100.0, 50.0, 200e-15
    s_ = 2j * np.pi * FREQ
    y_return = 1 / ro + s_ * cap
    # voltage run: v_f = v_r + 1, and the source carries v_f / rin
    v_forward = 1 / (1 + (gm + 1 / rin) / y_return)
    v_return = v_forward - 1
    # current run: one node, unit current in
    v = 1 / (gm + y_return + 1 / rin)
    i_forward = v / rin
    i_return = v * (gm + y_return)
    loop = measure.loop_gain(v_forward, v_return, i_forward, i_return)
    expected = gm / (y_return + 1 / rin)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert abs(loop[0]) == pytest.approx(gm * (ro * rin / (ro + rin)), rel=1e-3)


# ----------------------------------------------------------------------
# Tone fundamental
# ----------------------------------------------------------------------

def uneven_time(end, points, seed=3):
    # a simulator's steps: crowded in places, never even
    rng = np.random.default_rng(seed)
    return np.sort(np.r_[np.linspace(0, end, points), rng.uniform(0, end, points // 3)])


def test_fundamental_amplitude_and_phase():
    time = uneven_time(2e-9, 200)
    value = 0.1 + 0.03 * np.cos(2 * np.pi * 5e9 * time + 0.7) + 0.01 * np.cos(2 * np.pi * 15e9 * time)
    tone = measure.fundamental(time, value, 5e9, 0.5e-9)
    assert abs(tone) == pytest.approx(0.03, rel=1e-3)
    assert np.angle(tone) == pytest.approx(0.7, abs=1e-3)


def test_fundamental_sign_follows_the_waveform():
    time = uneven_time(10e-9, 400)
    tone = 2e-3 * np.sin(2 * np.pi * 300e6 * time)
    plus = measure.fundamental(time, tone, 300e6, 1e-9)
    minus = measure.fundamental(time, -tone, 300e6, 1e-9)
    # sin is cos delayed by a quarter period
    assert plus == pytest.approx(-2e-3j, abs=1e-6)
    assert minus == pytest.approx(2e-3j, abs=1e-6)


def test_fundamental_at_a_wrong_frequency_misses_the_tone():
    time = uneven_time(4e-9, 600)
    value = np.cos(2 * np.pi * 5e9 * time)
    assert abs(measure.fundamental(time, value, 5e9, 1e-9)) == pytest.approx(1, rel=1e-3)
    assert abs(measure.fundamental(time, value, 10e9, 1e-9)) < 0.01
    assert abs(measure.fundamental(time, value, 2.5e9, 1e-9)) < 0.01
    assert abs(measure.fundamental(time, value, 5e9 / (2 * np.pi), 0.2e-9)) < 0.1


def test_fundamental_needs_whole_periods_after_its_start():
    time = uneven_time(4e-9, 400)
    value = np.cos(2 * np.pi * 300e6 * time)
    with pytest.raises(MeasureError):
        measure.fundamental(time, value, 300e6, 1e-9)
    with pytest.raises(MeasureError):
        measure.fundamental(time, value, 5e9, 0.5e-9, min_periods=20)
    with pytest.raises(MeasureError):
        measure.fundamental(time, value, 5e9, 5e-9)


def test_fundamental_of_a_coarse_record_fails():
    time = np.linspace(0, 4e-9, 41)
    with pytest.raises(MeasureError):
        measure.fundamental(time, np.cos(2 * np.pi * 5e9 * time), 5e9, 1e-9)


def test_fundamental_of_garbled_input_fails():
    time = uneven_time(2e-9, 200)
    value = np.cos(2 * np.pi * 5e9 * time)
    value[50] = np.nan
    with pytest.raises(MeasureError):
        measure.fundamental(time, value, 5e9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.fundamental([], [], 5e9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.fundamental(time, value[:-1], 5e9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.fundamental(time[::-1], np.cos(time), 5e9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.fundamental(time, np.cos(time), float("nan"), 0.5e-9)


# ----------------------------------------------------------------------
# Settling, offsets, extremes and worst picks
# ----------------------------------------------------------------------

def test_settling_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    value = 1 - np.exp(-time / 100e-9)
    # 1 % band: t = tau ln(100) = 460 ns
    assert measure.settling_time(time, value, 0.0, final=1.0) == pytest.approx(460.5e-9, rel=0.01)


def test_settling_counts_from_its_start():
    time = np.linspace(0, 2e-6, 20001)
    value = np.where(time < 0.5e-6, 0, 1 - np.exp(-(time - 0.5e-6) / 50e-9))
    assert measure.settling_time(time, value, 0.5e-6, final=1.0) == pytest.approx(230e-9, rel=0.01)


def test_unsettled_run_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.sin(time * 3e7) + 2, 0.0, final=2.0)


def test_offset_magnitude_and_sign():
    assert measure.offset_mv(2.9512, 2.9500) == pytest.approx(1.2)
    assert measure.offset_mv(2.9500, 2.9512) == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        measure.offset_mv(float("nan"), 1.0)


def test_vce_extremes_in_both_orders():
    traces = {"xq1": [0.8, 1.2], "xq2": [0.6, 1.45]}
    assert measure.vce_extremes(traces) == (("xq2", 0.6), ("xq2", 1.45))
    traces = {"xq2": [0.6, 1.45], "xq1": [0.8, 1.2]}
    assert measure.vce_extremes(traces) == (("xq2", 0.6), ("xq2", 1.45))
    with pytest.raises(MeasureError):
        measure.vce_extremes({"xq1": []})
    with pytest.raises(MeasureError):
        measure.vce_extremes({})


def test_worst_in_both_orders():
    assert measure.worst({"a": 30.0, "b": 27.0}, "min") == ("b", 27.0)
    assert measure.worst({"b": 27.0, "a": 30.0}, "min") == ("b", 27.0)
    assert measure.worst({"a": 30.0, "b": 27.0}, "max") == ("a", 30.0)
    assert measure.worst({"b": 27.0, "a": 30.0}, "max") == ("a", 30.0)
    with pytest.raises(MeasureError):
        measure.worst({"a": float("nan")}, "min")
    with pytest.raises(MeasureError):
        measure.worst({}, "min")


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def test_white_noise_integrates_to_its_bandwidth():
    freq = np.logspace(6, 10, 81)
    density = np.full(freq.size, 5e-9)
    assert measure.integrated_noise(freq, density, 10e9) == pytest.approx(5e-9 * math.sqrt(10e9 - 1e6), rel=1e-6)
    assert measure.integrated_noise(freq, density, 1e9) == pytest.approx(5e-9 * math.sqrt(1e9 - 1e6), rel=1e-6)


def test_noise_density_at_a_point():
    freq = np.array([1e8, 1e9])
    assert measure.density_at(freq, np.array([2e-9, 4e-9]), math.sqrt(1e17)) == pytest.approx(3e-9)
    assert measure.density_at(freq, np.array([4e-9, 2e-9]), math.sqrt(1e17)) == pytest.approx(3e-9)


def test_snr_of_a_known_sine():
    assert measure.snr_db(math.sqrt(2) * 1e-3, 1e-4) == pytest.approx(20.0)
    assert measure.snr_db(math.sqrt(2) * 1e-4, 1e-3) == pytest.approx(-20.0)


@pytest.mark.parametrize("freq, density, stop", [
    ([1e6, 1e7], [1e-9, 1e-9], 1e9),
    ([1e6, 1e7], [1e-9, -1e-9], 1e7),
    ([1e7, 1e6], [1e-9, 1e-9], 1e7),
    ([1e6, 1e7], [1e-9, float("nan")], 1e7),
    ([1e6], [1e-9], 1e6),
])
def test_bad_noise_sweep_fails(freq, density, stop):
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(np.array(freq), np.array(density), stop)


def test_noise_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.density_at(np.array([1e6, 1e7]), np.array([1e-9, 1e-9]), 3e8)
    with pytest.raises(measure.MeasureError):
        measure.snr_db(1e-3, 0.0)
