# ----------------------------------------------------------------------
# mismatch.py           Notch of mismatch samples, nominal and calibrated
# ----------------------------------------------------------------------

import csv
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import deck
from benches import ngspice
from benches.blocks import CORE, NO_DIRECT_ATTEMPT, diff, header_lines, logic_level, read_complex, wrdata
from benches.measure import MeasureError
from benches.notch import grid, label_of
from model.fit import EqualizerModel, stored_fit
from model.search import REFERENCE, find_codes

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "mismatch.csv"
TARGETS = (4e9, 5e9, 6e9)
COLUMNS = ("corner", "temp_c", "seed", "codes_from", "scored_at_c", "target_ghz", "codes", "notch_db", "note")

# the test DAC's code pins on the core, sign first
TEST_PORTS = "s_5 s_4 s_3 s_2 s_1 s_0"


# ----------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------

def has_test_dac(core=CORE):
    return TEST_PORTS in Path(core).read_text()


def notch_runs(folder, includes, plan):
    """Whole-circuit AC of the sample at each (name, target, codes), from one operating point each.

    Returns the notch depth in dB of each name.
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
            + deck.core(plan[0][2]) + NO_DIRECT_ATTEMPT + control + ".endc\n.end\n")
    ngspice.run(text, folder, "sample")
    depths = {}
    for name, target, _ in plan:
        freq, data = read_complex(folder / ("%s_sweep.dat" % name), ["h"])
        exact = {}
        for f, i in indices[name].items():
            if i >= freq.size or abs(freq[i] - f) > 1.0:
                raise MeasureError("AC grid of %s misses %g Hz" % (name, f))
            exact[f] = data["h"][i]
        depths[name] = float(20 * np.log10(abs(exact[REFERENCE]) / abs(exact[target])))
    return depths


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/mismatch")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if not (corner and temp):
        raise MeasureError("SIGNOFF_CORNER and SIGNOFF_TEMP must name the sample's corner")
    temp = float(temp)
    seed = os.environ.get("SIGNOFF_SEED", "")
    includes = header_lines(folder)
    nominal = EqualizerModel.load(stored_fit(corner, temp))

    plan = []
    for target in TARGETS:
        codes, _ = find_codes(nominal, target)
        plan.append(("nominal_%s" % label_of(target), target, codes))
    depths = notch_runs(folder, includes, plan)
    rows = []
    for name, target, codes in plan:
        print("notch_%s_db = %.3f" % (name, depths[name]))
        rows.append({"corner": corner, "temp_c": temp, "seed": seed, "codes_from": "nominal fit",
                     "scored_at_c": temp, "target_ghz": target / 1e9, "codes": " ".join(map(str, codes)),
                     "notch_db": round(depths[name], 3), "note": ""})
    print("notch_nominal_db = %.3f" % min(depths.values()))

    # the sample's readings from its operating points are still to be built
    if has_test_dac():
        note = "not run: the sample's readings from its operating points are not built yet"
    else:
        note = "not run: the core has no test DAC for the weight readings"
    print("calibration: %s" % note)
    for target in TARGETS:
        rows.append({"corner": corner, "temp_c": temp, "seed": seed, "codes_from": "calibration",
                     "scored_at_c": temp, "target_ghz": target / 1e9, "codes": "", "notch_db": "",
                     "note": note})
    (folder / "mismatch.json").write_text(json.dumps(rows, indent=1))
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


def record(files, output=RECORD):
    """Gather every sample's rows into the record, with the median and worst of each set."""
    name = commit()
    rows = []
    for path in files:
        try:
            rows += json.loads(Path(path).read_text())
        except (OSError, ValueError) as err:
            raise MeasureError("cannot read %s (%s)" % (path, err)) from None
    if not rows:
        raise MeasureError("no sample left a mismatch.json")
    summary = []
    groups = sorted({(r["corner"], r["temp_c"], r["codes_from"], r["scored_at_c"], r["target_ghz"]) for r in rows})
    for corner, temp, source, scored, target in groups:
        depths = [r["notch_db"] for r in rows if (r["corner"], r["temp_c"], r["codes_from"], r["scored_at_c"],
                                                  r["target_ghz"]) == (corner, temp, source, scored, target)
                  and r["notch_db"] != ""]
        count = sum(1 for r in rows if (r["corner"], r["temp_c"], r["codes_from"], r["target_ghz"])
                    == (corner, temp, source, target))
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
