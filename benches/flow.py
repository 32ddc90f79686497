# ----------------------------------------------------------------------
# flow.py               Slack and routing figures from the logic's flow
# ----------------------------------------------------------------------
#
# Reads the reports that flow/run.sh leaves in build/flow, which make all
# runs before the sign-off, because the power-down bench needs the routed
# block too.

import json
import re
import sys
from pathlib import Path

from benches.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "equalizer_control" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# at least 5 % on every cell and net, early and late
EARLY_DERATE = 0.95
LATE_DERATE = 1.05

SECTION = re.compile(r"^corner (\S+) (\S+)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(-?\d+\.\d+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

def corner_slacks(text):
    """Worst setup and hold slack of each corner, from the corners report."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        header = SECTION.match(line)
        if header:
            section = header.groups()
            if section[1] not in CHECKS:
                raise MeasureError("line %d: unknown check %r" % (number, section[1]))
            if section in slacks:
                raise MeasureError("line %d: %s %s given twice" % (number, *section))
            slacks[section] = []
            continue
        row = GROUP_ROW.match(line)
        if row is None or section is None:
            raise MeasureError("line %d: unread line %r" % (number, line))
        slacks[section].append(float(row.group(2)))

    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            found = slacks.get((corner, check))
            if not found:
                raise MeasureError("no %s slack at the %s corner" % (check, corner))
            figures[corner, check] = min(found)
    return figures


def worst(figures, check):
    """The worse corner's slack for one check, with that corner's name."""
    corner = min(CORNERS, key=lambda name: figures[name, check])
    return figures[corner, check], corner


def check_derate(sdc):
    """Raise unless the flow's final constraints hold the 5 % derate."""
    early = re.findall(r"^set_timing_derate -early (\S+)$", sdc, re.MULTILINE)
    late = re.findall(r"^set_timing_derate -late (\S+)$", sdc, re.MULTILINE)
    if len(early) != 1 or len(late) != 1 or not NUMBER.match(early[0]) or not NUMBER.match(late[0]):
        raise MeasureError("the final SDC has no single early and late derate on cells and nets")
    if float(early[0]) > EARLY_DERATE or float(late[0]) < LATE_DERATE:
        raise MeasureError("derate of %s early and %s late is under 5 %%" % (early[0], late[0]))


def check_stock_metrics(figures, metrics):
    """Raise unless each corner's report agrees with the flow's own worst slack."""
    for check in CHECKS:
        key = "finish__timing__%s__ws" % check
        stock = metrics.get(key)
        if not isinstance(stock, (int, float)):
            raise MeasureError("the flow's metrics have no %s" % key)
        slack, corner = worst(figures, check)
        if abs(slack - stock) > 0.001:
            raise MeasureError("%s slack %.4f ns at %s, where the flow's own worst is %.4f ns"
                               % (check, slack, corner, stock))


def count_clock_gates(netlist):
    return len(re.findall(r"^\s*sg13g2_lgcp_1\s", netlist, re.MULTILINE))


# ----------------------------------------------------------------------
# Routing and area
# ----------------------------------------------------------------------

def route_violations(log, drc_report):
    """Violations left by the detailed router, agreed by its log and its report."""
    # the last pass counts, where an antenna repair routes again
    done = log.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise MeasureError("the router's log never completes detailed routing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log[:done], re.MULTILINE)
    if not counts:
        raise MeasureError("the router's log gives no count of violations")
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise MeasureError("the router counts %s violations and its report lists %d" % (counts[-1], listed))
    return listed


def design_figures(log):
    """Cells without fill, their area and the core's utilisation, from the final report's log."""
    area = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$", log, re.MULTILINE)
    if log.count("Cell type report:") != 1 or not area:
        raise MeasureError("the final report's log has no single cell type report and design area")
    counts = {}
    for line in log.split("Cell type report:")[1].splitlines()[1:]:
        row = re.match(r"^\s+(\S.*?)\s+(\d+)\s+\d+(\.\d+)?$", line)
        if row is None:
            break
        counts[row.group(1)] = int(row.group(2))
    if "Total" not in counts:
        raise MeasureError("the cell type report has no total")
    return counts["Total"] - counts.get("Fill cell", 0), float(area[-1][0]), float(area[-1][1])


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise MeasureError("%s is missing" % path.relative_to(ROOT))
    return path.read_text()


def main():
    if not WORK.is_dir():
        raise MeasureError("build/flow is missing (run make flow)")
    reports = WORK / "reports" / DESIGN
    results = WORK / "results" / DESIGN
    logs = WORK / "logs" / DESIGN

    check_derate(read(results / "6_final.sdc"))
    if count_clock_gates(read(results / "6_final.v")) != 1:
        raise MeasureError("the final netlist has not kept the kit's clock gate")
    figures = corner_slacks(read(reports / "6_finish_corners.rpt"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as err:
        raise MeasureError("6_report.json: %s" % err)
    check_stock_metrics(figures, metrics)
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    cells, area, utilisation = design_figures(read(logs / "6_report.log"))

    for check in CHECKS:
        for corner in CORNERS:
            print("%s_slack_%s_ns = %.4f" % (check, corner, figures[corner, check]))
    for check in CHECKS:
        slack, corner = worst(figures, check)
        print("# worst %s slack at %s" % (check, corner))
        print("%s_slack_ns = %.4f" % (check, slack))
    print("route_violations = %d" % violations)
    print("cells = %d" % cells)
    print("area_um2 = %.0f" % area)
    print("utilisation_pct = %.0f" % utilisation)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        print("flow: %s" % err, file=sys.stderr)
        sys.exit(1)
