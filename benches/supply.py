# ----------------------------------------------------------------------
# supply.py             Supply currents with the logic's gates
# ----------------------------------------------------------------------
#
# Power-down runs the core with the routed logic block, the netlist that
# the flow leaves, on the kit's cells. Active power runs the logic's
# synthesis netlist alone on its clock.

import os
import sys
from pathlib import Path

import numpy as np

from benches import deck
from benches.headroom import devices, notch_codes
from benches import ngspice
from model.fit import code_bits
from benches.measure import MeasureError
from benches.netlist import voltage

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "equalizer_core.sp"
LOAD = ROOT / "benches" / "limamp_load.sp"
GATES = ROOT / "build" / "logic" / "equalizer_control.spice"
ROUTED = ROOT / "build" / "logic" / "equalizer_control_routed.spice"

# Steps come from the truncation error at the clock edges, so quiet
# stretches may take 1 ns. KLU factors the 19,000 equations of the gate
# netlist several times faster than the default solver.
MAX_STEP = 1e-9
GATE_OPTIONS = ".options klu\n"

# The gates alone stop on their clock node with a timestep too small at
# some crossed corners, and which charge floor of the truncation error
# carries them through depends on the corner. A run stopped so is taken
# again with the next floor, as the trim bench does.
LOGIC_ATTEMPTS = [".options klu chgtol=1e-13\n", ".options klu chgtol=1e-12\n", ".options chgtol=1e-12\n"]
LOGIC_OPTIONS = LOGIC_ATTEMPTS[0]


# Power-down is run in three stretches of 80 ns: the 50 MHz clock running,
# then stopped low, then stopped high. Each is averaged over its second
# half, the running one over two whole clock cycles.
CLOCK_PERIOD = 20e-9
POWERDOWN_WINDOWS = (("clock_running", 0.0, 80e-9),
                     ("clock_low", 80e-9, 160e-9),
                     ("clock_high", 160e-9, 240e-9))
RUNNING_CLOCK = "pulse(0 {vdig} 10n 100p 100p 9.9n 20n)"


def stopping_clock():
    """PWL of the running clock's pulses up to 80 ns, then low, then high."""
    edge = 0.1e-9
    points = [(0.0, "0")]
    _, start, low_end = POWERDOWN_WINDOWS[1]
    for rise in np.arange(CLOCK_PERIOD / 2, start, CLOCK_PERIOD):
        fall = rise + CLOCK_PERIOD / 2
        points += [(rise, "0"), (rise + edge, "{vdig}"), (fall, "{vdig}"), (fall + edge, "0")]
    points += [(low_end, "0"), (low_end + edge, "{vdig}")]
    return "pwl(%s)" % " ".join("%gn %s" % (time * 1e9, level) for time, level in points)


QUIET_DRIVER = """
* driver parked at its common mode, 50 ohm a side
vsig_p src_p 0 dc {vdd-0.3}
vsig_n src_n 0 dc {vdd-0.3}
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
"""


def logic_levels(codes):
    """The hi and lo nodes that hold five codes at the logic's inputs."""
    return " ".join("hi" if bit else "lo" for code in codes for bit in code_bits(code))


def logic(pd_level, comparator, clock=RUNNING_CLOCK):
    """The logic's gates with their clock, reset and pd, codes held.

    The calibration's start, tap and state are held low.
    """
    return """
* logic inputs: 50 MHz clock through 100 ohm, reset released
vclk  clk_src 0 {clock}
rclk  clk_src clk 100
vrst  rst_n 0 pwl(0 0 5n 0 5.1n {{vdig}})
vpdin pd    0 dc {pd}
vhi   hi 0 dc {{vdig}}
vlo   lo 0 dc 0

xlogic clk rst_n pd {comparator}
+ {codes}
+ lo lo lo lo lo lo lo lo
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 t_5 t_4 t_3 t_2 t_1 t_0
+ swap strobe pd_analog ready k_5 k_4 k_3 k_2 k_1 k_0
+ busy r_15 r_14 r_13 r_12 r_11 r_10 r_9 r_8 r_7 r_6 r_5 r_4 r_3 r_2 r_1 r_0
+ s_5 s_4 s_3 s_2 s_1 s_0 vdig 0 equalizer_control
""".format(pd=pd_level, comparator=comparator, codes=logic_levels(notch_codes()),
           clock=clock)


def logic_and_core(pd_level, clock=RUNNING_CLOCK):
    return logic(pd_level, "cmp_q", clock) + """
xcore in_p in_n out_p out_n iref pd_analog
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ t_5 t_4 t_3 t_2 t_1 t_0
+ s_5 s_4 s_3 s_2 s_1 s_0
+ swap strobe cmp_q vcc vdig 0 equalizer_core
vload vload 0 {vdd}
xload out_p out_n vload 0 limamp_load
"""


def logic_alone():
    return "\n* logic alone on its own supply\nvdd_logic vdig 0 dc {vdig}\n" + logic("0", "lo")


def control_lines(name, sources, probes, stop, options=""):
    """Transient, then every source's current and the probes into NAME.dat."""
    columns = ["i_%s" % label for label, _ in sources]
    names = ["n%d" % i for i in range(len(probes))]
    control = options + ".control\nset wr_singlescale\nset wr_vecnames\n"
    control += "save %s %s\n" % (" ".join("%s#branch" % source for _, source in sources),
                                  " ".join(voltage(node) for node in probes))
    control += "tran 100p %g 0 %g\n" % (stop, MAX_STEP)
    for label, source in sources:
        control += "let i_%s = %s#branch\n" % (label, source)
    control += "".join("let %s = %s\n" % (n, voltage(node)) for n, node in zip(names, probes))
    control += "wrdata %s.dat %s\n" % (name, " ".join(columns + names))
    return control + ".endc\n.end\n", columns + names


def build(mode, header, netlist, probes):
    """Decks of a mode, as (name, text, columns) with their data columns.

    Power-down runs the core with the routed logic block, whose leakage
    counts, with the clock running and then stopped at either level.
    Active power runs the core with held codes, and the synthesis
    netlist alone on its clock, because the two together took over 20
    minutes. Supply current hardly depends on the signal, so the input is
    parked.
    """
    cells = ngspice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    gates = ROUTED if mode == "powerdown" else GATES
    for path in (cells, gates):
        if not path.is_file():
            raise MeasureError("missing %s (run make)" % path)
    if mode == "powerdown":
        includes = deck.includes(header, netlist, CORE, LOAD, cells, gates)
        control, columns = control_lines(mode, [("vcc", "vvcc"), ("vdig", "vvdig"), ("sig_p", "vsig_p"),
                                                ("sig_n", "vsig_n")], probes, POWERDOWN_WINDOWS[-1][2],
                                         GATE_OPTIONS)
        text = (deck.title("powerdown with the routed logic block") + includes + deck.SUPPLIES
                + QUIET_DRIVER + logic_and_core("{vdig}", stopping_clock()) + control)
        return [(mode, text, columns)]
    # the second half of the run, where currents are averaged, spans two
    # whole clock cycles
    stop = 80e-9
    codes = notch_codes()
    includes = deck.includes(header, netlist, CORE, LOAD)
    control, core_columns = control_lines("power_core", [("vcc", "vvcc"), ("vdig", "vvdig")], [], 50e-9)
    core_text = (deck.title("power of the core, codes held") + includes + deck.SUPPLIES
                 + QUIET_DRIVER + deck.core(codes) + control)
    control, logic_columns = control_lines("power_logic", [("logic", "vdd_logic")], [], stop, LOGIC_OPTIONS)
    logic_text = (deck.title("power of the logic's gates") + deck.includes(header, cells, GATES)
                  + logic_alone() + control)
    return [("power_core", core_text, core_columns), ("power_logic", logic_text, logic_columns)]


def average(time, value, start, stop=None):
    window = (time >= start) if stop is None else (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError("no samples between %g s and %s s" % (start, stop))
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def settled(window):
    """Second half of a power-down stretch, where its currents are averaged."""
    _, start, stop = window
    return start + (stop - start) / 2, stop


def current_figures(tables, mode, vdd, vdig):
    """Supply figures over the second half of each run.

    Sources report current into their plus node, so a supply's own
    current is the negative of its branch current. The input pins count
    in either direction.
    """
    def mean(table, column):
        time = table["time"]
        return average(time, table[column], time[-1] / 2)

    if mode == "power":
        core, logic = tables
        i_vcc = -mean(core, "i_vcc")
        i_vdig = -mean(core, "i_vdig") - mean(logic, "i_logic")
        return {"vcc_current_ma": i_vcc * 1e3, "vdig_current_ma": i_vdig * 1e3,
                "logic_current_ua": -mean(logic, "i_logic") * 1e6,
                "active_mw": (vdd * i_vcc + vdig * i_vdig) * 1e3}
    table = tables[0]
    time = table["time"]
    if time[-1] < POWERDOWN_WINDOWS[-1][2] * (1 - 1e-6):
        raise MeasureError("power-down run ends at %g s, before its last stretch" % time[-1])
    stretches = {}
    for window in POWERDOWN_WINDOWS:
        start, stop = settled(window)
        i_vcc = -average(time, table["i_vcc"], start, stop)
        i_vdig = -average(time, table["i_vdig"], start, stop)
        i_in = (average(time, np.abs(table["i_sig_p"]), start, stop)
                + average(time, np.abs(table["i_sig_n"]), start, stop))
        stretches[window[0]] = (i_vcc, i_vdig, i_in)
    figures = {"pd_%s_ua" % name: sum(parts) * 1e6 for name, parts in stretches.items()}
    i_vcc, i_vdig, i_in = stretches[worst_stretch(figures)]
    figures.update({"pd_vcc_ua": i_vcc * 1e6, "pd_vdig_ua": i_vdig * 1e6, "pd_in_ua": i_in * 1e6,
                    "pd_current_ua": (i_vcc + i_vdig + i_in) * 1e6})
    return figures


def worst_stretch(figures):
    """Name of the power-down stretch whose total is the figure."""
    return max((name for name, _, _ in POWERDOWN_WINDOWS), key=lambda name: figures["pd_%s_ua" % name])


def largest_vbe(table, found, probes, names):
    """Largest |VBE| over the settled part of every power-down stretch."""
    time = table["time"]
    start = settled(POWERDOWN_WINDOWS[0])[0]
    trace = {node: table[name] for name, node in zip(names, probes)}
    zero = np.zeros_like(time)
    vbe = {path: float(np.max(np.abs(trace.get(b, zero) - trace.get(e, zero))[time >= start]))
           for path, c, b, e in found}
    if not vbe:
        raise MeasureError("no npn to check")
    worst = max(vbe, key=vbe.get)
    return worst, vbe[worst]


def run_logic(text, folder, name):
    """The gates' deck with each charge floor in turn; the settings that ran."""
    for number, options in enumerate(LOGIC_ATTEMPTS):
        try:
            # every attempt writes the same data file, so the last one stands
            ngspice.run(text.replace(LOGIC_OPTIONS, options), folder,
                        name if number == 0 else "%s_%d" % (name, number))
            return number
        except ngspice.SimulationError as err:
            if "timestep too small" not in str(err).lower() or number == len(LOGIC_ATTEMPTS) - 1:
                raise
    raise MeasureError("no settings left for the gates")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("powerdown", "power"):
        raise MeasureError("usage: supply {powerdown|power}")
    mode = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/" + mode)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = ngspice.header_and_netlist()
    found = devices(netlist) if mode == "powerdown" else []
    probes = sorted({node for _, c, b, e in found for node in (b, e) if node != "0"})
    tables = []
    for name, text, columns in build(mode, header, netlist, probes):
        if name == "power_logic":
            print("logic_settings = %d" % run_logic(text, folder, name))
        else:
            ngspice.run(text, folder, name)
        tables.append(ngspice.read_table(folder / ("%s.dat" % name), ["time"] + columns))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vdig = float(os.environ.get("SIGNOFF_VDIG", "nan"))
    if not (np.isfinite(vdd) and np.isfinite(vdig)):
        raise MeasureError("supply voltages are not set")
    figures = current_figures(tables, mode, vdd, vdig)
    for name, value in figures.items():
        print("%s = %.4f" % (name, value))
    if mode == "powerdown":
        print("# the figure is the stretch with %s" % worst_stretch(figures).replace("_", " "))
        names = ["n%d" % i for i in range(len(probes))]
        worst, value = largest_vbe(tables[0], found, probes, names)
        print("pd_vbe_max_v = %.5f" % value)
        print("# largest VBE on %s" % worst)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ngspice.SimulationError) as err:
        print("supply: %s" % err, file=sys.stderr)
        sys.exit(1)
