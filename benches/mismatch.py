# ----------------------------------------------------------------------
# mismatch.py           Notch of mismatch samples, nominal and calibrated
# ----------------------------------------------------------------------

import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import deck
from benches import ngspice
from benches.blocks import CORE, LOAD, NO_DIRECT_ATTEMPT, diff, header_lines, logic_level, read_complex, wrdata
from benches.calibration import (bitwise_transfer, check_transfer, input_noise, noise_deck, op_decide, run_sweep,
                                 sweep_deck)
from benches.calibration_reading import PAIRS, REPEATS, STATES, TAPS, phases, reading
from benches.measure import MeasureError
from benches.notch import grid, grid_points, label_of
from benches.trim_search import BITS, FULL_CODE
from model.calibration import calibrate, corrected_model, read_readings, write_readings
from model.fit import EqualizerModel, stored_fit
from model.search import REFERENCE, find_codes

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "mismatch.csv"
TARGETS = (4e9, 5e9, 6e9)
COLUMNS = ("corner", "temp_c", "seed", "codes_from", "scored_at_c", "target_ghz", "codes", "notch_db", "note")

# the test DAC's code pins on the core, sign first
TEST_PORTS = "s_5 s_4 s_3 s_2 s_1 s_0"

# A calibration at 27 C is also scored at the ends of the temperature
# range, with its corrections on the nominal fit at each.
CALIBRATION_TEMP = 27.0
OTHER_TEMPS = (-20.0, 85.0)

# The comparator's preamplifier inverts: pre_a falls when in_p rises
PREAMP = ("cmp", "v(xcore.xcmp.pre_a)-v(xcore.xcmp.pre_b)")
ZERO_CODES = (0,) * TAPS


# ----------------------------------------------------------------------
# Readings from operating points
# ----------------------------------------------------------------------

def reading_rows():
    """(tap codes, test code, trim code) of every operating point of the 55 readings, in sweep order.

    The trim DAC's one-bit codes come first, then each tap's states at plus
    and minus the test code, other taps at code 0.
    """
    rows = [(ZERO_CODES, 0, 0)]
    for bit in range(BITS):
        rows += [(ZERO_CODES, 0, 1 << bit), (ZERO_CODES, 0, -(1 << bit))]
    for tap in range(TAPS):
        for state in range(len(STATES)):
            for tap_code, test in phases(state):
                codes = list(ZERO_CODES)
                codes[tap] = tap_code
                for key in ((tuple(codes), test, 0), (tuple(codes), -test, 0)):
                    if key not in rows:
                        rows.append(key)
    return rows


def checked_table(points):
    """The table's untrimmed outputs, failing on a missing or non-finite row."""
    for row in reading_rows():
        if row not in points:
            raise MeasureError("no operating point at tap codes %s, test code %d, trim code %d" % row)
        if not np.isfinite(points[row]):
            raise MeasureError("operating point at tap codes %s, test code %d, trim code %d is not a number" % row)
    return points


def ruler(points):
    """The sample's own trim transfer over codes -31..31, from its one-bit codes."""
    zero = points[(ZERO_CODES, 0, 0)]
    bits = {}
    for bit in range(BITS):
        for code in (1 << bit, -(1 << bit)):
            bits[code] = zero - points[(ZERO_CODES, 0, code)]
    transfer = bitwise_transfer(bits)
    check_transfer(list(range(-FULL_CODE, FULL_CODE + 1)), transfer)
    return transfer


def tap_outputs(points, tap):
    """Untrimmed output of one tap's rows, keyed (tap code, test code)."""
    outputs = {}
    for (codes, test, trim_code), value in points.items():
        others = [c for k, c in enumerate(codes) if k != tap]
        if trim_code == 0 and not any(others):
            outputs[(codes[tap], test)] = value
    return outputs


def sample_readings(points, offset, sigma, seed, pairs=PAIRS, repeats=REPEATS):
    """The 55 readings of a sample, as the logic's sequence takes them on its operating points.

    offset is the comparator's input offset and sigma its rms noise, both
    in volts. The dither is drawn reading by reading, tap 0 state 0 first.
    Each reading is the mean of repeats readings of pairs pairs, as the
    link's software averages them; their sum is one reading of repeats
    times as many pairs, which is how it is taken here.
    """
    checked_table(points)
    if not (np.isfinite(offset) and np.isfinite(sigma) and sigma >= 0):
        raise MeasureError("comparator offset %g V or noise %g V is not usable" % (offset, sigma))
    transfer = ruler(points)
    generator = np.random.default_rng(seed)
    readings = {}
    for tap in range(TAPS):
        outputs = tap_outputs(points, tap)
        for state in range(len(STATES)):
            draws = generator.normal(0.0, sigma, 2 * 2 * pairs * repeats * (BITS + 1))
            total = reading(op_decide(outputs, transfer, draws, tap, offset), tap, state, pairs * repeats)
            readings[(tap, state)] = total / repeats
    return readings


def comparator_offset(outputs, preamp, gain):
    """The comparator's input offset, from its preamplifier's output at the quietest row.

    The latch's own offset, divided by the preamplifier's gain, is left out.
    """
    outputs, preamp = np.asarray(outputs, dtype=float), np.asarray(preamp, dtype=float)
    if outputs.shape != preamp.shape or not outputs.size:
        raise MeasureError("preamplifier column does not match the output column")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(preamp)) and np.isfinite(gain) and gain > 1):
        raise MeasureError("preamplifier output or gain is not usable")
    quiet = int(np.argmin(np.abs(outputs)))
    return float(-preamp[quiet] / gain - outputs[quiet])


def sample_table(folder, header, netlist):
    """Operating points of every reading row, and the comparator's offset and noise."""
    log = ngspice.run(noise_deck(header, netlist), folder, "noise")
    sigma = input_noise(log)
    gain = ngspice.figures(log)["gain"]

    rows = reading_rows()
    swept = {"c%d" % k: [codes[k] for codes, _, _ in rows] for k in range(TAPS)}
    swept["s"] = [test for _, test, _ in rows]
    swept["t"] = [trim_code for _, _, trim_code in rows]
    text = sweep_deck(header, netlist, CORE, swept, len(rows), probes=(PREAMP,))
    table = run_sweep(folder, text, len(rows), columns=("out", "cmp"))
    points = {row: float(out) for row, out in zip(rows, table["out"])}
    return points, comparator_offset(table["out"], table["cmp"], gain), sigma


def header_at(folder, header, temp):
    """A copy of the sample's header at another temperature, its mismatch seed unchanged."""
    text, count = re.subn(r"^\.temp\s+\S+\s*$", ".temp %g" % temp, Path(header).read_text(), flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("the sample's header holds %d .temp lines, not one" % count)
    path = folder / ("header_%gC.spice" % temp)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------

def has_test_dac(core=CORE):
    return TEST_PORTS in Path(core).read_text()


def notch_deck(includes, plan, direct=False):
    """Whole-circuit AC deck of every (name, target, codes) of plan, in one run, and each name's grid indices.

    direct lets ngspice try Newton directly before gmin stepping.
    """
    vdig = logic_level()
    control = ".control\nset wr_singlescale\nset wr_vecnames\nsave v(out_p) v(out_n)\n"
    indices = {}
    for name, target, codes in plan:
        for prefix, code in zip(deck.TAP_NAMES, codes):
            control += deck.alter_code(prefix, code, vdig)
        start, step, points, indices[name] = grid(target)
        control += "ac lin %d %.9g %.9g\n" % (points, start, start + (points - 1) * step)
        control += wrdata("%s_sweep.dat" % name, [("h", diff("out"))])[0]
    text = (deck.title("mismatch sample whole circuit") + includes + deck.SUPPLIES + deck.driver()
            + deck.core(plan[0][2]) + ("" if direct else NO_DIRECT_ATTEMPT) + control + ".endc\n.end\n")
    return text, indices


def depth_of(folder, name, target, indices):
    freq, data = read_complex(folder / ("%s_sweep.dat" % name), ["h"])
    exact = grid_points(freq, data["h"], indices, name)
    return float(20 * np.log10(abs(exact[REFERENCE]) / abs(exact[target])))


def notch_runs(folder, includes, plan):
    """Whole-circuit AC of the sample at each (name, target, codes), from one operating point each.

    Returns the notch depth in dB of each name, None where it could not be
    simulated, and the reason of each None. When the run of every code set
    stops, each set runs in a deck of its own, and again with Newton tried
    directly if that stops too.
    """
    text, indices = notch_deck(includes, plan)
    try:
        ngspice.run(text, folder, "sample")
        return {name: depth_of(folder, name, target, indices[name]) for name, target, _ in plan}, {}
    except ngspice.SimulationError as err:
        print("whole-circuit run stopped (%s); each code set runs alone" % str(err).splitlines()[0])
    depths, failures = {}, {}
    for name, target, codes in plan:
        depths[name] = None
        for label, direct in (("alone", False), ("alone_direct", True)):
            text, indices = notch_deck(includes, [(name, target, codes)], direct)
            try:
                ngspice.run(text, folder, "%s_%s" % (name, label))
                depths[name] = depth_of(folder, name, target, indices[name])
                failures.pop(name, None)
                break
            except ngspice.SimulationError as err:
                failures[name] = str(err).splitlines()[0]
    return depths, failures


def figure(value):
    return "not run" if value is None else "%.3f" % value


def worst(depths, names):
    values = [depths[name] for name in names]
    return None if any(v is None for v in values) else min(values)


def temp_label(temp):
    return ("minus%g" % -temp if temp < 0 else "%g" % temp) + "c"


def calibrated_codes(model, part):
    corrected = corrected_model(model, part)
    return {target: find_codes(corrected, target)[0] for target in TARGETS}


def sample_row(corner, temp, seed, source, scored, target, codes, depth, note=""):
    return {"corner": corner, "temp_c": temp, "seed": seed, "codes_from": source, "scored_at_c": scored,
            "target_ghz": target / 1e9, "codes": " ".join(map(str, codes)) if codes else "",
            "notch_db": "" if depth is None else round(depth, 3), "note": note}


STOPPED = "not run: the sample stopped before this was scored (its time limit or a crash; see its command.log)"


def planned_rows(corner, temp, seed, note=STOPPED):
    """Every row that a sample gives, each not run with note until it is scored."""
    rows = [sample_row(corner, temp, seed, source, temp, t, None, None, note)
            for source in ("nominal fit", "calibration") for t in TARGETS]
    if temp == CALIBRATION_TEMP:
        rows += [sample_row(corner, temp, seed, "calibration at %g C" % temp, other, t, None, None, note)
                 for other in OTHER_TEMPS for t in TARGETS]
    return rows


class SampleRecord:
    """A sample's rows in its mismatch.json, written again as each stage is scored.

    A sample stopped by its time limit keeps what it scored, and the rest
    of its rows say that it stopped.
    """

    def __init__(self, folder, corner, temp, seed):
        self.path = folder / "mismatch.json"
        self.rows = planned_rows(corner, temp, seed)
        self.write()

    def put(self, rows):
        for row in rows:
            key = (row["codes_from"], row["scored_at_c"], row["target_ghz"])
            index = next(i for i, r in enumerate(self.rows)
                         if (r["codes_from"], r["scored_at_c"], r["target_ghz"]) == key)
            self.rows[index] = row
        self.write()

    def write(self):
        self.path.write_text(json.dumps(self.rows, indent=1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/mismatch")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if not (corner and temp):
        raise MeasureError("SIGNOFF_CORNER and SIGNOFF_TEMP must name the sample's corner")
    temp = float(temp)
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise MeasureError("SIGNOFF_SEED must be the sample's seed, not '%s'" % seed)
    header, netlist = ngspice.header_and_netlist()
    includes = header_lines(folder)
    nominal = EqualizerModel.load(stored_fit(corner, temp))
    saved = SampleRecord(folder, corner, temp, seed)

    # calibration from the sample's operating points
    part, note = None, ""
    if not has_test_dac():
        note = "not run: the core has no test DAC for the weight readings"
    else:
        try:
            points, offset, sigma = sample_table(folder, header, netlist)
            (folder / "points.json").write_text(json.dumps(
                {"offset": offset, "sigma": sigma,
                 "points": [[list(codes), test, trim, value] for (codes, test, trim), value in points.items()]}))
            write_readings(folder / "readings.txt", corner, temp,
                           sample_readings(points, offset, sigma, int(seed)))
            read_corner, read_temp, readings = read_readings(folder / "readings.txt")
            part, rms = calibrate(nominal, readings)
            print("comparator_offset_mv = %.4f" % (offset * 1e3))
            print("comparator_noise_uv = %.1f" % (sigma * 1e6))
            print("readings_rms_counts = %.2f" % rms)
            print("path gains (tap 0 to 4): %s" % " ".join("%.4f" % p for p in part.path))
        except (MeasureError, ngspice.SimulationError) as err:
            note = "not run: %s" % err

    # whole-circuit AC at the temperature of use
    plan = []
    for target in TARGETS:
        plan.append(("nominal_%s" % label_of(target), target, find_codes(nominal, target)[0]))
    if part is not None:
        codes = calibrated_codes(nominal, part)
        for target in TARGETS:
            plan.append(("calibrated_%s" % label_of(target), target, codes[target]))
    depths, failures = notch_runs(folder, includes, plan)
    rows = []
    for name, target, codes in plan:
        print("notch_%s_db = %s" % (name, figure(depths[name])))
        source = "nominal fit" if name.startswith("nominal") else "calibration"
        rows.append(sample_row(corner, temp, seed, source, temp, target, codes, depths[name],
                               "not run: %s" % failures[name] if name in failures else ""))
    print("notch_nominal_db = %s" % figure(worst(depths, [name for name, _, _ in plan[:len(TARGETS)]])))
    if part is None:
        print("calibration: %s" % note)
        rows += [sample_row(corner, temp, seed, "calibration", temp, t, None, None, note) for t in TARGETS]
    else:
        print("notch_calibrated_db = %s" % figure(worst(depths, [name for name, _, _ in plan[len(TARGETS):]])))
    saved.put(rows)

    # a 27 C calibration at the ends of the range
    complete = part is not None and not failures
    if temp == CALIBRATION_TEMP:
        for other in OTHER_TEMPS:
            source = "calibration at %g C" % temp
            try:
                if part is None:
                    raise MeasureError(note[len("not run: "):])
                path = stored_fit(corner, other)
                if not path.is_file():
                    raise MeasureError("no nominal fit for %s at %g C (notch bench at that temperature)"
                                       % (corner, other))
                codes = calibrated_codes(EqualizerModel.load(path), part)
                moved = deck.includes(header_at(folder, header, other), netlist, CORE, LOAD)
                plan = [("calibrated_%s_at_%s" % (label_of(t), temp_label(other)), t, codes[t]) for t in TARGETS]
                depths, failures = notch_runs(folder, moved, plan)
            except (MeasureError, ngspice.SimulationError) as err:
                complete = False
                print("calibration at %g C scored at %g C: not run: %s" % (temp, other, err))
                failed = [sample_row(corner, temp, seed, source, other, t, None, None, "not run: %s" % err)
                          for t in TARGETS]
                rows += failed
                saved.put(failed)
                continue
            complete = complete and not failures
            scored = []
            for name, target, codes in plan:
                print("notch_%s_db = %s" % (name, figure(depths[name])))
                scored.append(sample_row(corner, temp, seed, source, other, target, codes, depths[name],
                                         "not run: %s" % failures[name] if name in failures else ""))
            rows += scored
            saved.put(scored)

    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print("cpu_minutes = %.2f" % (used / 60))
    if len(rows) != len(saved.rows):
        raise MeasureError("the sample scored %d rows of the %d planned" % (len(rows), len(saved.rows)))
    if not complete:
        sys.exit(1)


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise MeasureError("cannot read the commit of the record") from None
    return head + ("+local changes" if dirty else "")


def median(values):
    return float(np.median(values)) if values else math.nan


SAMPLE_FOLDER = re.compile(r"^(\w+)_temp_(-?[0-9.]+)_sample_(\d+)$")
LEFT_NOTHING = "not run: the sample left no mismatch.json (it stopped before its first row; see its command.log)"


def sample_rows(path):
    """The rows of a sample's mismatch.json, or of its run folder.

    A folder without mismatch.json gives every planned row as not run, so
    that a sample that stopped early stays in the record.
    """
    path = Path(path)
    if path.is_dir():
        match = SAMPLE_FOLDER.match(path.name)
        if not match:
            raise MeasureError("%s is not a sample's run folder (CORNER_temp_T_sample_SEED)" % path)
        if not (path / "mismatch.json").is_file():
            return planned_rows(match.group(1), float(match.group(2)), match.group(3), LEFT_NOTHING)
        path = path / "mismatch.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise MeasureError("cannot read %s (%s)" % (path, err)) from None


def record(paths, output=RECORD):
    """Gather every sample's rows into the record, with the median and worst of each set.

    paths are the samples' run folders or their mismatch.json files.
    """
    name = commit()
    rows = []
    for path in paths:
        rows += sample_rows(path)
    if not rows:
        raise MeasureError("no sample left a mismatch.json")
    summary = []
    groups = sorted({(r["corner"], r["temp_c"], r["codes_from"], r["scored_at_c"], r["target_ghz"]) for r in rows})
    for corner, temp, source, scored, target in groups:
        depths = [r["notch_db"] for r in rows if (r["corner"], r["temp_c"], r["codes_from"], r["scored_at_c"],
                                                  r["target_ghz"]) == (corner, temp, source, scored, target)
                  and r["notch_db"] != ""]
        count = sum(1 for r in rows if (r["corner"], r["temp_c"], r["codes_from"], r["scored_at_c"], r["target_ghz"])
                    == (corner, temp, source, scored, target))
        for label, value in (("median", median(depths)), ("worst", min(depths) if depths else math.nan)):
            summary.append({"corner": corner, "temp_c": temp, "seed": label, "codes_from": source,
                            "scored_at_c": scored, "target_ghz": target, "codes": "",
                            "notch_db": "" if math.isnan(value) else round(value, 3),
                            "note": "%d of %d samples" % (len(depths), count)})
    with open(output, "w", newline="") as handle:
        handle.write("# Written by python3 -m benches.mismatch record (make mismatch) at commit %s\n" % name)
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in sorted(rows, key=lambda r: (r["corner"], r["codes_from"], r["target_ghz"], str(r["seed"]))):
            writer.writerow(row)
        for row in summary:
            writer.writerow(row)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["record"]:
            record(sys.argv[2:])
        else:
            main()
    except (MeasureError, ngspice.SimulationError) as err:
        print("mismatch: %s" % err, file=sys.stderr)
        sys.exit(1)
