# ----------------------------------------------------------------------
# headroom.py           Lowest and highest VCE of every npn
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from benches import deck
from benches import ngspice
from model.fit import TAPS
from benches.measure import MeasureError, saturation_margin, vce_extremes, worst
from benches.netlist import npn_devices, read_subcircuits, voltage

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "equalizer_core.sp"
LOAD = ROOT / "benches" / "limamp_load.sp"
CODES_CASE = ROOT / "tests" / "cases" / "notch_codes.txt"

UNIT = 100e-12
SETTLE = 0.5e-9
# PRBS7 start with a long run of ones added
PATTERN = "1111111100101011011100011000010111101110100100111011001101000111"

# The rated 200 mVppd is the amplitude at the pins, +-50 mV a side. Each
# source drives its pin through 50 ohm into its 50 ohm half of the
# termination, so its open-circuit swing is twice the pin's.
SOURCE_OHMS = 50.0
TERMINATION_OHMS = 50.0
PIN_SWING = 0.05
SOURCE_SWING = PIN_SWING * (SOURCE_OHMS + TERMINATION_OHMS) / TERMINATION_OHMS

# level-shift cascodes of every tap
TAP_CELL = "gilbert_tap"
CASCODES = ("xmcasc_p", "xmcasc_n")
MOS_DEVICE = "nsg13_hv_nmos"

CORE_PORTS = ("in_p in_n out_p out_n iref pd " + " ".join(
    deck.code_ports(name) for name in deck.CODE_BUSES) + " swap strobe cmp_q vcc vdig 0").split()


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
        value = SOURCE_SWING if bit == "1" else -SOURCE_SWING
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
* driver, 50 ohm a side, 200 mVppd at the pins, 10 Gb/s
vcm    cm    0 dc {vdd-0.3}
vsig_p src_p cm pwl(%s)
vsig_n src_n cm pwl(%s)
rsrc_p src_p in_p %g
rsrc_n src_n in_n %g
""" % (pwl_p, pwl_n, SOURCE_OHMS, SOURCE_OHMS)


def devices(netlist):
    subcircuits = read_subcircuits([Path(netlist).read_text(), CORE.read_text()])
    ports = subcircuits["equalizer_core"][0]
    mapping = dict(zip(ports, CORE_PORTS))
    return npn_devices(subcircuits, "equalizer_core", mapping, "xcore.")


def cascodes(netlist):
    """Instance paths of the level-shift cascodes of every tap in the core."""
    subcircuits = read_subcircuits([Path(netlist).read_text(), CORE.read_text()])
    if TAP_CELL not in subcircuits:
        raise MeasureError("no subcircuit %s" % TAP_CELL)
    inside = [words[0] for words in subcircuits[TAP_CELL][1] if words[0] in CASCODES]
    if sorted(inside) != sorted(CASCODES):
        raise MeasureError("%s lacks its cascodes %s" % (TAP_CELL, " ".join(CASCODES)))

    def walk(cell, prefix):
        found = []
        for words in subcircuits[cell][1]:
            name, model = words[0], words[-1]
            if model == TAP_CELL:
                found += [prefix + name + "." + device for device in inside]
            elif model in subcircuits:
                found += walk(model, prefix + name + ".")
        return found

    found = walk("equalizer_core", "xcore.")
    if not found:
        raise MeasureError("no %s in the core" % TAP_CELL)
    return found


def probe(path, quantity):
    """The @-probe of a kit MOS instance's operating-point quantity."""
    return "@n.%s.%s[%s]" % (path, MOS_DEVICE, quantity)


def run_case(folder, includes, found, mos, name, codes):
    """VCE extremes of every npn and the lowest cascode margin of one case."""
    nodes = sorted({node for _, c, b, e in found for node in (c, b, e) if node != "0"})
    columns = ["n%d" % i for i in range(len(nodes))]
    probes = [(path, quantity) for path in mos for quantity in ("vds", "vdss")]
    probe_columns = ["m%d" % i for i in range(len(probes))]
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    control += "save " + " ".join(voltage(node) for node in nodes) + "\n"
    control += "save " + " ".join(probe(*item) for item in probes) + "\n"
    control += "tran 5p %g\n" % (SETTLE + len(PATTERN) * UNIT)
    control += "".join("let %s = %s\n" % (col, voltage(node)) for col, node in zip(columns, nodes))
    control += "".join("let %s = %s\n" % (col, probe(*item)) for col, item in zip(probe_columns, probes))
    control += "wrdata %s.dat %s\n" % (name, " ".join(columns + probe_columns))
    text = (deck.title("headroom " + name) + includes + deck.SUPPLIES + pattern_source()
            + deck.core(codes) + control + ".endc\n.end\n")
    ngspice.run(text, folder, name)
    table = ngspice.read_table(folder / ("%s.dat" % name), ["time"] + columns + probe_columns)
    keep = table["time"] >= SETTLE
    trace = {node: table[col][keep] for col, node in zip(columns, nodes)}
    zero = np.zeros(int(keep.sum()))
    vce = {}
    for path, c, b, e in found:
        vce[path] = trace.get(c, zero) - trace.get(e, zero)
    quantity = {item: table[col][keep] for col, item in zip(probe_columns, probes)}
    margin = saturation_margin({path: quantity[(path, "vds")] for path in mos},
                               {path: quantity[(path, "vdss")] for path in mos})
    return vce_extremes(vce), margin


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/headroom")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = ngspice.header_and_netlist()
    includes = deck.includes(header, netlist, CORE, LOAD)
    found = devices(netlist)
    if not found:
        raise MeasureError("no npn found in the core")
    mos = cascodes(netlist)
    print("npn_count = %d" % len(found))
    print("cascode_count = %d" % len(mos))
    cases = {"plus31": [31] * TAPS, "minus31": [-31] * TAPS, "notch": notch_codes()}
    highest, lowest, tightest = {}, {}, {}
    for name, codes in cases.items():
        vce, margin = run_case(folder, includes, found, mos, name, codes)
        (low_name, lowest[name]), (high_name, highest[name]) = vce
        tightest[name] = margin[1]
        print("vce_max_%s_v = %.4f" % (name, highest[name]))
        print("vce_min_%s_v = %.4f" % (name, lowest[name]))
        print("cascode_margin_%s_v = %.4f" % (name, tightest[name]))
        print("# %s: highest %s, lowest %s, tightest cascode %s" % (name, high_name, low_name, margin[0]))
    print("vce_max_v = %.4f" % worst(highest, "max")[1])
    print("vce_min_v = %.4f" % worst(lowest, "min")[1])
    print("cascode_margin_min_v = %.4f" % worst(tightest, "min")[1])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError) as err:
        print("headroom: %s" % err, file=sys.stderr)
        sys.exit(1)
