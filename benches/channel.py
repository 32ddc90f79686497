# ----------------------------------------------------------------------
# channel.py            PRBS7 through fibre and equalizer model
# ----------------------------------------------------------------------
#
# Runs from the notch bench when NOTCH_SWEEP=channel (make channel), which
# hands it the corner's header and netlist for the block simulations of
# the fit. The transient itself holds only the bench's source, the fibre
# ladder and the Verilog-A model. `python3 -m benches.channel record`
# gathers the corners' results into doc/channel.csv.

import csv
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import eye, fibre, ngspice
from benches.blocks import fitted_model
from benches.measure import MeasureError
from model import verilog_a
from model.eye_search import SAMPLES_PER_BIT, find_codes

ROOT = Path(__file__).resolve().parent.parent
CSV = ROOT / "doc" / "channel.csv"
RESULT = "channel.json"

# 20 Gb/s: a bit spans about the line's four stages; its 10 GHz Nyquist
# frequency lies above the last tap's bandwidth at slow 85 C (datasheet,
# section 4.3)
BIT_RATE = 20e9
PERIOD = 1 / BIT_RATE
SIGMA = 30e-12
RISE = 0.25 * PERIOD
PINS_VPPD = 0.2
SOURCE_AMPLITUDE = PINS_VPPD      # differential, each side half of it

# The eye must stand clear of the output offset that the trim leaves,
# 2.1 mV at worst in sign-off, so the code search counts 2 mV less of it.
MARGIN = 2e-3

PATTERNS = 3
SETTLE_PATTERNS = 1
MOST_LATENCY = 1e-9
STEP = PERIOD / 64


# ----------------------------------------------------------------------
# Bench pieces
# ----------------------------------------------------------------------

def bits():
    return eye.prbs7()


def source_lines(pattern, amplitude=SOURCE_AMPLITUDE, repeats=PATTERNS, common="0"):
    """Differential PRBS source, 50 ohm a side, with linear edges of RISE.

    Each bit n holds from n PERIOD, its edge centred on that time. The
    model has no common mode, so the source sits at 0 V by default.
    """
    levels = np.tile(2.0 * np.asarray(pattern) - 1.0, repeats) * amplitude / 2
    points = [(0.0, levels[0])]
    for n in range(1, levels.size):
        if levels[n] != levels[n - 1]:
            edge = n * PERIOD
            points += [(edge - RISE / 2, levels[n - 1]), (edge + RISE / 2, levels[n])]
    points.append((levels.size * PERIOD, levels[-1]))

    def pwl(sign):
        pairs = ["%.6g %.6g" % (t, sign * v) for t, v in points]
        rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
        return "pwl(\n+ " + "\n+ ".join(rows) + ")"

    return ("\n* PRBS7 source, 50 ohm a side\n"
            "vcm    cm    0 dc %s\n"
            "vsig_p src_p cm %s\n"
            "vsig_n src_n cm %s\n"
            "rsrc_p src_p fibre_in_p 50\n"
            "rsrc_n src_n fibre_in_n 50\n") % (common, pwl(1), pwl(-1))


def fibre_lines(elements):
    return ("\n* multimode fibre, one ladder a side\n"
            + fibre.spice_lines(elements, "p", "fibre_in_p", "in_p")
            + fibre.spice_lines(elements, "n", "fibre_in_n", "in_n"))


def channel_response(elements):
    return lambda freq: fibre.ladder_response(freq, elements)


# ----------------------------------------------------------------------
# Eyes
# ----------------------------------------------------------------------

def eye_figures(result):
    return {"height_mv": result.height * 1e3, "width_ps": result.width * 1e12, "ratio": result.ratio}


def periodic_eye(wave):
    """Eye of one period of a waveform that repeats, as a record would give it."""
    time = np.arange(PATTERNS * wave.size) * PERIOD / SAMPLES_PER_BIT
    start = SETTLE_PATTERNS * wave.size * PERIOD / SAMPLES_PER_BIT
    return eye.measure(time, np.tile(wave, PATTERNS), bits(), PERIOD, start=start, most_latency=MOST_LATENCY)


def predicted(model, codes, elements, wave):
    """Eyes at the pins and the output from the Python model.

    The pins see half of the ladder's response, as the input's termination
    matches the ladder.
    """
    pattern = bits()
    freq = np.fft.rfftfreq(pattern.size * SAMPLES_PER_BIT, PERIOD / SAMPLES_PER_BIT)
    levels = np.repeat(2.0 * pattern - 1.0, SAMPLES_PER_BIT)
    spectrum = np.fft.rfft(levels) * np.sinc(freq * RISE) * SOURCE_AMPLITUDE
    pins = np.fft.irfft(spectrum * fibre.ladder_response(freq, elements) / 2, levels.size)
    return periodic_eye(pins), periodic_eye(wave)


def recorded(folder):
    """Eyes at the pins and the output from the transient's record."""
    table = ngspice.read_table(folder / "channel_tran.dat", ["time", "v_pins", "v_out"])
    start = SETTLE_PATTERNS * bits().size * PERIOD
    return tuple(eye.measure(table["time"], table[name], bits(), PERIOD, start=start,
                             most_latency=MOST_LATENCY) for name in ("v_pins", "v_out"))


# ----------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------

def transient_deck(model, codes, elements, osdi=None):
    osdi = Path(osdi or verilog_a.OSDI)
    if not osdi.is_file():
        raise ngspice.SimulationError("no compiled model at %s (make all builds it)" % osdi)
    stop = PATTERNS * bits().size * PERIOD
    return ("channel: PRBS7 through multimode fibre and the equalizer model\n"
            + verilog_a.netlist(model, codes, ("in_p", "in_n", "out_p", "out_n"))
            + source_lines(bits()) + fibre_lines(elements)
            + "\n.control\npre_osdi %s\nset wr_singlescale\nset wr_vecnames\n" % osdi
            + "save v(in_p) v(in_n) v(out_p) v(out_n)\n"
            + "tran %.6g %.6g 0 %.6g\n" % (STEP, stop, STEP)
            + "let v_pins = v(in_p)-v(in_n)\nlet v_out = v(out_p)-v(out_n)\n"
            + "wrdata channel_tran.dat v_pins v_out\n.endc\n.end\n")


# ----------------------------------------------------------------------
# Run at one corner
# ----------------------------------------------------------------------

def main(folder, includes):
    result = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
              "temp": os.environ.get("SIGNOFF_TEMP", "unknown"),
              "bit_rate": BIT_RATE, "sigma": SIGMA, "rise": RISE, "pins_vppd": PINS_VPPD,
              "margin": MARGIN}
    try:
        run(folder, includes, result)
    except Exception as err:
        # recorded whatever it was, and raised again for the bench to fail
        result["error"] = str(err).splitlines()[0] if str(err) else type(err).__name__
        raise
    finally:
        (folder / RESULT).write_text(json.dumps(result, indent=1))


def run(folder, includes, result):
    model, fit_error, _ = fitted_model(folder, includes, store=False)
    result["fit_error_db"] = fit_error
    print("fit_error_db = %.4f" % fit_error)

    elements = fibre.ladder(SIGMA)
    codes, score, wave = find_codes(model, channel_response(elements), bits(), PERIOD, RISE,
                                    SOURCE_AMPLITUDE, MARGIN)
    result["codes"] = [int(c) for c in codes]
    result["score"] = score
    print("codes = %s" % " ".join(map(str, codes)))
    for k, code in enumerate(codes):
        print("code_tap%d = %d" % (k, code))

    before, after = predicted(model, codes, elements, wave)
    result["model"] = {"before": eye_figures(before), "after": eye_figures(after)}
    report("model", before, after)

    ngspice.run(transient_deck(model, codes, elements), folder, "channel_tran")
    before, after = recorded(folder)
    result["transient"] = {"before": eye_figures(before), "after": eye_figures(after)}
    report("eye", before, after)


def report(prefix, before, after):
    for name, value in (("before", before), ("after", after)):
        print("%s_height_%s_mv = %.3f" % (prefix, name, value.height * 1e3))
        print("%s_width_%s_ps = %.2f" % (prefix, name, value.width * 1e12))
        print("%s_ratio_%s = %.4f" % (prefix, name, value.ratio))


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

COLUMNS = ["corner", "temp_c", "source", "codes", "before_height_mv", "before_width_ps", "before_ratio",
           "after_height_mv", "after_width_ps", "after_ratio", "status"]
SOURCES = (("transient", "ngspice, Verilog-A model"), ("model", "Python model"))


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        # the record itself is left out, as make channel rewrites it
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":!%s" % CSV.relative_to(ROOT)], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise MeasureError("the commit of the record can't be read") from None
    return head + (" with local changes" if dirty else "")


def rows_of(folder):
    path = Path(folder) / RESULT
    if not path.is_file():
        return [{"corner": str(folder), "status": "failed: no result in %s" % folder}]
    result = json.loads(path.read_text())
    rows = []
    for key, label in SOURCES:
        row = {"corner": result["corner"], "temp_c": result["temp"], "source": label,
               "codes": " ".join(map(str, result.get("codes", [])))}
        if key in result:
            for side in ("before", "after"):
                figures = result[key][side]
                row[side + "_height_mv"] = "%.2f" % figures["height_mv"]
                row[side + "_width_ps"] = "%.1f" % figures["width_ps"]
                row[side + "_ratio"] = "%.3f" % figures["ratio"] if math.isfinite(figures["ratio"]) else "closed"
            row["status"] = "ok"
        else:
            row["status"] = "failed: %s" % result.get("error", "no figures")
        rows.append(row)
    return rows


def record(folders, path=CSV):
    rows = [row for folder in folders for row in rows_of(folder)]
    elements = fibre.ladder(SIGMA)
    at_nyquist = abs(fibre.ladder_response(np.array([BIT_RATE / 2]), elements)[0])
    made_at = commit()
    with open(path, "w", newline="") as handle:
        handle.write("# generated by make channel (benches/channel.py) at commit %s\n" % made_at)
        handle.write("# PRBS7 at %g Gb/s, %g ps edges, %g mVppd at the pins; multimode fibre of %g ps rms "
                     "impulse response, fifth-order Bessel-Thomson ladder, %.3f at %g GHz\n"
                     % (BIT_RATE / 1e9, RISE * 1e12, PINS_VPPD * 1e3, SIGMA * 1e12, at_nyquist, BIT_RATE / 2e9))
        handle.write("# before: at the pins; after: at the output; height and width at the best phase and "
                     "slicer, a height of zero or less being a closed eye; ratio: height over the eye's level; "
                     "codes: eye search on the corner's own fit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print("channel: %s %s %s" % (row["corner"], row.get("source", ""), row["status"]), file=sys.stderr)
    return not failed


if __name__ == "__main__":
    if len(sys.argv) < 3 or sys.argv[1] != "record":
        raise SystemExit("usage: python3 -m benches.channel record RUN_FOLDER...")
    sys.exit(0 if record(sys.argv[2:]) else 1)
