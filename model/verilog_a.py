# ----------------------------------------------------------------------
# verilog_a.py          SPICE lines of the Verilog-A equalizer model
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from benches.measure import MeasureError
from model.fit import BITS, FULL_CODE, TAPS, Constant, Rational

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "equalizer.va"
OSDI = ROOT / "build" / "model" / "equalizer.osdi"

NAME = "equalizer_model"
STAGE_ORDER = 4
COMPRESSION_ORDER = 2

# The fit refers the input buffer to a source of 50 ohm a side, which sees
# half of its voltage across a 50 ohm termination a side.
SOURCE_OHMS = 50.0
TERMINATION_OHMS = 50.0

# The taps' fits hold the summer and the load, so this only scales the
# current between tap and summer.
SUM_OHMS = 50.0

IMAGINARY_TOLERANCE = 1e-9
SHAPE_NAMES = ("s3", "s5", "s7")


# ----------------------------------------------------------------------
# Filter coefficients
# ----------------------------------------------------------------------

def coefficients(response, order, gain=1.0):
    """Numerator and denominator (d0 = 1 left out) and scale of a fitted response.

    Both lists are padded to order + 1 and order terms. A constant has no
    poles, and it must be real to be built from a time-domain circuit.
    """
    if isinstance(response, Constant):
        if abs(response.value.imag) > IMAGINARY_TOLERANCE * max(abs(response.value), 1e-300):
            raise MeasureError("a complex constant cannot be built as a circuit in time")
        numerator, denominator, scale = [response.value.real], [1.0], 10e9
    elif isinstance(response, Rational):
        numerator = list(response.numerator)
        denominator = list(response.denominator)
        scale = response.scale
    else:
        raise MeasureError("the model holds a response of unknown kind")
    numerator = np.trim_zeros(np.asarray(numerator, dtype=float), "b")
    denominator = np.trim_zeros(np.asarray(denominator, dtype=float), "b")
    if not (np.all(np.isfinite(numerator)) and np.all(np.isfinite(denominator))
            and math.isfinite(scale) and scale > 0):
        raise MeasureError("the fit holds a value that is not a number")
    if denominator.size == 0 or abs(denominator[0] - 1) > 1e-12:
        raise MeasureError("the fit's denominator must be one at DC")
    poles = denominator.size - 1
    if poles > order:
        raise MeasureError("a fit of %d poles exceeds the model's %d" % (poles, order))
    if numerator.size - 1 > poles:
        raise MeasureError("a fit with more zeros than poles has no circuit")
    if poles and np.any(np.roots(denominator[::-1]).real >= 0):
        raise MeasureError("the fit has a pole that is not stable")
    numerator = np.r_[numerator * gain, np.zeros(order + 1 - numerator.size)]
    denominator = np.r_[denominator[1:], np.zeros(order + 1 - denominator.size)]
    return numerator.tolist(), denominator.tolist(), float(scale)


def filter_parameters(prefix, response, order, gain=1.0, scale_name=None):
    numerator, denominator, scale = coefficients(response, order, gain)
    values = {"%sn%d" % (prefix, k): v for k, v in enumerate(numerator)}
    values.update({"%sd%d" % (prefix, k + 1): v for k, v in enumerate(denominator)})
    values[scale_name or prefix + "scale"] = scale
    return values


def stage_parameters(model, stage):
    """Parameters of the buffer (stage 0) or a delay stage."""
    if stage == 0:
        values = filter_parameters("", model.stages[0], STAGE_ORDER,
                                   (SOURCE_OHMS + TERMINATION_OHMS) / TERMINATION_OHMS, "fscale")
        values["rterm"] = TERMINATION_OHMS
    else:
        values = filter_parameters("", model.stages[stage], STAGE_ORDER, scale_name="fscale")
    return values


def check_compression(tap, numerator, denominator, currents):
    """Poles of DK + u NK, the correction's denominator, stable at every code."""
    for code in range(-FULL_CODE, FULL_CODE + 1):
        u = 1 - currents.fraction(code) ** 2
        poly = np.r_[1.0, denominator] + u * np.asarray(numerator)
        poly = np.trim_zeros(poly, "b")
        if poly.size > 1 and np.any(np.roots(poly[::-1]).real >= 0):
            raise MeasureError("tap %d: the compression has an unstable pole at code %d" % (tap, code))


def tap_parameters(model, tap):
    """Parameters of one tap: full-code response, feedthrough, compression, DAC and law."""
    values = filter_parameters("g", model.gain[tap], STAGE_ORDER)
    values.update(filter_parameters("f", model.feedthrough[tap], STAGE_ORDER))
    numerator, denominator, scale = coefficients(model.compression[tap], COMPRESSION_ORDER)
    check_compression(tap, numerator, denominator, model.currents[tap])
    values.update({"kn%d" % k: v for k, v in enumerate(numerator)})
    values.update({"kd%d" % (k + 1): v for k, v in enumerate(denominator)})
    values["kscale"] = scale
    values["kdc"] = float(model.compression_dc[tap])
    values["rsum"] = SUM_OHMS
    currents = model.currents[tap]
    values["xz"] = currents.zero
    for bit in range(BITS):
        values["xp%d" % bit] = currents.positive[bit]
        values["xn%d" % bit] = currents.negative[bit]
    if len(model.shape[tap]) != len(SHAPE_NAMES):
        raise MeasureError("tap %d has %d shape terms, not %d" % (tap, len(model.shape[tap]), len(SHAPE_NAMES)))
    values.update(zip(SHAPE_NAMES, model.shape[tap]))
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError("tap %d: %s is not a number" % (tap, name))
    return values


# ----------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------

def card(name, module, values):
    lines = [".model %s %s" % (name, module)]
    lines += ["+ %s=%.15g" % (key, value) for key, value in values.items()]
    return "\n".join(lines) + "\n"


def subcircuit(model, name=NAME):
    """Model cards and a subcircuit NAME in_p in_n out_p out_n with code0..code4 parameters."""
    text = "* %s: Verilog-A equalizer model, written from its fit\n" % name
    for stage in range(TAPS):
        text += card("%s_stage%d" % (name, stage), "equalizer_stage", stage_parameters(model, stage))
    for tap in range(TAPS):
        text += card("%s_tap%d" % (name, tap), "equalizer_tap", tap_parameters(model, tap))
    text += card("%s_summer" % name, "equalizer_summer", {"rsum": SUM_OHMS})
    text += ".subckt %s in_p in_n out_p out_n %s\n" % (
        name, " ".join("code%d=0" % k for k in range(TAPS)))
    points = ["in"] + ["tap%d" % k for k in range(TAPS)]
    for stage in range(TAPS):
        text += "nstage%d %s_p %s_n %s_p %s_n %s_stage%d\n" % (
            stage, points[stage], points[stage], points[stage + 1], points[stage + 1], name, stage)
    for tap in range(TAPS):
        text += "ntap%d tap%d_p tap%d_n sum_p sum_n %s_tap%d code={code%d}\n" % (
            tap, tap, tap, name, tap, tap)
    text += "nsummer sum_p sum_n out_p out_n %s_summer\n" % name
    text += ".ends %s\n" % name
    return text


def instance(label, nodes, codes, name=NAME):
    """One instance of the subcircuit between (in_p, in_n, out_p, out_n) at five codes."""
    if len(nodes) != 4:
        raise MeasureError("the model has four nodes: in_p in_n out_p out_n")
    if len(codes) != TAPS:
        raise MeasureError("five codes expected")
    for code in codes:
        if int(code) != code or not -FULL_CODE <= code <= FULL_CODE:
            raise MeasureError("code %s outside -31..31" % code)
    return "x%s %s %s %s\n" % (label, " ".join(nodes), name,
                                " ".join("code%d=%d" % (k, c) for k, c in enumerate(codes)))


def netlist(model, codes, nodes, name=NAME, label="equalizer"):
    """The whole model between differential input and output nodes at five codes.

    nodes: (in_p, in_n, out_p, out_n). The input is terminated by 50 ohm a
    side and the output is a differential voltage about 0 V. ngspice must
    load OSDI (osdi in .spiceinit, or pre_osdi).
    """
    return subcircuit(model, name) + instance(label, nodes, codes, name)
