# ----------------------------------------------------------------------
# test_model_calibration.py  Readings into model corrections and codes
# ----------------------------------------------------------------------

import random
from pathlib import Path

import numpy as np
import pytest

from benches.calibration_reading import PAIRS, REPEATS, STATES, counted, reading
from benches.measure import MeasureError
from benches.trim_search import search
from model import calibration as cal
from model import codes as code_command
from model import fit as fit_module
from model.fit import STEP_SPAN, Currents, EqualizerModel, Rational
from model.search import depth_db, find_codes

CASES = Path(__file__).resolve().parent / "cases"


def second_order(f0, q):
    w = f0 / 10e9
    return Rational([1.0], [1.0, 1 / (w * q), 1 / w ** 2], 10e9)


def nominal_model():
    stages = [second_order(30e9, 0.55)] + [Rational([0.98, -0.04], [1.0, 0.45, 0.08, 0.004], 10e9)] * 4
    gain = [Rational([0.33, 0.01], [1.0, 0.3, 0.03], 10e9) for _ in range(5)]
    feedthrough = [Rational([0.002], [1.0, 0.25], 10e9) for _ in range(5)]
    return EqualizerModel(stages, gain, feedthrough, [Currents.nominal() for _ in range(5)],
                          [Rational([1.3, 0.2], [1.0, 0.2], 10e9)] * 5, [1.3] * 5, [[-0.04, -0.02, -0.05]] * 5,
                          [0.33] * 5, [0.0] * 5, [0.98 ** k for k in range(5)])


def mismatched_part():
    """Every bit of every tap and sign off by its own share, and unequal paths.

    Each DAC's units still add up to its whole current, so its steps keep
    the design's span.
    """
    draw = np.random.default_rng(11)
    nominal = Currents.nominal()
    currents = []
    for _ in range(5):
        positive = [s * (1 + draw.normal(0, 0.01)) for s in nominal.positive]
        negative = [s * (1 + draw.normal(0, 0.01)) for s in nominal.negative]
        span = STEP_SPAN / (sum(positive) - sum(negative))
        currents.append(Currents(draw.normal(0, 0.002), [s * span for s in positive], [s * span for s in negative]))
    return cal.Part(currents, list(1 + draw.normal(0, 0.03, 5)), 75.0, 1.7)


def comparator(model, part, noise=cal.NOISE_STEPS, seed=5):
    """The part's output in trim steps, less the trim, with seeded dither."""
    draw = random.Random(seed)
    lam = cal.levels(model)

    def decide(codes, test, trim):
        summed = sum(lam[j] * cal.tap_gain(model, part, j, codes[j]) for j in range(5))
        out = part.offset + part.scale * test / 31 * summed - trim + draw.gauss(0.0, noise)
        return 1 if out > 0 else 0
    return decide


def all_readings(model, part):
    """Each tap and state as the link's software takes it: the mean of REPEATS readings."""
    decide = comparator(model, part)
    return {(tap, state): reading(decide, tap, state, PAIRS * REPEATS) / REPEATS
            for tap in range(5) for state in range(len(STATES))}


# ----------------------------------------------------------------------
# Search and reading arithmetic
# ----------------------------------------------------------------------

def test_expected_search_truncates_and_saturates():
    assert cal.expected_search(3.5, 0) == 3
    assert cal.expected_search(-3.5, 0) == -3
    assert cal.expected_search(0.4, 0) == 0
    assert cal.expected_search(40.0, 0) == 31
    assert cal.expected_search(-40.0, 0) == -31


@pytest.mark.parametrize("value", [6.3, -6.3, 0.2, -0.7])
def test_expected_search_matches_dithered_searches(value):
    draw = random.Random(3)
    results = [search(lambda trim, swap: 1 if value - trim + draw.gauss(0, 0.3) > 0 else 0, 0)
               for _ in range(4000)]
    assert cal.expected_search(value, 0.3) == pytest.approx(np.mean([r[0] for r in results]), abs=0.03)
    assert cal.expected_count(value, 0.3) == pytest.approx(np.mean([counted(*r) for r in results]), abs=0.06)


def test_expected_count_is_twice_the_output_away_from_zero():
    assert cal.expected_count(6.3, 0) == 13
    assert cal.expected_count(-6.3, 0) == -13
    assert cal.expected_count(0.2, 0) == 1 and cal.expected_count(-0.2, 0) == -1
    assert cal.expected_count(40.0, 0) == 63


def test_predicted_readings_follow_the_part():
    model = nominal_model()
    part = mismatched_part()
    readings = all_readings(model, part)
    predicted = cal.predicted_readings(model, part)
    errors = [predicted[key] - readings[key] for key in readings]
    assert np.sqrt(np.mean(np.square(errors))) < cal.READING_SPREAD
    # a factor of two in the part's scale is far off
    doubled = cal.Part(part.currents, part.path, 2 * part.scale, part.offset)
    wrong = cal.predicted_readings(model, doubled)
    assert np.sqrt(np.mean([(wrong[key] - readings[key]) ** 2 for key in readings])) > 10 * cal.READING_SPREAD


def test_state_zero_reads_every_tap_at_code_zero():
    model = nominal_model()
    part = mismatched_part()
    predicted = cal.predicted_readings(model, part)
    assert len({predicted[(tap, 0)] for tap in range(5)}) == 1
    assert predicted[(2, STATES.index(16))] > 0 > predicted[(2, STATES.index(-16))]


# ----------------------------------------------------------------------
# Corrections
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def calibrated():
    """The part from its mean readings, rounded to the mean of REPEATS whole counts as the link gives them."""
    model = nominal_model()
    part = mismatched_part()
    readings = {key: round(value * REPEATS) / REPEATS for key, value in cal.predicted_readings(model, part).items()}
    found, rms = cal.calibrate(model, readings)
    return model, part, found, rms


def weight_errors(model, first, second):
    """Weight differences of two parts, each referred to its own mean full weight,
    because a scale common to every tap moves no notch."""
    def weights(part):
        corrected = cal.corrected_model(model, part)
        gains = np.array([[corrected.dc_tap_gain(k, c) for c in range(-31, 32)] for k in range(5)])
        return gains / np.mean(np.abs(gains[:, [0, -1]]))
    return (weights(first) - weights(second)).ravel()


def test_calibration_recovers_the_part(calibrated):
    model, part, found, rms = calibrated
    assert rms < 1
    assert found.scale == pytest.approx(part.scale, rel=0.02)
    after = np.sqrt(np.mean(weight_errors(model, found, part) ** 2))
    before = np.sqrt(np.mean(weight_errors(model, cal.nominal_part(model), part) ** 2))
    assert after < 0.004 and before > 2 * after


def test_calibrated_codes_deepen_the_part_notch(calibrated):
    model, part, found, _ = calibrated
    truth = cal.corrected_model(model, part)
    for target in (4e9, 5e9, 6e9):
        nominal_codes, _ = find_codes(model, target)
        codes, _ = find_codes(cal.corrected_model(model, found), target)
        assert depth_db(truth, nominal_codes, target) < 20
        assert depth_db(truth, codes, target) > 25


def test_codes_from_dithered_readings_deepen_the_notch():
    """The sequence as the link runs it: dithered readings, averaged, with the full-code states."""
    model = nominal_model()
    part = mismatched_part()
    found, _ = cal.calibrate(model, all_readings(model, part))
    truth = cal.corrected_model(model, part)
    for target in (4e9, 5e9, 6e9):
        codes, _ = find_codes(cal.corrected_model(model, found), target)
        assert depth_db(truth, codes, target) > 25


def test_reading_levels_from_operating_points():
    model = nominal_model()
    steps = [model.dc_tap_gain(k, 16) - model.dc_tap_gain(k, 0) for k in range(5)]
    wanted = [1.0, 1.05, 1.1, 1.16, 1.22]
    outputs = [0.003 + 0.06 * level * step for level, step in zip(wanted, steps)]
    assert fit_module.reading_levels(model, 0.06, 0.003, outputs) == pytest.approx(wanted)
    with pytest.raises(MeasureError):
        fit_module.reading_levels(model, 0.0, 0.003, outputs)
    with pytest.raises(MeasureError):
        fit_module.reading_levels(model, -0.06, 0.003, outputs)


def test_fit_without_reading_levels_fails():
    data = nominal_model().as_data()
    del data["reading_levels"]
    model = EqualizerModel.from_data(data)
    assert model.reading_levels is None
    with pytest.raises(MeasureError):
        cal.calibrate(model, all_readings(nominal_model(), mismatched_part()))


def test_a_fit_that_has_not_converged_within_its_evaluations_fails(monkeypatch):
    """The bound stops a fit that would run on, and says why, instead of returning its last step."""
    model = nominal_model()
    readings = cal.predicted_readings(model, mismatched_part())
    monkeypatch.setattr(cal, "FIT_EVALUATIONS", 2)
    with pytest.raises(MeasureError, match="did not converge within 2 evaluations"):
        cal.calibrate(model, readings)


def test_missing_reading_fails():
    readings = all_readings(nominal_model(), mismatched_part())
    del readings[(3, 7)]
    with pytest.raises(MeasureError):
        cal.calibrate(nominal_model(), readings)


# ----------------------------------------------------------------------
# Reading files and the code command
# ----------------------------------------------------------------------

@pytest.fixture
def fits(tmp_path, monkeypatch):
    monkeypatch.setattr(fit_module, "FITS", tmp_path)
    monkeypatch.setattr(code_command, "ROOT", tmp_path.parent)
    nominal_model().save(fit_module.stored_fit("typical", 27), corner="typical", temp=27.0)
    return tmp_path


def test_reading_file_round_trip(tmp_path):
    readings = {(tap, state): 10 * tap - state for tap in range(5) for state in range(len(STATES))}
    cal.write_readings(tmp_path / "part.txt", "typical", 27, readings)
    assert cal.read_readings(tmp_path / "part.txt") == ("typical", 27.0, readings)


def test_codes_from_a_calibration(fits, capsys):
    code_command.main(["5", "typical", "--calibration", str(CASES / "calibration_typical.txt")])
    out = capsys.readouterr().out
    assert "calibration: calibration_typical.txt" in out
    assert "codes (tap 0 to 4):" in out and "predicted notch at 5 GHz" in out


@pytest.mark.parametrize("name", [
    "calibration_missing_state.txt",
    "calibration_out_of_range.txt",
    "calibration_garbled.txt",
    "calibration_other_corner.txt",
    "calibration_other_temperature.txt",
    "calibration_duplicate.txt",
    "no_such_calibration.txt",
])
def test_bad_calibration_fails(fits, capsys, name):
    with pytest.raises(MeasureError):
        code_command.main(["5", "typical", "--calibration", str(CASES / name)])
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("target", ["3.9", "6.5"])
def test_calibration_with_a_target_outside_the_band_fails(fits, target):
    with pytest.raises(MeasureError):
        code_command.main([target, "typical", "--calibration", str(CASES / "calibration_typical.txt")])


def test_calibration_at_another_temperature_needs_that_fit(fits):
    with pytest.raises(MeasureError):
        code_command.main(["5", "typical", "--temp", "85", "--calibration",
                           str(CASES / "calibration_other_temperature.txt")])
    with pytest.raises(MeasureError):
        code_command.main(["5", "typical", "--temp", "hot"])
