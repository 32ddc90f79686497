# ----------------------------------------------------------------------
# calibration.py        Part's weight readings into model corrections
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import ndtr

from benches.calibration_reading import PAIRS, REPEATS, STATES
from benches.measure import MeasureError
from model.fit import BITS, FULL_CODE, STEP_SPAN, TAPS, Currents, EqualizerModel, dc_weight, response_from_dict

# A search counts at most 63 half steps, and a reading holds two phases of
# PAIRS pairs, each a difference of two searches.
COUNT_LIMIT = 2 * FULL_CODE + 1
READING_LIMIT = 2 * PAIRS * 2 * COUNT_LIMIT

# Dither at the comparator in trim steps: the output noise of about
# 485 uV rms (the architecture, section 11.5) over a 1.6 mV trim step. The
# comparator's own input noise is not in it.
NOISE_STEPS = 0.485 / 1.6

# spreads of the corrections, for the terms that hold unread directions;
# a reading is the mean of REPEATS readings of 4 PAIRS searches each
READING_SPREAD = math.sqrt(4 * PAIRS / REPEATS)
ZERO_SPREAD = 0.01
STEP_SPREAD = 0.05
STEP_FLOOR = 1e-3
PATH_SPREAD = 0.1
OFFSET_SPREAD = 10.0

# Every unit but the two standing ones is in one step of each sign, so the
# steps' span is fixed by the DAC and not by the readings, which see each
# bit only through its tap's path gain. Without it a path gain a few
# percent low and steps a few percent wide read alike at one bit and part
# by 10 % of full weight at full code, where the law is steepest.
SPAN_SPREAD = 1e-3

# The fit converged in 10 and 12 evaluations on two of the record's samples
# and in 78 on the synthetic part of tests/cases; one whose full-code
# readings clip did not in 100 (design notes 8.15, 8.16), at about 2 s an
# evaluation with its numerical Jacobian.
FIT_EVALUATIONS = 200


# ----------------------------------------------------------------------
# Reading file
# ----------------------------------------------------------------------

def read_readings(path):
    """A part's readings: (corner, temperature, {(tap, state): reading}).

    One row a tap and state: corner, temperature in C, tap 0 to 4, state
    0 to 10 and the reading, the mean of the REPEATS results of that tap
    and state. Blank lines and text after # are skipped.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise MeasureError("cannot read the calibration %s (%s)" % (path, err.strerror)) from None
    readings, corners, temps = {}, set(), set()
    for number, line in enumerate(lines, 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        where = "%s line %d" % (Path(path).name, number)
        if len(fields) != 5:
            raise MeasureError("%s: expected corner, temperature, tap, state and reading" % where)
        corner, temp, tap, state, value = fields
        try:
            temp = float(temp)
            tap, state, value = int(tap), int(state), float(value)
        except ValueError:
            raise MeasureError("%s: '%s' holds a value that is not a number" % (where, line.strip())) from None
        if not math.isfinite(temp):
            raise MeasureError("%s: the temperature is not a number" % where)
        if not math.isfinite(value):
            raise MeasureError("%s: the reading is not a number" % where)
        if not 0 <= tap < TAPS:
            raise MeasureError("%s: tap %d outside 0 to %d" % (where, tap, TAPS - 1))
        if not 0 <= state < len(STATES):
            raise MeasureError("%s: state %d outside 0 to %d" % (where, state, len(STATES) - 1))
        if abs(value) > READING_LIMIT:
            raise MeasureError("%s: reading %g outside -%d to %d" % (where, value, READING_LIMIT, READING_LIMIT))
        if (tap, state) in readings:
            raise MeasureError("%s: tap %d, state %d is read twice" % (where, tap, state))
        readings[(tap, state)] = value
        corners.add(corner)
        temps.add(temp)
    for tap in range(TAPS):
        for state in range(len(STATES)):
            if (tap, state) not in readings:
                raise MeasureError("%s lacks tap %d, state %d" % (Path(path).name, tap, state))
    if len(corners) != 1 or len(temps) != 1:
        raise MeasureError("%s mixes corners or temperatures" % Path(path).name)
    return corners.pop(), temps.pop(), readings


def write_readings(path, corner, temp, readings):
    lines = ["# corner  temp_c  tap  state  reading"]
    for tap in range(TAPS):
        for state in range(len(STATES)):
            lines.append("%-9s %6g  %3d  %5d  %10.4f" % (corner, temp, tap, state, readings[(tap, state)]))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Predicted readings
# ----------------------------------------------------------------------

def expected_search(value, noise=NOISE_STEPS):
    """Mean result of a search of an output of value trim steps, with Gaussian dither.

    A search truncates its magnitude and saturates at full code, so its
    result is the count of m in 1..31 below the output less the count
    above minus the output.
    """
    value = np.asarray(value, dtype=float)
    levels = np.arange(1, FULL_CODE + 1)
    if noise <= 0:
        return (np.sum(value[..., None] > levels, axis=-1)
                - np.sum(value[..., None] < -levels, axis=-1)).astype(float)
    upper = ndtr((value[..., None] - levels) / noise)
    lower = ndtr((-levels - value[..., None]) / noise)
    return np.sum(upper - lower, axis=-1)


def expected_count(value, noise=NOISE_STEPS):
    """Mean count of a search in half steps: twice its result plus the sign of its first decision."""
    value = np.asarray(value, dtype=float)
    if noise <= 0:
        sign = np.where(value > 0, 1.0, -1.0)
    else:
        sign = 2 * ndtr(value / noise) - 1
    return 2 * expected_search(value, noise) + sign


def levels(model):
    """Level of each tap point in a reading, against tap point 0, where the test DAC injects.

    The fit measures them on the nominal circuit's operating points; the
    line's AC fit at DC is 4 % a stage off them at typical.
    """
    if model.reading_levels is None:
        raise MeasureError("the fit holds no reading levels; run the notch bench at its corner again")
    return list(model.reading_levels)


class Part:
    """Corrections of the nominal model that describe one part.

    currents[k]: tap k's DAC. path[k]: its path gain against the nominal
    model. scale: trim steps of output for a unit of summed tap gain at the
    test code. offset: output offset in trim steps, comparator included.
    """

    def __init__(self, currents, path, scale, offset):
        self.currents = currents
        self.path = list(path)
        self.scale = float(scale)
        self.offset = float(offset)

    def vector(self):
        values = []
        for dac, path in zip(self.currents, self.path):
            values += [dac.zero] + dac.positive + dac.negative + [path]
        return np.array(values + [self.scale, self.offset])

    @classmethod
    def from_vector(cls, p):
        size = 2 + 2 * BITS
        currents, path = [], []
        for k in range(TAPS):
            block = p[k * size:(k + 1) * size]
            currents.append(Currents(block[0], block[1:1 + BITS], block[1 + BITS:1 + 2 * BITS]))
            path.append(block[-1])
        return cls(currents, path, p[-2], p[-1])


def tap_gain(model, part, tap, code):
    k_dc, shape = model.compression_dc[tap], model.shape[tap]
    return (model.dc_gain[tap] * part.path[tap] * dc_weight(part.currents[tap].fraction(code), k_dc, shape)
            + model.dc_feedthrough[tap])


def predicted_readings(model, part, noise=NOISE_STEPS, pairs=PAIRS):
    """Mean reading of every tap and state, keyed (tap, state)."""
    lam = levels(model)
    zero = sum(lam[j] * tap_gain(model, part, j, 0) for j in range(TAPS))
    out = {}
    for tap in range(TAPS):
        for state, code in enumerate(STATES):
            measure = part.scale * (zero + lam[tap] * (tap_gain(model, part, tap, code)
                                                       - tap_gain(model, part, tap, 0)))
            if code == 0:
                pair = expected_count(part.offset + measure, noise) - expected_count(part.offset - measure, noise)
                out[(tap, state)] = pairs * float(pair)
                continue
            reference = part.scale * zero
            pair = (expected_count(part.offset + measure, noise) - expected_count(part.offset - measure, noise)
                    - expected_count(part.offset + reference, noise)
                    + expected_count(part.offset - reference, noise))
            out[(tap, state)] = pairs * float(pair)
    return out


# ----------------------------------------------------------------------
# Fit of the corrections
# ----------------------------------------------------------------------

def nominal_part(model, readings=None, noise=NOISE_STEPS):
    """The nominal part, its scale taken from the readings of the largest bit if given."""
    part = Part([Currents.nominal() for _ in range(TAPS)], [1.0] * TAPS, 1.0, 0.0)
    if readings is None:
        return part
    lam = levels(model)
    big = STATES.index(16)
    estimates = []
    for tap in range(TAPS):
        step = lam[tap] * (tap_gain(model, part, tap, 16) - tap_gain(model, part, tap, 0))
        if step != 0:
            estimates.append(readings[(tap, big)] / (4 * PAIRS * step))
    if not estimates:
        raise MeasureError("the nominal model gives no reading at the largest bit")
    part.scale = float(np.median(estimates))
    return part


def calibrate(model, readings, noise=NOISE_STEPS):
    """The part whose predicted readings best match the given ones.

    The readings hold one difference per bit and sign for each tap, so
    the code-0 fractions, the path gains and the offset are held near
    nominal by their spreads, each tap's steps keep the DAC's span, and the
    scale is free. Returns the part and
    the rms of the readings' residues in counts.
    """
    for tap in range(TAPS):
        for state in range(len(STATES)):
            if (tap, state) not in readings:
                raise MeasureError("the readings lack tap %d, state %d" % (tap, state))
    start = nominal_part(model, readings, noise)
    if not start.scale > 0:
        raise MeasureError("the readings of the largest bit have the wrong sign")
    nominal = Currents.nominal()
    spreads = []
    for _ in range(TAPS):
        spreads += [ZERO_SPREAD]
        spreads += [STEP_SPREAD * abs(v) + STEP_FLOOR for v in nominal.positive + nominal.negative]
        spreads += [PATH_SPREAD]
    spreads = np.array(spreads)
    centre = Part([nominal] * TAPS, [1.0] * TAPS, 0.0, 0.0).vector()[:-2]
    keys = sorted(readings)
    measured = np.array([readings[key] for key in keys], dtype=float)

    def residues(p):
        part = Part.from_vector(p)
        predicted = predicted_readings(model, part, noise)
        spans = [sum(dac.positive) - sum(dac.negative) - STEP_SPAN for dac in part.currents]
        return np.r_[(np.array([predicted[key] for key in keys]) - measured) / READING_SPREAD,
                     (p[:-2] - centre) / spreads, p[-1] / OFFSET_SPREAD, np.array(spans) / SPAN_SPREAD]

    result = least_squares(residues, start.vector(), x_scale=np.r_[spreads, start.scale * 0.1, 1.0],
                           diff_step=1e-6, max_nfev=FIT_EVALUATIONS)
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise MeasureError("the calibration fit did not converge within %d evaluations "
                           "(a part whose full-code readings clip does not)" % FIT_EVALUATIONS)
    part = Part.from_vector(result.x)
    predicted = predicted_readings(model, part, noise)
    rms = math.sqrt(np.mean([(predicted[key] - readings[key]) ** 2 for key in keys]))
    return part, rms


def corrected_model(model, part):
    """The nominal model with the part's DAC currents and path gains."""
    data = model.as_data()
    data["currents"] = [dac.as_dict() for dac in part.currents]
    data["dc_gain"] = [g * p for g, p in zip(model.dc_gain, part.path)]
    data["gain"] = [scaled(response_from_dict(g), p) for g, p in zip(data["gain"], part.path)]
    return EqualizerModel.from_data(data)


def scaled(response, factor):
    data = response.as_dict()
    if "constant" in data:
        data["constant"] = [v * factor for v in data["constant"]]
    else:
        data["numerator"] = [v * factor for v in data["numerator"]]
    return data
