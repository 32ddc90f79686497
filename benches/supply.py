# ----------------------------------------------------------------------
# supply.py             Supply currents with the logic's gates
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from benches import deck
from benches.headroom import devices
from model import ngspice
from model.measure import MeasureError
from model.netlist import voltage

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "equalizer_core.sp"
LOAD = ROOT / "benches" / "limamp_load.sp"
GATES = ROOT / "build" / "logic" / "equalizer_control.spice"

CODES = "lo hi hi hi hi hi " + "lo lo lo lo lo lo " * 4

QUIET_DRIVER = """
* driver parked at its common mode, 50 ohm a side
vsig_p src_p 0 dc {vdd-0.3}
vsig_n src_n 0 dc {vdd-0.3}
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
"""


def logic_and_core(pd_level):
    return """
* logic inputs: 50 MHz clock through 100 ohm, reset released
vclk  clk_src 0 pulse(0 {{vdig}} 10n 100p 100p 9.9n 20n)
rclk  clk_src clk 100
vrst  rst_n 0 pwl(0 0 5n 0 5.1n {{vdig}})
vpdin pd    0 dc {pd}
vhi   hi 0 dc {{vdig}}
vlo   lo 0 dc 0

xlogic clk rst_n pd cmp_q
+ {codes}
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 t_5 t_4 t_3 t_2 t_1 t_0
+ swap strobe pd_analog ready k_5 k_4 k_3 k_2 k_1 k_0 vdig 0 equalizer_control

xcore in_p in_n out_p out_n iref pd_analog
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ t_5 t_4 t_3 t_2 t_1 t_0
+ swap strobe cmp_q vcc vdig 0 equalizer_core
vload vload 0 {{vdd}}
xload out_p out_n vload 0 limamp_load
""".format(pd=pd_level, codes=CODES)


def build(mode, header, netlist, probes):
    cells = ngspice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for path in (cells, GATES):
        if not path.is_file():
            raise MeasureError("missing %s (run make)" % path)
    includes = deck.includes(header, netlist, CORE, LOAD, cells, GATES)
    # supply current hardly depends on the signal, and a parked input spares
    # the run the picosecond steps of a data pattern
    if mode == "powerdown":
        body = QUIET_DRIVER + logic_and_core("{vdig}")
    else:
        body = QUIET_DRIVER + logic_and_core("0")
    stop = 200e-9
    columns = ["i_vcc", "i_vdig", "i_in"]
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    control += "save vvcc#branch vvdig#branch vsig_p#branch vsig_n#branch %s\n" % " ".join(
        voltage(node) for node in probes)
    control += "tran 100p %g\n" % stop
    control += "let i_vcc = vvcc#branch\nlet i_vdig = vvdig#branch\n"
    control += "let i_in = abs(vsig_p#branch) + abs(vsig_n#branch)\n"
    names = ["n%d" % i for i in range(len(probes))]
    control += "".join("let %s = %s\n" % (n, voltage(node)) for n, node in zip(names, probes))
    control += "wrdata %s.dat %s\n" % (mode, " ".join(columns + names))
    text = (deck.title(mode + " with the logic's gates") + includes + deck.SUPPLIES + body
            + deck.CONTROL_OPTIONS + control + ".endc\n.end\n")
    return text, columns + names


def average(time, value, start):
    window = time >= start
    if window.sum() < 2:
        raise MeasureError("no samples after %g s" % start)
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def current_figures(table, mode, vdd, vdig):
    """Supply figures over the second half of the run.

    Sources report current into their plus node, so a supply's own
    current is the negative of its branch current. i_in is already a
    magnitude.
    """
    time = table["time"]
    start = time[-1] / 2
    i_vcc = -average(time, table["i_vcc"], start)
    i_vdig = -average(time, table["i_vdig"], start)
    if mode == "power":
        return {"vcc_current_ma": i_vcc * 1e3, "vdig_current_ma": i_vdig * 1e3,
                "active_mw": (vdd * i_vcc + vdig * i_vdig) * 1e3}
    i_in = average(time, table["i_in"], start)
    return {"pd_vcc_ua": i_vcc * 1e6, "pd_vdig_ua": i_vdig * 1e6, "pd_in_ua": i_in * 1e6,
            "pd_current_ua": (i_vcc + i_vdig + i_in) * 1e6}


def largest_vbe(table, found, probes, names):
    time = table["time"]
    start = time[-1] / 2
    trace = {node: table[name] for name, node in zip(names, probes)}
    zero = np.zeros_like(time)
    vbe = {path: float(np.max(np.abs(trace.get(b, zero) - trace.get(e, zero))[time >= start]))
           for path, c, b, e in found}
    if not vbe:
        raise MeasureError("no npn to check")
    worst = max(vbe, key=vbe.get)
    return worst, vbe[worst]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("powerdown", "power"):
        raise MeasureError("usage: supply {powerdown|power}")
    mode = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/" + mode)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = ngspice.header_and_netlist()
    found = devices(netlist) if mode == "powerdown" else []
    probes = sorted({node for _, c, b, e in found for node in (b, e) if node != "0"})
    text, columns = build(mode, header, netlist, probes)
    ngspice.run(text, folder, mode)
    table = ngspice.read_table(folder / ("%s.dat" % mode), ["time"] + columns)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vdig = float(os.environ.get("SIGNOFF_VDIG", "nan"))
    if not (np.isfinite(vdd) and np.isfinite(vdig)):
        raise MeasureError("supply voltages are not set")
    for name, value in current_figures(table, mode, vdd, vdig).items():
        print("%s = %.4f" % (name, value))
    if mode == "powerdown":
        worst, value = largest_vbe(table, found, probes, columns[3:])
        print("pd_vbe_max_v = %.5f" % value)
        print("# largest VBE on %s" % worst)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ngspice.SimulationError) as err:
        print("supply: %s" % err, file=sys.stderr)
        sys.exit(1)
