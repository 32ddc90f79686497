# ----------------------------------------------------------------------
# headroom.py           Lowest and highest VCE of every npn
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from benches import deck
from model import ngspice
from model.fit import TAPS
from model.measure import MeasureError, vce_extremes
from model.netlist import npn_devices, read_subcircuits, safe_name, voltage

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "equalizer_core.sp"
LOAD = ROOT / "benches" / "limamp_load.sp"
CODES_CASE = ROOT / "tests" / "cases" / "notch_codes.txt"

UNIT = 100e-12
SETTLE = 0.5e-9
# PRBS7 start with a long run of ones added, 200 mVppd differential
PATTERN = "1111111100101011011100011000010111101110100100111011001101000111"

CORE_PORTS = ("in_p in_n out_p out_n iref pd " + " ".join(
    deck.code_ports(name) for name in deck.TAP_NAMES + ["t"]) + " swap strobe cmp_q vcc vdig 0").split()


def notch_codes():
    if not CODES_CASE.is_file():
        raise MeasureError("missing %s" % CODES_CASE)
    for line in CODES_CASE.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            codes = [int(x) for x in line.split()]
            if len(codes) != TAPS:
                raise MeasureError("%s: five codes expected" % CODES_CASE)
            return codes
    raise MeasureError("%s holds no codes" % CODES_CASE)


def pattern_source():
    edge = 20e-12
    points_p, points_n = [], []
    level = None
    for i, bit in enumerate(PATTERN):
        value = 0.05 if bit == "1" else -0.05
        t = SETTLE + i * UNIT
        if level is None:
            points_p.append((0.0, value))
        elif value != level:
            points_p.append((t, level))
            points_p.append((t + edge, value))
        level = value
    points_p.append((SETTLE + len(PATTERN) * UNIT, level))
    pwl_p = " ".join("%.4g %.4g" % point for point in points_p)
    pwl_n = " ".join("%.4g %.4g" % (t, -v) for t, v in points_p)
    return """
* driver, 50 ohm a side, 200 mVppd pattern at 10 Gb/s
vcm    cm    0 dc {vdd-0.3}
vsig_p src_p cm pwl(%s)
vsig_n src_n cm pwl(%s)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
""" % (pwl_p, pwl_n)


def devices(netlist):
    subcircuits = read_subcircuits([Path(netlist).read_text(), CORE.read_text()])
    ports = subcircuits["equalizer_core"][0]
    mapping = dict(zip(ports, CORE_PORTS))
    return npn_devices(subcircuits, "equalizer_core", mapping, "xcore.")


def run_case(folder, includes, found, name, codes):
    nodes = sorted({node for _, c, b, e in found for node in (c, b, e) if node != "0"})
    columns = ["n%d" % i for i in range(len(nodes))]
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    control += "save " + " ".join(voltage(node) for node in nodes) + "\n"
    control += "tran 5p %g\n" % (SETTLE + len(PATTERN) * UNIT)
    control += "".join("let %s = %s\n" % (col, voltage(node)) for col, node in zip(columns, nodes))
    control += "wrdata %s.dat %s\n" % (name, " ".join(columns))
    text = (deck.title("headroom " + name) + includes + deck.SUPPLIES + pattern_source()
            + deck.core(codes) + control + ".endc\n.end\n")
    ngspice.run(text, folder, name)
    table = ngspice.read_table(folder / ("%s.dat" % name), ["time"] + columns)
    keep = table["time"] >= SETTLE
    trace = {node: table[col][keep] for col, node in zip(columns, nodes)}
    zero = np.zeros(int(keep.sum()))
    vce = {}
    for path, c, b, e in found:
        vce[path] = trace.get(c, zero) - trace.get(e, zero)
    return vce_extremes(vce)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/headroom")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = ngspice.header_and_netlist()
    includes = deck.includes(header, netlist, CORE, LOAD)
    found = devices(netlist)
    if not found:
        raise MeasureError("no npn found in the core")
    print("npn_count = %d" % len(found))
    cases = {"plus31": [31] * TAPS, "minus31": [-31] * TAPS, "notch": notch_codes()}
    lowest, highest = (None, np.inf), (None, -np.inf)
    for name, codes in cases.items():
        (low_name, low), (high_name, high) = run_case(folder, includes, found, name, codes)
        print("vce_max_%s_v = %.4f" % (name, high))
        print("vce_min_%s_v = %.4f" % (name, low))
        print("# %s: highest %s, lowest %s" % (name, high_name, low_name))
        if high > highest[1]:
            highest = (high_name, high)
        if low < lowest[1]:
            lowest = (low_name, low)
    print("vce_max_v = %.4f" % highest[1])
    print("vce_min_v = %.4f" % lowest[1])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError) as err:
        print("headroom: %s" % err, file=sys.stderr)
        sys.exit(1)
