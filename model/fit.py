# ----------------------------------------------------------------------
# fit.py                Pole-zero fits of stages and taps
# ----------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

import numpy as np

from benches.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "build" / "model" / "fits"

TAPS = 5
FULL_CODE = 31

FIT_BAND = (100e6, 20e9)
ORDERS = ((0, 2), (1, 2), (1, 3), (2, 3), (2, 4), (3, 4))
FIT_TOLERANCE_DB = 0.05
COMPRESSION_ORDERS = ((0, 0), (1, 1), (2, 2))


# ----------------------------------------------------------------------
# Rational fit
# ----------------------------------------------------------------------

class Rational:
    """H(s) = N(s) / D(s) in normalised s = j f / scale, D monic at s^0."""

    def __init__(self, numerator, denominator, scale):
        self.numerator = np.asarray(numerator, dtype=float)
        self.denominator = np.asarray(denominator, dtype=float)
        self.scale = float(scale)

    def __call__(self, freq):
        s = 1j * np.asarray(freq, dtype=float) / self.scale
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)

    def poles(self):
        return np.roots(self.denominator[::-1]) * 2 * math.pi * self.scale

    def zeros(self):
        return np.roots(self.numerator[::-1]) * 2 * math.pi * self.scale

    def as_dict(self):
        return {"numerator": self.numerator.tolist(), "denominator": self.denominator.tolist(),
                "scale": self.scale}

    @classmethod
    def from_dict(cls, d):
        return cls(d["numerator"], d["denominator"], d["scale"])


def fit_rational(freq, response, zeros, poles, iterations=12, scale=10e9):
    """Sanathanan-Koerner least-squares fit of a rational function.

    The denominator's constant term is held at 1, so the fit is exact at
    DC in form. Unstable poles are reflected into the left half-plane.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size < zeros + poles + 2:
        raise MeasureError("too few points for the fit's order")
    s = 1j * freq / scale
    weight = np.ones_like(freq)
    denominator = np.r_[1.0, np.zeros(poles)]
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)]
        columns += [-response * s ** k for k in range(1, poles + 1)]
        a = np.column_stack(columns) / weight[:, None]
        b = response / weight
        a_real = np.vstack([a.real, a.imag])
        b_real = np.r_[b.real, b.imag]
        solution, *_ = np.linalg.lstsq(a_real, b_real, rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.r_[1.0, solution[zeros + 1:]]

        # stable poles only
        roots = np.roots(denominator[::-1])
        if np.any(roots.real > 0):
            roots = np.where(roots.real > 0, -roots.conj(), roots)
            monic = np.real(np.poly(roots))[::-1]
            denominator = monic / monic[0]
        weight = np.abs(np.polyval(denominator[::-1], s))
    return Rational(numerator, denominator, scale)


def fit_error_db(rational, freq, response):
    """Largest magnitude error of a fit over the given points, in dB."""
    model = rational(freq)
    return float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(response)))))


# ----------------------------------------------------------------------
# DAC currents and the weight law
# ----------------------------------------------------------------------
#
# A tap's DAC sinks I0 (1 + x) and I0 (1 - x) from the two control diodes.
# Each magnitude bit moves its own half cell, one for each sign, so x is
# the code-0 offset plus one step for every set bit of the code's sign,
# and the steps add in current. The quad's emitter degeneration splits the
# signal current by small-signal impedances, so the tap's gain follows
# x / (1 + K (1 - x^2)) with a K that moves with frequency (the tap's phase
# moving with its weight). Weights are normalised to that law at x = 31/32.

BITS = 5
FULL_FRACTION = FULL_CODE / 32.0

# Every unit but the two standing ones can move, so on a part whose units
# match, the positive steps less the negative ones add up to 62/32.
STEP_SPAN = 2 * FULL_FRACTION


def code_value(code):
    """Signed integer of a sign-magnitude code held as an int in -31..31."""
    if isinstance(code, bool) or int(code) != code:
        raise MeasureError("code %r is not an integer" % (code,))
    if not -FULL_CODE <= code <= FULL_CODE:
        raise MeasureError("code %d outside -31..31" % code)
    return int(code)


def code_bits(code):
    """Six bits, sign first, of a signed code."""
    code = code_value(code)
    magnitude = abs(code)
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def law(x, k):
    return x / (1 + k * (1 - x * x))


class Currents:
    """One tap's DAC as fractions of its current: code-0 offset and bit steps.

    positive[b] and negative[b] are the steps of bit b (weight 2^b) for each
    sign; the negative steps are negative numbers.
    """

    def __init__(self, zero, positive, negative):
        self.zero = float(zero)
        self.positive = [float(v) for v in positive]
        self.negative = [float(v) for v in negative]
        if len(self.positive) != BITS or len(self.negative) != BITS:
            raise MeasureError("a DAC needs five steps of each sign")
        values = [self.zero] + self.positive + self.negative
        if not all(math.isfinite(v) for v in values):
            raise MeasureError("a DAC current is not a number")

    @classmethod
    def nominal(cls):
        steps = [2 ** bit / 32.0 for bit in range(BITS)]
        return cls(0.0, steps, [-s for s in steps])

    def fraction(self, code):
        code = code_value(code)
        steps = self.positive if code > 0 else self.negative
        return self.zero + sum(steps[bit] for bit in range(BITS) if (abs(code) >> bit) & 1)

    def as_dict(self):
        return {"zero": self.zero, "positive": self.positive, "negative": self.negative}

    @classmethod
    def from_dict(cls, d):
        return cls(d["zero"], d["positive"], d["negative"])


def fraction(code):
    return code / 32.0


def dc_weight(x, k_dc, shape):
    """The law at DC with the tap's odd shape terms, normalised at x = 31/32."""
    def curve(value):
        return law(value, k_dc) + sum(c * value ** (3 + 2 * i) for i, c in enumerate(shape))
    return curve(x) / curve(FULL_FRACTION)


def weight_of(currents, k_dc, shape, code):
    return dc_weight(currents.fraction(code), k_dc, shape)


# ----------------------------------------------------------------------
# Current-domain fit of one tap
# ----------------------------------------------------------------------

# Code 0 and one bit alone of each sign, then codes that add bits. The
# law and its shape terms through these hold codes 8 to 30 of a tap within
# 1.2e-4 of full weight at typical, against 4e-3 for the law alone.
DC_STATES = (0, 1, 2, 4, 8, 16, -1, -2, -4, -8, -16, 24, 29, FULL_CODE, -FULL_CODE)
MIRROR_TOLERANCE = 1e-3
SHAPE_TERMS = 3


def dc_law(gain, feedthrough, k_dc, shape, currents, code):
    return gain * weight_of(currents, k_dc, shape, code) + feedthrough


def fit_law(gains, currents=None, mirror=True):
    """Gain, feedthrough, K and shape terms of one tap from its DC gains.

    gains: code -> small-signal DC gain with the other taps at code 0, for
    every code of DC_STATES. The DAC's currents are the design's unless
    given. With mirror, a nominal circuit's +31 and -31 must give opposite
    gains within MIRROR_TOLERANCE of full weight.

    Returns (gain, feedthrough, k_dc, shape, largest residue as a share of
    the full-code gain).
    """
    from scipy.optimize import least_squares

    currents = currents or Currents.nominal()
    missing = [c for c in DC_STATES if c not in gains]
    if missing:
        raise MeasureError("DC gains lack code %d" % missing[0])
    values = {c: float(gains[c]) for c in DC_STATES}
    if not all(math.isfinite(v) for v in values.values()):
        raise MeasureError("a DC gain is not a number")
    full = values[FULL_CODE] - values[0]
    if full == 0:
        raise MeasureError("full code gives no gain")
    if mirror and abs(values[-FULL_CODE] - values[0] + full) > MIRROR_TOLERANCE * abs(full):
        raise MeasureError("code -31 does not mirror +31: the tap is not symmetric")

    def residues(p):
        return np.array([(dc_law(p[0], p[1], p[2], p[3:], currents, c) - values[c]) / full
                         for c in DC_STATES])

    start = np.r_[full, values[0], 1.0, np.zeros(SHAPE_TERMS)]
    result = least_squares(residues, start, x_scale=np.r_[abs(full), abs(full), 1.0, [0.01] * SHAPE_TERMS],
                           xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError("the current-domain fit did not converge")
    gain, feedthrough, k_dc = result.x[:3]
    # A tap with little degeneration left (a starved bias) fits K near zero,
    # either side of it; the law has no pole for K above -1.
    if not -1 < k_dc < 20:
        raise MeasureError("the fitted compression K = %.3g is not physical" % k_dc)
    return gain, feedthrough, k_dc, list(result.x[3:]), float(np.max(np.abs(result.fun)))


# ----------------------------------------------------------------------
# Taps sharing the summing node
# ----------------------------------------------------------------------
#
# Every tap loads the summing node by an amount that grows with its |x|,
# so a tap's gain rises by about 0.3 % of itself when the other four go
# from code 0 to full code (typical). The rise is common to every tap, so
# it leaves a notch alone, but gains measured with all taps at one code
# must be referred back to the other taps at code 0. The summed output is
# taken as scaled by 1 / (1 + sum of psi(x)), psi(x) = loading |x|^3,
# which follows the rise at codes 16 and 31 within a fifth.

def loading_shape(x):
    return abs(x) ** 3


def load_factor(loading, fractions):
    return 1 / (1 + loading * sum(loading_shape(x) for x in fractions))


def fit_loading(same, mixed, mixed_codes, currents):
    """Loading from one operating point with mixed codes against the same codes everywhere.

    same[k][code]: gain of tap k with all taps at that code. mixed[k]: gain
    of tap k at mixed_codes. Taps at code 0 carry no gain and are skipped.
    """
    ratios, shapes = [], []
    for k, code in enumerate(mixed_codes):
        if code == 0:
            continue
        if same[k].get(code, 0) == 0:
            raise MeasureError("no gain of tap %d with every tap at code %d" % (k, code))
        # mixed / same = (1 + 5 s(x_k)) / (1 + sum over mixed)
        ratios.append(mixed[k] / same[k][code])
        shapes.append((TAPS * loading_shape(currents[k].fraction(code)),
                       sum(loading_shape(currents[j].fraction(c)) for j, c in enumerate(mixed_codes))))
    if not ratios:
        raise MeasureError("the mixed codes leave no tap to measure")
    # ratio (1 + a * sum_mixed) = 1 + a * own, linear in a
    a = np.array([own - ratio * total for ratio, (own, total) in zip(ratios, shapes)])
    b = np.array([ratio - 1 for ratio in ratios])
    loading = float(np.dot(a, b) / np.dot(a, a))
    if not math.isfinite(loading):
        raise MeasureError("the loading fit is not a number")
    return loading


def alone_gains(same, loading, currents):
    """Gains with the other taps at code 0, from gains with all taps at one code."""
    out = []
    for k in range(TAPS):
        table = {}
        for code, gain in same[k].items():
            x = currents[k].fraction(code)
            table[code] = gain * load_factor(loading, [x]) / load_factor(loading, [x] * TAPS)
        out.append(table)
    return out


def compression_response(freq, responses, currents, k_dc, shape, partial=16):
    """Gain and K at every frequency from AC runs at code 0, a partial code and full code.

    The partial code's response against full code's, with the DC weights
    taken off, gives K; the full code's response then gives the gain.
    """
    for code in (0, partial, FULL_CODE):
        if code not in responses:
            raise MeasureError("no AC response at code %d" % code)
    x_partial = currents.fraction(partial)
    x_full = currents.fraction(FULL_CODE)
    u_partial, u_full = 1 - x_partial ** 2, 1 - x_full ** 2
    u31 = 1 - FULL_FRACTION ** 2
    w_partial = dc_weight(x_partial, k_dc, shape)
    w_full = dc_weight(x_full, k_dc, shape)
    full = responses[FULL_CODE] - responses[0]
    if np.any(np.abs(full) == 0):
        raise MeasureError("full code gives no AC response")
    # (1 + K u_full) / (1 + K u_partial) = q
    q = ((responses[partial] - responses[0]) / full * w_full / w_partial
         * (1 + k_dc * u_full) / (1 + k_dc * u_partial))
    k = (q - 1) / (u_full - q * u_partial)
    correction = (1 + k_dc * u_full) / (1 + k * u_full) * (1 + k * u31) / (1 + k_dc * u31)
    return full / (w_full * correction), k


class Constant:
    """A response that is the same at every frequency."""

    def __init__(self, value):
        self.value = complex(value)

    def __call__(self, freq):
        return np.full(np.shape(freq), self.value, dtype=complex)

    def as_dict(self):
        return {"constant": [self.value.real, self.value.imag]}


def response_from_dict(d):
    if "constant" in d:
        return Constant(complex(*d["constant"]))
    return Rational.from_dict(d)


# ----------------------------------------------------------------------
# Composed equalizer model
# ----------------------------------------------------------------------

class EqualizerModel:
    """Sum over taps of tap-point response times the tap's response.

    stages[0] is the input buffer (input to tap 0) and stages[k] the delay
    stage from tap point k-1 to k, so tap point k is their product.
    gain[k]: tap k at x = 31/32 with its feedthrough removed.
    feedthrough[k]: tap k at x = 0. currents[k]: its DAC's Currents.
    compression[k]: K(f), compression_dc[k] K at DC and shape[k] the
    odd terms of the DC law. dc_gain[k] and dc_feedthrough[k] are the DC
    fit's gain and feedthrough, which the calibration's readings are
    predicted from. reading_levels[k], where the fit measured them, is tap
    point k's level for a DC step of the test DAC, against tap point 0.
    """

    def __init__(self, stages, gain, feedthrough, currents, compression, compression_dc, shape,
                 dc_gain, dc_feedthrough, reading_levels=None):
        if not (len(stages) == len(gain) == len(feedthrough) == len(currents) == len(compression)
                == len(compression_dc) == len(shape) == len(dc_gain) == len(dc_feedthrough) == TAPS):
            raise MeasureError("model needs five of everything")
        self.shape = [[float(c) for c in terms] for terms in shape]
        if any(len(terms) != SHAPE_TERMS for terms in self.shape):
            raise MeasureError("each tap needs %d shape terms" % SHAPE_TERMS)
        self.stages = stages
        self.gain = gain
        self.feedthrough = feedthrough
        self.currents = currents
        self.compression = compression
        self.compression_dc = [float(k) for k in compression_dc]
        self.dc_gain = [float(g) for g in dc_gain]
        self.dc_feedthrough = [float(f) for f in dc_feedthrough]
        if reading_levels is not None and len(reading_levels) != TAPS:
            raise MeasureError("model needs five reading levels")
        self.reading_levels = None if reading_levels is None else [float(v) for v in reading_levels]

    @property
    def weights(self):
        """Every code's DC weight, tap by tap."""
        return [{code: weight_of(self.currents[k], self.compression_dc[k], self.shape[k], code)
                 for code in range(-FULL_CODE, FULL_CODE + 1)} for k in range(TAPS)]

    def point(self, tap, freq):
        total = np.ones(np.shape(freq), dtype=complex)
        for stage in self.stages[:tap + 1]:
            total = total * stage(freq)
        return total

    def weight(self, tap, code):
        return weight_of(self.currents[tap], self.compression_dc[tap], self.shape[tap], code)

    def correction(self, tap, code, freq):
        """Shape of a code's response against its DC weight, one at DC."""
        k = self.compression[tap](freq)
        k_dc = self.compression_dc[tap]
        u = 1 - self.currents[tap].fraction(code) ** 2
        u31 = 1 - FULL_FRACTION ** 2
        return (1 + k_dc * u) / (1 + k * u) * (1 + k * u31) / (1 + k_dc * u31)

    def tap_response(self, tap, code, freq):
        return (self.weight(tap, code) * self.gain[tap](freq) * self.correction(tap, code, freq)
                + self.feedthrough[tap](freq))

    def dc_tap_gain(self, tap, code):
        """Small-signal DC gain of a tap at a code, from the DC fit."""
        return dc_law(self.dc_gain[tap], self.dc_feedthrough[tap], self.compression_dc[tap],
                      self.shape[tap], self.currents[tap], code)

    def response(self, codes, freq):
        if len(codes) != TAPS:
            raise MeasureError("five codes expected")
        freq = np.asarray(freq, dtype=float)
        total = np.zeros(freq.shape, dtype=complex)
        for tap, code in enumerate(codes):
            total += self.point(tap, freq) * self.tap_response(tap, code, freq)
        return total

    def as_data(self):
        return {
            "stages": [p.as_dict() for p in self.stages],
            "gain": [g.as_dict() for g in self.gain],
            "feedthrough": [f.as_dict() for f in self.feedthrough],
            "currents": [c.as_dict() for c in self.currents],
            "compression": [k.as_dict() for k in self.compression],
            "compression_dc": list(self.compression_dc),
            "shape": self.shape,
            "dc_gain": list(self.dc_gain),
            "dc_feedthrough": list(self.dc_feedthrough),
        } | ({} if self.reading_levels is None else {"reading_levels": list(self.reading_levels)})

    def save(self, path, **info):
        """Write the model as JSON, with any info (corner, temp) beside it.

        The file is written under another name and then renamed, so that
        two benches storing the same corner's fit never leave half a file.
        """
        data = self.as_data()
        if info:
            data["info"] = info
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name("%s.%d.part" % (path.name, os.getpid()))
        with open(partial, "w") as handle:
            json.dump(data, handle, indent=1)
        os.replace(partial, path)

    @classmethod
    def load(cls, path):
        """The model in a JSON file; a missing or garbled file fails."""
        try:
            with open(path) as handle:
                data = json.load(handle)
            return cls.from_data(data)
        except FileNotFoundError:
            raise MeasureError("no fitted model at %s" % path) from None
        except (ValueError, KeyError, TypeError, IndexError, AttributeError) as err:
            raise MeasureError("%s does not hold a fitted model (%s)" % (path, err)) from None

    @classmethod
    def from_data(cls, data):
        return cls([response_from_dict(p) for p in data["stages"]],
                   [response_from_dict(g) for g in data["gain"]],
                   [response_from_dict(f) for f in data["feedthrough"]],
                   [Currents.from_dict(c) for c in data["currents"]],
                   [response_from_dict(k) for k in data["compression"]],
                   data["compression_dc"], data["shape"], data["dc_gain"], data["dc_feedthrough"],
                   data.get("reading_levels"))


def stored_fit(corner, temp):
    """Where a bench stores the fit of a corner at a temperature."""
    return FITS / ("%s_%gC.json" % (corner, temp))


# ----------------------------------------------------------------------
# Model from block responses
# ----------------------------------------------------------------------

def best_fit(freq, response, orders=ORDERS):
    """Lowest order within FIT_TOLERANCE_DB over FIT_BAND, else the best found.

    Order (0, 0) is a real constant, because the Verilog-A model is a
    circuit in time and cannot carry a complex one.
    """
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    best = None
    for zeros, poles in orders:
        try:
            if zeros == poles == 0:
                rational = Constant(np.mean(response[band].real))
            else:
                rational = fit_rational(freq[band], response[band], zeros, poles)
        except (MeasureError, np.linalg.LinAlgError):
            continue
        error = fit_error_db(rational, freq[band], response[band])
        if best is None or error < best[1]:
            best = (rational, error)
        if error < FIT_TOLERANCE_DB:
            break
    if best is None:
        raise MeasureError("no rational fit converged")
    return best


def build_model(line_freq, points, tap_data, mirror=True):
    """Stages from the line run, each tap from its own tap-alone runs.

    tap_data[k]: (DC gains by code with the other taps at code 0,
    frequencies, AC responses by code). mirror: hold +31 and -31 to
    opposite gains, for a nominal circuit only. Returns the model, the
    largest fit error in dB (stages and full-code taps; the compression fit
    is judged by the model bench) and the largest DC residue of the
    current-domain fits as a share of full weight.
    """
    stages, errors = [], []
    previous = np.ones_like(points[0])
    for k in range(TAPS):
        rational, error = best_fit(line_freq, points[k] / previous)
        stages.append(rational)
        errors.append(error)
        previous = points[k]
    taps = {name: [] for name in ("gain", "feedthrough", "currents", "compression",
                                  "compression_dc", "shape", "dc_gain", "dc_feedthrough")}
    residues = []
    for k in range(TAPS):
        gains, freq, responses = tap_data[k]
        dac = Currents.nominal()
        a, f_dc, k_dc, shape, residue = fit_law(gains, dac, mirror)
        g_of_f, k_of_f = compression_response(freq, responses, dac, k_dc, shape)
        g, error_g = best_fit(freq, g_of_f)
        f, _ = best_fit(freq, responses[0])
        k_fit, _ = best_fit(freq, k_of_f, COMPRESSION_ORDERS)
        for name, value in (("gain", g), ("feedthrough", f), ("currents", dac), ("compression", k_fit),
                            ("compression_dc", k_dc), ("shape", shape), ("dc_gain", a),
                            ("dc_feedthrough", f_dc)):
            taps[name].append(value)
        residues.append(residue)
        errors.append(error_g)
    model = EqualizerModel(stages, **taps)
    return model, max(errors), max(residues)


# the largest bit, which a reading's level is measured at
READING_CODE = 16


def reading_levels(model, tap0, zero, outputs, code=READING_CODE):
    """Each tap point's level in a weight reading, against tap point 0.

    tap0 is tap point 0's DC level with the test DAC at plus its code, zero
    the core's output there with every tap at code 0, and outputs[k] the
    output with tap k alone at code. Each level is the output's step over
    the step that the DC fit gives for tap k at tap point 0's level.
    """
    if not tap0 > 0:
        raise MeasureError("the test DAC's step at tap point 0 is %g V, not positive" % tap0)
    out = []
    for k in range(TAPS):
        step = model.dc_tap_gain(k, code) - model.dc_tap_gain(k, 0)
        level = (outputs[k] - zero) / (tap0 * step) if step else math.nan
        if not (math.isfinite(level) and level > 0):
            raise MeasureError("tap %d's reading level is %g, not a positive number" % (k, level))
        out.append(float(level))
    return out


SPREAD_BAND = (300e6, 6e9)


def response_spread_db(model, points=58):
    """Largest dB departure of a tap's full-weight response from the five taps' median, up to 6 GHz."""
    freq = np.linspace(SPREAD_BAND[0], SPREAD_BAND[1], points)
    magnitudes = np.array([np.abs(model.tap_response(k, FULL_CODE, freq)) for k in range(TAPS)])
    middle = np.median(magnitudes, axis=0)
    if not (np.all(np.isfinite(magnitudes)) and np.all(magnitudes > 0)):
        raise MeasureError("a tap's full-weight response has no magnitude")
    return float(np.max(np.abs(20 * np.log10(magnitudes / middle))))


def gain_spread(model):
    """Largest departure of a tap's full-scale DC gain from the five taps' median."""
    gains = np.abs(np.array(model.dc_gain))
    middle = float(np.median(gains))
    if not middle > 0:
        raise MeasureError("the taps have no full-scale gain")
    return float(np.max(np.abs(gains / middle - 1)))
