# ----------------------------------------------------------------------
# rows.py               Datasheet rows table from a sign-off run
# ----------------------------------------------------------------------
#
# Writes doc/rows.rst from the spec tables of a sign-off run:
#
#     python3 -m doc.rows BUILD_SIGNOFF_FOLDER COMMIT

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "rows.rst"
CONFIGS = ("equalizer", "delay_line")

EXTRACTED = "extracted line, other blocks schematic"
NETLIST = {
    "notch_typical":              EXTRACTED,
    "notch_corners":              EXTRACTED,
    "notch_rated_typical":        EXTRACTED,
    "notch_rated_corners":        EXTRACTED,
    "notch_model_va":             "Verilog-A model against the Python fit",
    "last_tap_bandwidth":         EXTRACTED,
    "last_tap_bandwidth_stretch": EXTRACTED,
    "feedthrough":                "schematic taps, DACs and summer",
    "offset_trimmed":             EXTRACTED,
    "offset_untrimmed":           EXTRACTED,
    "wake_time":                  EXTRACTED + ", logic RTL in co-simulation",
    "wake_final_offset":          EXTRACTED + ", logic RTL in co-simulation",
    "powerdown_current":          EXTRACTED + ", routed logic block",
    "powerdown_clock_low":        EXTRACTED + ", routed logic block",
    "powerdown_clock_high":       EXTRACTED + ", routed logic block",
    "active_power":               EXTRACTED + ", logic gates",
    "hbt_vce":                    EXTRACTED,
    "tap_cascode_margin":         EXTRACTED,
    "stage_phase_margin":         "schematic stages with the extracted wire loads",
    "stage_cm_loop":              "schematic stages with the extracted wire loads",
    "model_tap_error":            "Verilog-A model against the " + EXTRACTED,
    "logic_bench":                "RTL in Icarus",
    "logic_reset":                "RTL in Icarus",
    "logic_setup_slack":          "routed gate netlist",
    "logic_hold_slack":           "routed gate netlist",
    "logic_route":                "routed layout",
    "comparator_decisions":       "schematic comparator and bias",
    "calibration_reading_error":  EXTRACTED + ", logic timing",
    "tap_response_agreement":     "Python fit of the schematic taps",
    "line_step_overshoot":        "extracted line alone",
}


# Benches without corners run once, which the run's table files under
# typical; their rows say where they were judged instead. The slack rows'
# figures are in ns, which the rows themselves leave out.
WHERE = {
    "logic_bench":       "RTL, no corner",
    "logic_reset":       "RTL, no corner",
    "logic_setup_slack": "slow and fast Liberty",
    "logic_hold_slack":  "slow and fast Liberty",
    "logic_route":       "routed layout",
}
UNIT = {"logic_setup_slack": "ns", "logic_hold_slack": "ns"}

# A row with no limit has no worst side, and the run's table gives its
# first figure there; such a row is a magnitude, so its greatest figure
# over the row's corners and samples is shown instead, where values.csv
# places it.
NO_LIMIT = "no limit"


def read_table(path):
    """Rows of a signoff table.md by their about text, in order."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError("%s holds no rows" % path)
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError("%s: unread row %r" % (path, line))
        rows.append(dict(zip(header, cells)))
    return rows


def row_names():
    """Row names by their about text, from the configurations and limits."""
    names = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            names[spec["about"]] = spec["name"]
    return names


def greatest(folder, name, row):
    """The row with its greatest figure from values.csv, and where that was."""
    path = folder / "spec" / "values.csv"
    with open(path, newline="") as handle:
        values = [entry for entry in csv.DictReader(handle) if entry["row"] == name]
    if not values:
        raise ValueError("%s holds no figures of row %s" % (path, name))
    top = max(values, key=lambda entry: float(entry["value"]))
    if float(top["value"]) != float(row["Greatest"]):
        raise ValueError("%s: greatest figure of %s is %s, the table's %s"
                         % (path, name, top["value"], row["Greatest"]))
    return dict(row, Worst=row["Greatest"], Where=top["where"])


def config_rows(folder, names):
    rows = []
    for row in read_table(folder / "spec" / "table.md"):
        if row["Row"] not in names:
            raise ValueError("%s: no row is about %r" % (folder, row["Row"]))
        name = names[row["Row"]]
        if row["Limit"] == NO_LIMIT:
            row = greatest(folder, name, row)
        rows.append((name, row))
    return rows


def cell(text):
    return text if text else "-"


def render(rows, commit):
    out = [
        "..",
        "   Generated by doc/rows.py from the sign-off run of commit %s; do not edit." % commit,
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 36 12 13 13 16 10",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst",
        "     - Where",
        "     - Netlist",
        "     - Status",
    ]
    for name, row in rows:
        if name not in NETLIST:
            raise ValueError("no netlist given for row %s" % name)
        unit = row["Unit"] or UNIT.get(name, "")
        worst = row["Worst"] + (" " + unit if unit and row["Worst"] else "")
        limit = row["Limit"] + (" " + unit if unit and row["Limit"] != NO_LIMIT else "")
        status = row["Status"].replace(" on the schematic", "")
        out += ["   * - " + row["Row"], "     - " + limit, "     - " + cell(worst),
                "     - " + WHERE.get(name, cell(row["Where"])), "     - " + NETLIST[name], "     - " + status]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m doc.rows BUILD_SIGNOFF_FOLDER COMMIT")
    base = Path(argv[1])
    names = row_names()
    rows = []
    for config in CONFIGS:
        rows += config_rows(base / config, names)
    OUTPUT.write_text(render(rows, argv[2]))


if __name__ == "__main__":
    main(sys.argv)
