# ----------------------------------------------------------------------
# codes.py              Tap codes for a notch from a stored fit
# ----------------------------------------------------------------------

import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches.measure import MeasureError
from model.fit import EqualizerModel, stored_fit
from model.search import BAND, REFERENCE, find_codes

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "equalizer.limits.toml"
RESPONSE_GHZ = (0.3, 1, 2, 3, 4, 4.5, 5, 5.5, 6, 8, 10)


def corner_temperature(corner, limits=LIMITS):
    """The temperature of a named corner in the specification's limits."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as err:
        raise MeasureError("cannot read the corners of %s (%s)" % (limits, err)) from None
    temps = {entry["name"]: float(entry["temp"]) for entry in corners}
    if corner not in temps:
        raise MeasureError("unknown corner '%s'; choose one of: %s" % (corner, " ".join(temps)))
    return temps[corner]


def target_hz(text):
    try:
        target = float(text) * 1e9
    except ValueError:
        raise MeasureError("TARGET_GHZ must be a number in GHz, not '%s'" % text) from None
    if not (math.isfinite(target) and BAND[0] <= target <= BAND[1]):
        raise MeasureError("target %s GHz lies outside 4 to 6 GHz" % text)
    return target


def report(model, codes, predicted, target):
    lines = ["codes (tap 0 to 4): %s" % " ".join("%d" % c for c in codes),
             "predicted notch at %.3g GHz: %.2f dB below %.0f MHz" % (target / 1e9, predicted, REFERENCE / 1e6),
             "predicted response:",
             "  f (GHz)   gain (dB)"]
    freq = np.array(RESPONSE_GHZ) * 1e9
    if target not in freq:
        freq = np.sort(np.r_[freq, target])
    for f, h in zip(freq, model.response(codes, freq)):
        lines.append("  %7.2f   %9.2f" % (f / 1e9, 20 * math.log10(max(abs(h), 1e-300))))
    return "\n".join(lines)


def options(arguments):
    """TARGET_GHZ CORNER, then --temp C and --calibration FILE, each optional."""
    usage = "usage: python3 -m model.codes TARGET_GHZ CORNER [--temp C] [--calibration FILE]"
    if len(arguments) < 2:
        raise MeasureError(usage)
    target, corner, rest = arguments[0], arguments[1], list(arguments[2:])
    chosen = {"--temp": "", "--calibration": ""}
    while rest:
        name = rest.pop(0)
        if name not in chosen or not rest:
            raise MeasureError(usage)
        chosen[name] = rest.pop(0)
    return target, corner, chosen["--temp"], chosen["--calibration"]


def main(arguments):
    text, corner, temp_text, calibration = options(arguments)
    target = target_hz(text)
    temp = corner_temperature(corner)
    if temp_text:
        try:
            temp = float(temp_text)
        except ValueError:
            raise MeasureError("TEMP must be a number in C, not '%s'" % temp_text) from None
    readings = None
    if calibration:
        from model.calibration import read_readings
        read_corner, read_temp, readings = read_readings(calibration)
        if (read_corner, read_temp) != (corner, temp):
            raise MeasureError("the calibration was taken at %s %g C, not at the fit's %s %g C"
                               % (read_corner, read_temp, corner, temp))
    path = stored_fit(corner, temp)
    if not path.is_file():
        raise MeasureError("no fit for %s at %g C in %s; run the notch bench at that corner first"
                           % (corner, temp, path.parent.relative_to(ROOT)))
    model = EqualizerModel.load(path)
    print("fit: %s" % path.relative_to(ROOT))
    if readings is not None:
        from model.calibration import calibrate, corrected_model
        part, rms = calibrate(model, readings)
        model = corrected_model(model, part)
        print("calibration: %s, readings matched to %.1f counts rms" % (Path(calibration).name, rms))
        print("path gains (tap 0 to 4): %s" % " ".join("%.4f" % p for p in part.path))
    codes, predicted = find_codes(model, target)
    print(report(model, codes, predicted, target))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as err:
        print("error: %s" % err, file=sys.stderr)
        sys.exit(2)
