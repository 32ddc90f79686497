# ----------------------------------------------------------------------
# mismatch_table.py     Datasheet tables of the mismatch record
# ----------------------------------------------------------------------
#
# Writes doc/mismatch_table.rst from doc/mismatch.csv, which make mismatch
# writes:
#
#     python3 -m doc.mismatch_table
#
# One table gives each sample's notch at 4, 5 and 6 GHz with each set of
# codes, the other the median and worst over the samples of each target
# and of each sample's worst target.

import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "mismatch.csv"
OUTPUT = ROOT / "doc" / "mismatch_table.rst"
TARGETS = (4.0, 5.0, 6.0)

# (codes_from, scored_at relative to the corner's own temperature), column title
SETS = (("nominal fit", None, "Nominal codes (dB)"),
        ("calibration", None, "Calibrated codes (dB)"),
        ("calibration at 27 C", -20.0, "27 C calibration at -20 C (dB)"),
        ("calibration at 27 C", 85.0, "27 C calibration at 85 C (dB)"))


def read(path=RECORD):
    """The record's header line and its sample rows (the median and worst rows are left out)."""
    try:
        text = path.read_text()
    except OSError as err:
        raise SystemExit("mismatch_table: cannot read %s (%s)" % (path, err))
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# Written by"):
        raise SystemExit("mismatch_table: %s has no header line" % path)
    rows = [r for r in csv.DictReader(lines[1:]) if r["seed"] not in ("median", "worst")]
    if not rows:
        raise SystemExit("mismatch_table: %s holds no sample" % path)
    return lines[0].lstrip("# ").strip(), rows


def depth(rows, corner, seed, source, scored, target):
    """The notch of one sample and target, a float, or None where the record has none."""
    for r in rows:
        if (r["corner"], r["seed"], r["codes_from"], float(r["scored_at_c"]), float(r["target_ghz"])) \
                == (corner, seed, source, scored, target):
            return float(r["notch_db"]) if r["notch_db"] else None
    return None


def scored_at(rows, corner, source, scored):
    if scored is not None:
        return scored
    temps = {float(r["temp_c"]) for r in rows if r["corner"] == corner}
    if len(temps) != 1:
        raise SystemExit("mismatch_table: corner %s has %d temperatures" % (corner, len(temps)))
    return temps.pop()


def cell(values):
    if all(v is None for v in values):
        return "not run"
    return " / ".join("not run" if v is None else "%.1f" % v for v in values)


def stats(values):
    values = [v for v in values if v is not None]
    if not values:
        return "none"
    return "%.1f / %.1f" % (float(np.median(values)), min(values))


def tables(header, rows):
    corners = sorted({(r["corner"], float(r["temp_c"])) for r in rows}, key=lambda c: (c[0] != "typical", c))
    out = [".. Written by python3 -m doc.mismatch_table from doc/mismatch.csv; do not edit.",
           "",
           "The notches of each sample at 4, 5 and 6 GHz are listed in the table below",
           "(doc/mismatch.csv, %s)." % header.replace("Written by ", "written by ", 1),
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "   :widths: 14 12 19 19 18 18",
           "",
           "   * - Corner",
           "     - Seed"] + ["     - %s" % title for _, _, title in SETS]
    summary = {}
    for corner, temp in corners:
        seeds = sorted({r["seed"] for r in rows if r["corner"] == corner})
        for seed in seeds:
            out += ["   * - %s %g C" % (corner, temp), "     - %s" % seed]
            for source, scored, _ in SETS:
                at = scored_at(rows, corner, source, scored)
                if not any(r["corner"] == corner and r["codes_from"] == source and float(r["scored_at_c"]) == at
                           for r in rows):
                    out.append("     -")
                    continue
                values = [depth(rows, corner, seed, source, at, t) for t in TARGETS]
                out.append("     - %s" % cell(values))
                entry = summary.setdefault((corner, temp, source, at), {"targets": [[] for _ in TARGETS],
                                                                       "worst": [], "count": 0})
                entry["count"] += 1
                for i, v in enumerate(values):
                    entry["targets"][i].append(v)
                entry["worst"].append(None if any(v is None for v in values) else min(values))
    out += ["", "Each cell gives the notch at 4, 5 and 6 GHz; a sample without a figure is not run, and",
            "doc/mismatch.csv gives its reason.", "",
            "The median and the worst over the samples are given in the table below, for each",
            "target and for each sample's worst target, with the number of samples that have a figure.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "   :widths: 16 26 12 12 12 12 10",
            "",
            "   * - Corner",
            "     - Codes",
            "     - 4 GHz (dB)",
            "     - 5 GHz (dB)",
            "     - 6 GHz (dB)",
            "     - Worst target (dB)",
            "     - Samples"]
    for (corner, temp, source, at), entry in summary.items():
        label = {"nominal fit": "nominal", "calibration": "calibrated"}.get(source, "27 C calibration at %g C" % at)
        counted = sum(1 for v in entry["worst"] if v is not None)
        out += ["   * - %s %g C" % (corner, temp), "     - %s, median / worst" % label]
        out += ["     - %s" % stats(values) for values in entry["targets"]]
        out += ["     - %s" % stats(entry["worst"]), "     - %d of %d" % (counted, entry["count"])]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m doc.mismatch_table")
    header, rows = read()
    OUTPUT.write_text(tables(header, rows))
    print("wrote %s" % OUTPUT.relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv)
