# ----------------------------------------------------------------------
# test_fit.py           Fits, the current-domain law and the code search
# ----------------------------------------------------------------------

import numpy as np
import pytest

from model.fit import (DC_STATES, FULL_FRACTION, Constant, Currents, EqualizerModel, Rational, alone_gains,
                       code_bits, compression_response, dc_law, dc_weight, fit_law, fit_loading, gain_spread,
                       fit_rational, law, load_factor, response_spread_db)
from benches.measure import MeasureError, notch_depth_db
from model.search import find_codes

FREQ = np.logspace(8, 10.5, 400)


def second_order(f0, q, delay_zero=None):
    # 1 / (1 + s/(w0 q) + s^2/w0^2), scaled to s/10 GHz
    scale = 10e9
    w = f0 / scale
    return Rational([1.0], [1.0, 1 / (w * q), 1 / w ** 2], scale)


def test_fit_recovers_a_second_order_stage():
    stage = second_order(28e9, 0.6)
    fitted = fit_rational(FREQ, stage(FREQ), zeros=0, poles=2)
    assert np.allclose(fitted(FREQ), stage(FREQ), rtol=1e-6)
    assert np.allclose(sorted(fitted.poles().imag), sorted(stage.poles().imag), rtol=1e-4)


def test_fit_of_a_pole_zero_stage():
    stage = Rational([1.0, 0.3], [1.0, 0.8, 0.12, 0.01], 10e9)
    fitted = fit_rational(FREQ, stage(FREQ), zeros=1, poles=3)
    assert np.max(np.abs(fitted(FREQ) / stage(FREQ) - 1)) < 1e-6


def test_fit_with_too_few_points_fails():
    with pytest.raises(MeasureError):
        fit_rational(FREQ[:3], np.ones(3), zeros=2, poles=3)


def test_code_bits_are_sign_then_magnitude():
    assert code_bits(5) == [0, 0, 0, 1, 0, 1]
    assert code_bits(-5) == [1, 0, 0, 1, 0, 1]
    assert code_bits(-31) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(MeasureError):
        code_bits(32)


def synthetic_model(bend=0.0):
    stages = [second_order(30e9, 0.55)] + [second_order(28e9, 0.58) for _ in range(4)]
    gain = [second_order(30e9, 0.5) for _ in range(5)]
    feedthrough = [Rational([0.01], [1.0, 1 / 3.0], 10e9) for _ in range(5)]
    currents = [Currents.nominal() for _ in range(5)]
    shape = [[-bend, 0.0, 0.0] for _ in range(5)]
    return EqualizerModel(stages, gain, feedthrough, currents, [Constant(0.0)] * 5, [0.0] * 5, shape,
                          [1.0] * 5, [0.01] * 5)


@pytest.mark.parametrize("target", [4e9, 5e9, 6e9])
def test_search_places_the_notch_at_its_target(target):
    model = synthetic_model(bend=0.05)
    codes, predicted = find_codes(model, target)
    assert all(-31 <= c <= 31 for c in codes)
    # the sweep passes exactly through the target, as the benches' sweeps do
    freq = np.unique(np.r_[FREQ, 300e6, target, target * 1.1])
    response = model.response(codes, freq)
    assert notch_depth_db(freq, response, target) == pytest.approx(predicted, abs=0.01)
    assert predicted > 30
    # the notch is at the target, not elsewhere in the band
    nearby = notch_depth_db(freq, response, target * 1.1)
    assert nearby < predicted


def test_search_outside_the_band_fails():
    with pytest.raises(MeasureError):
        find_codes(synthetic_model(), 3e9)
    with pytest.raises(MeasureError):
        find_codes(synthetic_model(), 7e9)


def test_model_round_trip(tmp_path):
    model = synthetic_model()
    model.save(tmp_path / "m.json")
    again = EqualizerModel.load(tmp_path / "m.json")
    codes = [31, -12, 5, 0, -3]
    assert np.allclose(again.response(codes, FREQ), model.response(codes, FREQ))


# ----------------------------------------------------------------------
# Current-domain law
# ----------------------------------------------------------------------

def unequal_currents():
    """A DAC whose bits and signs all differ from the design."""
    return Currents(0.004, [0.0318, 0.0619, 0.1262, 0.2471, 0.5043],
                    [-0.0309, -0.0633, -0.1238, -0.2512, -0.4968])


def test_law_known_answer_both_signs():
    assert law(0.5, 1.2) == pytest.approx(0.5 / 1.9)
    assert law(-0.5, 1.2) == pytest.approx(-0.5 / 1.9)
    assert dc_weight(FULL_FRACTION, 1.2, [0.1, 0.0, 0.0]) == pytest.approx(1.0)
    nominal = Currents.nominal()
    assert nominal.fraction(24) == pytest.approx(0.75)
    assert nominal.fraction(-5) == pytest.approx(-5 / 32)
    assert nominal.fraction(0) == 0.0


def test_bits_add_in_current_not_in_weight():
    dac = unequal_currents()
    assert dac.fraction(24) == pytest.approx(0.004 + 0.2471 + 0.5043)
    assert dac.fraction(-24) == pytest.approx(0.004 - 0.2512 - 0.4968)
    assert dac.fraction(3) != pytest.approx(-dac.fraction(-3))
    weight = lambda code: dc_weight(dac.fraction(code), 1.5, [0, 0, 0])
    zero = weight(0)
    assert weight(24) - zero > (weight(16) - zero) + (weight(8) - zero) + 0.05


def synthetic_gains(dac, gain=0.33, feedthrough=2e-4, k_dc=1.3, shape=(-0.04, -0.02, -0.05)):
    return {c: dc_law(gain, feedthrough, k_dc, list(shape), dac, c) for c in DC_STATES}


def test_fit_law_recovers_a_known_tap():
    gains = synthetic_gains(Currents.nominal())
    gain, feedthrough, k_dc, shape, residue = fit_law(gains)
    assert gain == pytest.approx(0.33, rel=1e-6)
    assert feedthrough == pytest.approx(2e-4, abs=1e-9)
    assert k_dc == pytest.approx(1.3, rel=1e-4)
    assert shape == pytest.approx([-0.04, -0.02, -0.05], abs=1e-4)
    assert residue < 1e-8


def test_fit_law_of_a_tap_whose_bits_differ():
    dac = unequal_currents()
    gains = synthetic_gains(dac)
    with pytest.raises(MeasureError):
        fit_law(gains, dac)
    gain, _, k_dc, shape, residue = fit_law(gains, dac, mirror=False)
    assert gain == pytest.approx(0.33, rel=1e-5) and k_dc == pytest.approx(1.3, rel=1e-3)
    # the design's currents cannot follow it
    assert fit_law(gains, mirror=False)[4] > 100 * max(residue, 1e-9)


def test_fit_law_with_a_missing_or_garbled_gain_fails():
    gains = synthetic_gains(Currents.nominal())
    del gains[-4]
    with pytest.raises(MeasureError):
        fit_law(gains)
    gains = synthetic_gains(Currents.nominal())
    gains[8] = float("nan")
    with pytest.raises(MeasureError):
        fit_law(gains)
    gains = synthetic_gains(Currents.nominal())
    gains[31] = gains[0]
    with pytest.raises(MeasureError):
        fit_law(gains)


def test_currents_need_five_steps_of_numbers():
    with pytest.raises(MeasureError):
        Currents(0.0, [0.1] * 4, [-0.1] * 5)
    with pytest.raises(MeasureError):
        Currents(float("nan"), [0.1] * 5, [-0.1] * 5)
    with pytest.raises(MeasureError):
        Currents.nominal().fraction(32)


def test_loading_is_recovered_and_referred_back():
    loading = -8e-4
    dacs = [Currents.nominal()] * 5
    alone = [{c: dc_law(0.33 + 0.001 * k, 0.0, 1.3, [0, 0, 0], dacs[k], c) for c in DC_STATES} for k in range(5)]
    same = [{c: g * load_factor(loading, [dacs[k].fraction(c)] * 5) / load_factor(loading, [dacs[k].fraction(c)])
             for c, g in alone[k].items()} for k in range(5)]
    mixed_codes = (31, 16, -31, -16, 8)
    fractions = [dacs[k].fraction(c) for k, c in enumerate(mixed_codes)]
    mixed = [alone[k][c] * load_factor(loading, fractions) / load_factor(loading, [dacs[k].fraction(c)])
             for k, c in enumerate(mixed_codes)]
    assert fit_loading(same, mixed, mixed_codes, dacs) == pytest.approx(loading, rel=1e-6)
    back = alone_gains(same, loading, dacs)
    assert back[3][31] == pytest.approx(alone[3][31], rel=1e-12)
    assert back[3][31] != pytest.approx(same[3][31], rel=1e-4)
    with pytest.raises(MeasureError):
        fit_loading(same, mixed, (0, 0, 0, 0, 0), dacs)


def test_compression_is_recovered_from_the_ac_runs():
    k_dc, shape = 1.3, [-0.04, -0.02, -0.05]
    dac = Currents.nominal()
    k_of_f = k_dc * (1 + 1j * FREQ / 20e9)
    g = second_order(30e9, 0.5)(FREQ)

    def tap(code):
        x = dac.fraction(code)
        u, u31 = 1 - x * x, 1 - FULL_FRACTION ** 2
        correction = (1 + k_dc * u) / (1 + k_of_f * u) * (1 + k_of_f * u31) / (1 + k_dc * u31)
        return 0.01 + g * dc_weight(x, k_dc, shape) * correction

    gain, k = compression_response(FREQ, {c: tap(c) for c in (0, 16, 31)}, dac, k_dc, shape)
    assert np.allclose(k, k_of_f, rtol=1e-6)
    assert np.allclose(gain, g, rtol=1e-6)
    with pytest.raises(MeasureError):
        compression_response(FREQ, {0: tap(0), 31: tap(31)}, dac, k_dc, shape)


def test_model_follows_the_compressed_phase():
    k_dc = 2.0
    model = synthetic_model()
    model.compression = [lambda f: k_dc * (1 + 1j * np.asarray(f) / 20e9)] * 5
    model.compression_dc = [k_dc] * 5
    k_of_f = model.compression[0](FREQ)
    g = model.gain[0](FREQ)
    expected = g * law(0.5, k_of_f) / law(FULL_FRACTION, k_of_f) + model.feedthrough[0](FREQ)
    assert np.allclose(model.tap_response(0, 16, FREQ), expected, rtol=1e-9)
    assert np.allclose(model.tap_response(0, 31, FREQ), g + model.feedthrough[0](FREQ))


def test_gain_spread_picks_the_tap_furthest_from_the_median():
    model = synthetic_model()
    model.dc_gain = [0.033, 0.334, 0.335, 0.334, 0.333]
    assert gain_spread(model) == pytest.approx(0.9012, abs=1e-4)
    model.dc_gain = [0.333, 0.334, 0.335, 0.334, 0.033]
    assert gain_spread(model) == pytest.approx(0.9012, abs=1e-4)
    model.dc_gain = [0.0] * 5
    with pytest.raises(MeasureError):
        gain_spread(model)


def test_fit_law_of_a_starved_tap_with_k_near_zero():
    gains = synthetic_gains(Currents.nominal(), gain=0.03, k_dc=-0.004, shape=(0.0, 0.0, 0.0))
    gain, _, k_dc, _, residue = fit_law(gains)
    # the shape terms trade with so small a K
    assert gain == pytest.approx(0.03, rel=1e-5) and -0.02 < k_dc < 0.01
    assert residue < 1e-8


def test_response_spread_finds_the_odd_tap_in_either_place():
    model = synthetic_model()
    assert response_spread_db(model) == pytest.approx(0.0, abs=1e-9)
    for odd in (0, 4):
        model = synthetic_model()
        model.feedthrough = [Constant(0.0)] * 5
        whole = model.gain[odd]
        model.gain[odd] = Rational(whole.numerator * 0.5, whole.denominator, whole.scale)
        assert response_spread_db(model) == pytest.approx(6.0206, abs=1e-4)
    model.gain[4] = Rational([0.0], [1.0, 0.0], 10e9)
    with pytest.raises(MeasureError):
        response_spread_db(model)
