# ----------------------------------------------------------------------
# blocks.py             Block simulations that the model is fitted from
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

from benches import deck
from benches import ngspice
from benches.calibration_reading import TEST_CODE
from benches.measure import MeasureError
from model.fit import (DC_STATES, FULL_CODE, READING_CODE, TAPS, Currents, alone_gains, build_model, fit_loading,
                       gain_spread, reading_levels, response_spread_db, stored_fit)

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "equalizer_core.sp"
LOAD = ROOT / "benches" / "limamp_load.sp"

SWEEP = "ac dec 40 100e6 40e9"
LINE_SOURCE_OHMS = 100
DC_STEP = 0.01

# AC codes of each tap: code 0 for the feedthrough, one partial code for K
# and full code for the gain
AC_CODES = (0, 16, FULL_CODE)

# one operating point with unequal codes, for the taps' loading of each other
MIXED_CODES = (FULL_CODE, 16, -FULL_CODE, -16, 8)

# Every operating point of the core and of the tap block has come from gmin
# stepping, at every corner and temperature of the notch bench. The direct
# Newton attempt before it always spent its 100 iterations in vain.
NO_DIRECT_ATTEMPT = ".option noopiter\n"


# ----------------------------------------------------------------------
# Deck helpers
# ----------------------------------------------------------------------

def wrdata(name, vectors):
    """Control lines that write real and imaginary parts of each vector."""
    lines, columns = [], []
    for label, expression in vectors:
        lines.append("let %s_re = real(%s)" % (label, expression))
        lines.append("let %s_im = imag(%s)" % (label, expression))
        columns += ["%s_re" % label, "%s_im" % label]
    lines.append("wrdata %s %s" % (name, " ".join(columns)))
    return "\n".join(lines) + "\n", columns


def read_complex(path, labels):
    columns = ["frequency"] + ["%s_%s" % (l, part) for l in labels for part in ("re", "im")]
    table = ngspice.read_table(path, columns)
    data = {label: table[label + "_re"] + 1j * table[label + "_im"] for label in labels}
    return table["frequency"], data


def diff(node):
    return "v(%s_p)-v(%s_n)" % (node, node)


def header_lines(folder):
    header, netlist = ngspice.header_and_netlist()
    return deck.includes(header, netlist, CORE, LOAD)


def logic_level():
    """The corner's logic supply, which a control block needs as a number."""
    header, _ = ngspice.header_and_netlist()
    match = re.search(r"^\.param\s+vdig\s*=\s*([-+0-9.eE]+)\s*$", header.read_text(), re.MULTILINE)
    if not match:
        raise MeasureError("the corner header sets no vdig")
    return float(match.group(1))


# ----------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------

def reading_steps(vdig):
    """Control lines of the operating points that a weight reading sees on the nominal circuit.

    With the test DAC at plus its code, the core's output with every tap at
    code 0 and with each tap alone at READING_CODE, and tap point 0's
    level. The line's operating points give it about 4 % more gain a
    stage than its AC fit at DC (design notes 8.10), and the taps see the
    test DAC's step at up to 72 mV, so the readings' levels are measured
    here rather than taken from the AC fit.
    """
    lines = deck.alter_code("s", TEST_CODE, vdig)
    lines += ("op\nlet reading_tap0 = v(xcore.tap0_p)-v(xcore.tap0_n)\nlet reading_zero = v(out_p)-v(out_n)\n"
              "echo \"reading_tap0 = $&reading_tap0\"\necho \"reading_zero = $&reading_zero\"\n")
    for k in range(TAPS):
        lines += deck.alter_code("c%d" % k, READING_CODE, vdig)
        lines += ("op\nlet reading_out{k} = v(out_p)-v(out_n)\necho \"reading_out{k} = $&reading_out{k}\"\n"
                  .format(k=k))
        lines += deck.alter_code("c%d" % k, 0, vdig)
    return lines


def line_response(folder, includes, readings=True):
    """Input to every tap point and to the pins, with all taps at code 0 as loads.

    The tap-point levels come from the operating point that the AC run
    keeps, so the line costs one operating point. With readings, six more
    give the readings' levels (reading_steps), which only a fit that a
    calibration reads needs.
    """
    points = [("tap%d" % k, diff("xcore.tap%d" % k)) for k in range(TAPS)] + [("pins", diff("in"))]
    write, _ = wrdata("line.dat", points)
    levels = "".join("let dc_tap{k}_p = v(xcore.tap{k}_p)\nlet dc_tap{k}_n = v(xcore.tap{k}_n)\n"
                     "echo \"dc_tap{k}_p = $&dc_tap{k}_p\"\necho \"dc_tap{k}_n = $&dc_tap{k}_n\"\n"
                     .format(k=k) for k in range(TAPS))
    text = (deck.title("line response") + includes + deck.SUPPLIES + deck.driver()
            + deck.core([0] * TAPS) + ".option keepopinfo\n" + NO_DIRECT_ATTEMPT
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + SWEEP + "\n" + write + "setplot op1\n" + levels
            + (reading_steps(logic_level()) if readings else "") + ".endc\n.end\n")
    log = ngspice.run(text, folder, "line")
    figures = ngspice.figures(log)
    levels = {}
    keys = ["dc_tap%d_%s" % (k, side) for k in range(TAPS) for side in "pn"]
    if readings:
        keys += ["reading_tap0", "reading_zero"] + ["reading_out%d" % k for k in range(TAPS)]
    for key in keys:
        if key not in figures:
            raise ngspice.SimulationError("line run gave no %s" % key)
        levels[key] = figures[key]
    freq, data = read_complex(folder / "line.dat", [label for label, _ in points])
    return freq, [data["tap%d" % k] for k in range(TAPS)], data["pins"], levels


# ----------------------------------------------------------------------
# Taps alone
# ----------------------------------------------------------------------

def tap_block(levels):
    """Five taps with DACs, summer, trim DAC and comparator, each tap fed on its own.

    Every tap sees its tap point's level through the line's impedance. A
    swept index holds every input at its level (0), then steps one tap's
    input at a time by half of DC_STEP (1 to 5), and each tap has its own
    AC source, off until a run turns it on.
    """
    text = "\n* taps driven from the line's impedance at the tap-point levels\n"
    text += "vwhich which 0 dc 0\n"
    for k in range(TAPS):
        text += ("vmid{k}_p mid{k}_p 0 dc {p}\nvmid{k}_n mid{k}_n 0 dc {n}\n"
                 "bstep{k} step{k}_p mid{k}_p v = (v(which) > {lo} && v(which) < {hi}) ? {h} : 0\n"
                 "vac{k}_p src{k}_p step{k}_p dc 0 ac 0\nvac{k}_n src{k}_n mid{k}_n dc 0 ac 0 180\n"
                 "rsrc{k}_p src{k}_p t{k}_p {r}\nrsrc{k}_n src{k}_n t{k}_n {r}\n").format(
                     k=k, p=levels["dc_tap%d_p" % k], n=levels["dc_tap%d_n" % k],
                     lo=k + 0.5, hi=k + 1.5, h=DC_STEP / 2, r=LINE_SOURCE_OHMS)
    text += "\n* codes\n"
    for k in range(TAPS):
        text += deck.code_sources("c%d" % k, 0)
    text += deck.code_sources("t", 0)
    text += """
vpd   pd     0 dc 0
vswap swap   0 dc 0
vclk  strobe 0 dc 0

xbias iref pd pdh pdhb ib_buf ib_st1 ib_st2 ib_st3 ib_st4
+ ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_trim ib_sum ib_cmp ib_test vcc vdig 0 bias
* unused bias outputs land on their own diode loads
xnbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
xnst1 ib_st1 ib_st1 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
xnst2 ib_st2 ib_st2 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
xnst3 ib_st3 ib_st3 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
xnst4 ib_st4 ib_st4 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
xntst ib_test ib_test 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
"""
    for k in range(TAPS):
        text += ("xtap{k} t{k}_p t{k}_n ctl{k}_p ctl{k}_n sum_p sum_n ib_tap{k} pdh pdhb vcc 0 gilbert_tap\n"
                 "xdac{k} ctl{k}_p ctl{k}_n {ports} ib_dac{k} pdh pdhb vcc vdig 0 current_dac\n"
                 "cw_t{k}_p t{k}_p 0 10f\ncw_t{k}_n t{k}_n 0 10f\n").format(
                     k=k, ports=deck.code_ports("c%d" % k))
    text += """xsum sum_p sum_n out_p out_n ib_sum pdh pdhb vcc 0 summer
xtrim sum_p sum_n {trim} ib_trim pdh pdhb vcc vdig 0 current_dac
xcmp out_p out_n swap strobe cmp_q ib_cmp pdh pdhb vcc vdig 0 comparator
vload vload 0 {{vdd}}
xload out_p out_n vload 0 limamp_load
""".format(trim=deck.code_ports("t"))
    return text


def set_codes(codes, vdig):
    return "".join(deck.alter_code("c%d" % k, code, vdig) for k, code in enumerate(codes))


def dc_label(code):
    return "%s%d" % ("m" if code < 0 else "p", abs(code))


def tap_responses(folder, includes, levels):
    """Every tap's DC gain at DC_STATES with the others at code 0, and its AC response at AC_CODES.

    Each DC state sets all five taps to one code and steps their inputs in
    turn, so one operating point serves five taps. One more operating point
    at MIXED_CODES measures how the taps load each other, and the gains are
    referred back to the other taps at code 0 (model.fit). Each AC run
    drives one tap with the others at code 0, and costs an operating point
    of its own. Returns one (gains, frequencies, responses) a tap, and the
    loading.
    """
    vdig = logic_level()
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    columns = ["in%d" % k for k in range(TAPS)]
    for label, codes in [(dc_label(c), [c] * TAPS) for c in DC_STATES] + [("mixed", MIXED_CODES)]:
        control += set_codes(codes, vdig)
        control += "dc vwhich 0 %d 1\n" % TAPS
        control += "let out_diff = v(out_p)-v(out_n)\n"
        control += "".join("let in%d = v(t%d_p)-v(t%d_n)\n" % (k, k, k) for k in range(TAPS))
        control += "wrdata taps_dc_%s.dat out_diff %s\n" % (label, " ".join(columns))
    for code in AC_CODES:
        for k in range(TAPS):
            codes = [0] * TAPS
            codes[k] = code
            control += set_codes(codes, vdig)
            control += "alter @vac%d_p[acmag] = 0.5\nalter @vac%d_n[acmag] = 0.5\n" % (k, k)
            write, _ = wrdata("tap%d_ac_%s.dat" % (k, dc_label(code)),
                              [("h", "(v(out_p)-v(out_n))/(v(t%d_p)-v(t%d_n))" % (k, k))])
            control += SWEEP + "\n" + write
            control += "alter @vac%d_p[acmag] = 0\nalter @vac%d_n[acmag] = 0\n" % (k, k)
    text = (deck.title("taps alone") + includes + deck.SUPPLIES + tap_block(levels)
            + NO_DIRECT_ATTEMPT + control + ".endc\n.end\n")
    ngspice.run(text, folder, "taps")

    def gains_of(label):
        table = ngspice.read_table(folder / ("taps_dc_%s.dat" % label),
                                   ["v-sweep", "out_diff"] + columns)
        return stepped_gains(table)

    same = [{} for _ in range(TAPS)]
    for code in DC_STATES:
        for k, gain in enumerate(gains_of(dc_label(code))):
            same[k][code] = gain
    currents = [Currents.nominal()] * TAPS
    loading = fit_loading(same, gains_of("mixed"), MIXED_CODES, currents)
    alone = alone_gains(same, loading, currents)
    out = []
    for k in range(TAPS):
        responses = {}
        for code in AC_CODES:
            freq, data = read_complex(folder / ("tap%d_ac_%s.dat" % (k, dc_label(code))), ["h"])
            responses[code] = data["h"]
        out.append((alone[k], freq, responses))
    return out, loading


def stepped_gains(table):
    """Each tap's gain from a sweep that steps the taps' inputs one after another.

    The transfer is odd about zero differential input on a nominal circuit,
    so a one-sided step of half of DC_STEP has the error of a centred step
    of DC_STEP.
    """
    which = np.round(table["v-sweep"]).astype(int)
    if which.size != TAPS + 1 or np.any(which != np.arange(TAPS + 1)):
        raise MeasureError("DC sweep does not hold a rest point and one step for every tap")
    gains = []
    for k in range(TAPS):
        into = table["in%d" % k][[0, k + 1]]
        out = table["out_diff"][[0, k + 1]]
        step = into[1] - into[0]
        if abs(step) < 1e-4:
            raise MeasureError("input step did not reach tap %d" % k)
        gains.append(float((out[1] - out[0]) / step))
    return gains


# ----------------------------------------------------------------------
# Fit at the bench's corner
# ----------------------------------------------------------------------

def nominal_circuit():
    """True unless the corner header draws a mismatch sample."""
    header, _ = ngspice.header_and_netlist()
    return "_mismatch" not in header.read_text()


def fitted_model(folder, includes, store=True):
    """Line and tap-alone runs at the corner, and the model fitted from them.

    Prints the DC residue of the current-domain fits and the spread of the
    taps' full-scale DC gains and of their full-weight responses. Returns the model, its fit error in dB and
    the line run's (frequency, tap points, pins, tap-point levels).

    With store, the fit also measures the readings' levels and is stored
    under build/ for the corner and temperature, where the code command
    and the mismatch record find it. Only the notch bench stores; the
    model and channel benches use their fit in their own run and skip the
    levels' six operating points (design notes 8.17).
    """
    line = line_response(folder, includes, readings=store)
    line_freq, points, _, levels = line
    tap_data, loading = tap_responses(folder, includes, levels)
    model, fit_error, residue = build_model(line_freq, points, tap_data, mirror=nominal_circuit())
    if store:
        model.reading_levels = reading_levels(model, levels["reading_tap0"], levels["reading_zero"],
                                              [levels["reading_out%d" % k] for k in range(TAPS)])
        print("reading_levels = %s" % " ".join("%.5f" % v for v in model.reading_levels))
    print("tap_loading = %.3e" % loading)
    for k in range(TAPS):
        print("dc_gain_tap%d = %.5f" % (k, model.dc_gain[k]))
    print("weight_residue = %.2e" % residue)
    print("tap_gain_spread_pct = %.3f" % (100 * gain_spread(model)))
    print("tap_response_spread_db = %.4f" % response_spread_db(model))
    model.save(folder / "model.json")
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if store and corner and temp:
        model.save(stored_fit(corner, float(temp)), corner=corner, temp=float(temp))
    return model, fit_error, line


# ----------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------

def model_responses(folder, model, code_sets, sweep, name="model_va", osdi=None):
    """Response of the Verilog-A model at each set of five codes, in one deck.

    Each copy is driven like the core, 50 ohm a side from a 1 V
    differential source, so its response is the fit's. Returns the
    frequencies and one complex response a set.
    """
    from model.verilog_a import OSDI, instance, subcircuit

    osdi = Path(osdi or OSDI)
    if not osdi.is_file():
        raise ngspice.SimulationError("no compiled model at %s (make all builds it)" % osdi)
    text = deck.title("Verilog-A model, %d code sets" % len(code_sets)) + subcircuit(model)
    vectors = []
    for index, codes in enumerate(code_sets):
        text += ("vsrc{i}_p s{i}_p 0 dc 0 ac 0.5\nvsrc{i}_n s{i}_n 0 dc 0 ac 0.5 180\n"
                 "rsrc{i}_p s{i}_p i{i}_p 50\nrsrc{i}_n s{i}_n i{i}_n 50\n").format(i=index)
        text += instance("m%d" % index, ("i%d_p" % index, "i%d_n" % index,
                                         "o%d_p" % index, "o%d_n" % index), codes)
        vectors.append(("h%d" % index, diff("o%d" % index)))
    write, _ = wrdata("%s.dat" % name, vectors)
    text += (".control\npre_osdi %s\nset wr_singlescale\nset wr_vecnames\n" % osdi
             + sweep + "\n" + write + ".endc\n.end\n")
    ngspice.run(text, folder, name)
    freq, data = read_complex(folder / ("%s.dat" % name), [label for label, _ in vectors])
    return freq, [data["h%d" % index] for index in range(len(code_sets))]


def difference_db(first, second):
    """Largest magnitude difference of two responses, in dB."""
    first, second = np.abs(first), np.abs(second)
    if np.any(first <= 0) or np.any(second <= 0):
        raise MeasureError("a response with no magnitude has no difference in dB")
    return float(np.max(np.abs(20 * np.log10(first / second))))
