# ----------------------------------------------------------------------
# blocks.py             Block simulations that the model is fitted from
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

from benches import deck
from benches import ngspice
from benches.measure import MeasureError
from model.fit import FULL_CODE, TAPS, build_model, stored_fit

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "equalizer_core.sp"
LOAD = ROOT / "benches" / "limamp_load.sp"

SWEEP = "ac dec 40 100e6 40e9"
LINE_SOURCE_OHMS = 100
DC_STEP = 0.01
MEASURED_TAP = 2

# A spline through these codes holds every other code within 2e-4 of full
# weight, as checked against whole sweeps of all 32 codes.
DC_CODES = (0, 8, 15, 20, 24, 27, 29, 30, 31)
MIRROR_TOLERANCE = 1e-3
AC_CODES = (0, 8, 16, 24, FULL_CODE)
CODE_TABLE = DC_CODES + (-FULL_CODE,) + tuple(c for c in AC_CODES if c not in DC_CODES)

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

def line_response(folder, includes):
    """Input to every tap point and to the pins, with all taps at code 0 as loads.

    The tap-point levels come from the operating point that the AC run
    keeps, so the line costs one operating point.
    """
    points = [("tap%d" % k, diff("xcore.tap%d" % k)) for k in range(TAPS)] + [("pins", diff("in"))]
    write, _ = wrdata("line.dat", points)
    levels = "".join("let dc_tap{k}_p = v(xcore.tap{k}_p)\nlet dc_tap{k}_n = v(xcore.tap{k}_n)\n"
                     "echo \"dc_tap{k}_p = $&dc_tap{k}_p\"\necho \"dc_tap{k}_n = $&dc_tap{k}_n\"\n"
                     .format(k=k) for k in range(TAPS))
    text = (deck.title("line response") + includes + deck.SUPPLIES + deck.driver()
            + deck.core([0] * TAPS) + ".option keepopinfo\n" + NO_DIRECT_ATTEMPT
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + SWEEP + "\n" + write + "setplot op1\n" + levels + ".endc\n.end\n")
    log = ngspice.run(text, folder, "line")
    figures = ngspice.figures(log)
    levels = {}
    for k in range(TAPS):
        for side in "pn":
            key = "dc_tap%d_%s" % (k, side)
            if key not in figures:
                raise ngspice.SimulationError("line run gave no %s" % key)
            levels[key] = figures[key]
    freq, data = read_complex(folder / "line.dat", [label for label, _ in points])
    return freq, [data["tap%d" % k] for k in range(TAPS)], data["pins"], levels


# ----------------------------------------------------------------------
# Tap alone
# ----------------------------------------------------------------------

def swept_code(prefix):
    """Six bit levels decoded from one swept index into CODE_TABLE.

    The magnitude is rounded first, because a swept source's steps carry
    rounding error.
    """
    table = ", ".join("%d, %d" % (i, code) for i, code in enumerate(CODE_TABLE))
    magnitude = "floor(abs(v(code))+0.5)"
    lines = ["vindex index 0 dc 0",
             "bcode code 0 v = pwl(v(index), %s)" % table,
             "b%s_5 %s_5 0 v = v(code) < -0.5 ? {vdig} : 0" % (prefix, prefix)]
    for bit in range(4, -1, -1):
        lines.append("b{p}_{b} {p}_{b} 0 v = {{vdig}} * (floor({m}/{lo}) - 2*floor({m}/{hi}))".format(
            p=prefix, b=bit, m=magnitude, lo=2 ** bit, hi=2 ** (bit + 1)))
    return "\n".join(lines) + "\n"


def tap_block(driven, levels):
    """Five taps with DACs, summer, trim DAC and comparator; one tap driven."""
    text = "\n* taps driven from the line's impedance at the tap-point levels\n"
    for k in range(TAPS):
        ac = " ac 0.5" if k == driven else ""
        acn = " ac 0.5 180" if k == driven else ""
        text += ("vmid{k}_p mid{k}_p 0 dc {p}{ac}\nvmid{k}_n mid{k}_n 0 dc {n}{acn}\n"
                 "vstep{k} src{k}_p mid{k}_p dc 0\n"
                 "rsrc{k}_p src{k}_p t{k}_p {r}\nrsrc{k}_n mid{k}_n t{k}_n {r}\n").format(
                     k=k, p=levels["dc_tap%d_p" % k], n=levels["dc_tap%d_n" % k],
                     ac=ac, acn=acn, r=LINE_SOURCE_OHMS)
    text += "\n* codes: the driven tap's from one swept source\n"
    for k in range(TAPS):
        text += swept_code("c%d" % k) if k == driven else deck.code_sources("c%d" % k, 0)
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


def tap_response(folder, includes, driven, levels):
    """DC weight of every code and AC response at a few codes, tap alone.

    One DC sweep walks the codes of DC_CODES and -31 with the input stepped
    by DC_STEP at each. The tap is symmetric at a corner without mismatch,
    so the negative codes mirror the positive ones, which the -31 point
    checks.
    """
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    control += "dc vstep{k} -{s} {s} {d} vindex 0 {last} 1\n".format(
        k=driven, s=DC_STEP / 2, d=DC_STEP, last=len(DC_CODES))
    control += ("let code_value = v(code)\nlet out_diff = v(out_p)-v(out_n)\n"
                "let in_diff = v(t{k}_p)-v(t{k}_n)\n"
                "wrdata tap{k}_dc.dat code_value out_diff in_diff\n").format(k=driven)
    labels = []
    for code in AC_CODES:
        label = "ac_p%d" % code
        control += "alter vindex dc=%d\n" % CODE_TABLE.index(code)
        write, _ = wrdata("tap%d_%s.dat" % (driven, label),
                          [("h", "(v(out_p)-v(out_n))/(v(t%d_p)-v(t%d_n))" % (driven, driven))])
        control += SWEEP + "\n" + write
        labels.append((code, label))
    text = (deck.title("tap %d alone" % driven) + includes + deck.SUPPLIES
            + tap_block(driven, levels) + NO_DIRECT_ATTEMPT + control + ".endc\n.end\n")
    ngspice.run(text, folder, "tap%d" % driven)
    table = ngspice.read_table(folder / ("tap%d_dc.dat" % driven),
                               ["v-sweep", "code_value", "out_diff", "in_diff"])
    codes, gains = dc_gains(table)
    responses = {}
    for code, label in labels:
        freq, data = read_complex(folder / ("tap%d_%s.dat" % (driven, label)), ["h"])
        responses[code] = data["h"]
    return codes, gains, freq, responses


def dc_gains(table):
    """Gain at every code from a sweep of two input steps at each grid code.

    The codes between grid points come from a spline through the grid,
    made odd about code 0 so that it is exact there.
    """
    from scipy.interpolate import CubicSpline

    swept = DC_CODES + (-FULL_CODE,)
    code = np.round(table["code_value"]).astype(int)
    expected = np.repeat(swept, 2)
    if code.size != expected.size or np.any(code != expected):
        raise MeasureError("DC sweep does not hold two points for every grid code")
    out = table["out_diff"].reshape(-1, 2)
    into = table["in_diff"].reshape(-1, 2)
    step = into[:, 1] - into[:, 0]
    if np.any(np.abs(step) < 1e-4):
        raise MeasureError("input step did not reach the tap")
    measured = dict(zip(swept, (out[:, 1] - out[:, 0]) / step))
    zero, full = measured[0], measured[FULL_CODE] - measured[0]
    if full == 0:
        raise MeasureError("full code gives no gain")
    if abs(measured[-FULL_CODE] - zero + full) > MIRROR_TOLERANCE * abs(full):
        raise MeasureError("code -31 does not mirror +31: the tap is not symmetric")

    grid = np.array(DC_CODES)
    weights = np.array([measured[c] - zero for c in DC_CODES])
    spline = CubicSpline(np.r_[-grid[:0:-1], grid], np.r_[-weights[:0:-1], weights])
    positive = [zero + float(spline(c)) for c in range(FULL_CODE + 1)]
    for c in DC_CODES:
        positive[c] = measured[c]
    mirrored = [2 * zero - g for g in positive[:0:-1]]
    return list(range(-FULL_CODE, FULL_CODE + 1)), mirrored + positive


# ----------------------------------------------------------------------
# Fit at the bench's corner
# ----------------------------------------------------------------------

def fitted_model(folder, includes):
    """Line and tap-alone runs at the corner, and the model fitted from them.

    Returns the model, its fit error in dB and the line run's (frequency,
    tap points, pins, tap-point levels). The model is also stored under
    build/ for the corner and temperature, where the code command finds it.
    """
    line = line_response(folder, includes)
    line_freq, points, _, levels = line
    # the five taps are one circuit at a corner without mismatch
    tap_data = [tap_response(folder, includes, MEASURED_TAP, levels)] * TAPS
    model, fit_error = build_model(line_freq, points, tap_data)
    model.save(folder / "model.json")
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if corner and temp:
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
