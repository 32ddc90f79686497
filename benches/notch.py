# ----------------------------------------------------------------------
# notch.py              Model-chosen codes and the notch on transistors
# ----------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import deck
from model import ngspice
from model.fit import (FULL_CODE, TAPS, Constant, EqualizerModel, compression_at_dc,
                       compression_response, fit_error_db, fit_rational, weight_table)
from model.measure import MeasureError, notch_depth_db
from model.search import REFERENCE, check_target, find_codes

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "equalizer_core.sp"
LOAD = ROOT / "benches" / "limamp_load.sp"

SWEEP = "ac dec 40 100e6 40e9"
FIT_BAND = (100e6, 20e9)
ORDERS = ((0, 2), (1, 2), (1, 3), (2, 3), (2, 4), (3, 4))
FIT_TOLERANCE_DB = 0.05
LINE_SOURCE_OHMS = 100
DC_STEP = 0.01
AC_CODES = (0, 8, 16, 24, FULL_CODE, -FULL_CODE)
COMPRESSION_ORDERS = ((0, 0), (1, 1), (2, 2))
MEASURED_TAP = 2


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


# ----------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------

def line_response(folder, includes):
    """Input to every tap point, with all taps at code 0 as loads."""
    points = [("tap%d" % k, diff("xcore.tap%d" % k)) for k in range(TAPS)]
    write, _ = wrdata("line.dat", points)
    levels = "".join("let dc_tap{k}_p = v(xcore.tap{k}_p)\nlet dc_tap{k}_n = v(xcore.tap{k}_n)\n"
                     "echo \"dc_tap{k}_p = $&dc_tap{k}_p\"\necho \"dc_tap{k}_n = $&dc_tap{k}_n\"\n"
                     .format(k=k) for k in range(TAPS))
    text = (deck.title("notch line response") + includes + deck.SUPPLIES + deck.driver()
            + deck.core([0] * TAPS)
            + ".control\nset wr_singlescale\nset wr_vecnames\nop\n" + levels
            + SWEEP + "\n" + write + ".endc\n.end\n")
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
    return freq, [data["tap%d" % k] for k in range(TAPS)], levels


def swept_code(prefix):
    """Six bit levels decoded from one swept source holding a signed code.

    The magnitude is rounded first, because a swept source's steps carry
    rounding error.
    """
    magnitude = "floor(abs(v(code))+0.5)"
    lines = ["vcode code 0 dc 0",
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
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_trim ib_sum ib_cmp vcc vdig 0 bias
* unused bias outputs land on their own diode loads
xnbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
xnst1 ib_st1 ib_st1 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
xnst2 ib_st2 ib_st2 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
xnst3 ib_st3 ib_st3 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
xnst4 ib_st4 ib_st4 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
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

    One DC sweep walks every magnitude with the input stepped by DC_STEP
    at each. The tap is symmetric at a corner without mismatch, so the
    negative codes mirror the positive ones; the AC run at -31 shows it.
    """
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    control += "dc vstep{k} -{s} {s} {d} vcode 0 {full} 1\n".format(
        k=driven, s=DC_STEP / 2, d=DC_STEP, full=FULL_CODE)
    control += ("let code_value = v(code)\nlet out_diff = v(out_p)-v(out_n)\n"
                "let in_diff = v(t{k}_p)-v(t{k}_n)\n"
                "wrdata tap{k}_dc.dat code_value out_diff in_diff\n").format(k=driven)
    labels = []
    for code in AC_CODES:
        label = ("ac_p%d" if code >= 0 else "ac_m%d") % abs(code)
        control += "alter vcode dc=%d\n" % code
        write, _ = wrdata("tap%d_%s.dat" % (driven, label),
                          [("h", "(v(out_p)-v(out_n))/(v(t%d_p)-v(t%d_n))" % (driven, driven))])
        control += SWEEP + "\n" + write
        labels.append((code, label))
    text = (deck.title("notch tap %d alone" % driven) + includes + deck.SUPPLIES
            + tap_block(driven, levels) + control + ".endc\n.end\n")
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
    """Gain at every code from a sweep of two input steps a code."""
    code = np.round(table["code_value"]).astype(int)
    expected = np.repeat(np.arange(0, FULL_CODE + 1), 2)
    if code.size != expected.size or np.any(code != expected):
        raise MeasureError("DC sweep does not hold two points for every magnitude")
    out = table["out_diff"].reshape(-1, 2)
    into = table["in_diff"].reshape(-1, 2)
    step = into[:, 1] - into[:, 0]
    if np.any(np.abs(step) < 1e-4):
        raise MeasureError("input step did not reach the tap")
    gains = (out[:, 1] - out[:, 0]) / step
    # negative codes mirror about the zero-code feedthrough
    mirrored = [2 * gains[0] - g for g in gains[:0:-1]]
    return list(range(-FULL_CODE, FULL_CODE + 1)), mirrored + list(gains)


def whole_circuit(folder, includes, codes, targets, name):
    """Whole core with the chosen codes: sweep, and exact points."""
    points = [REFERENCE] + list(targets)
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    control += SWEEP + "\n" + wrdata("%s_sweep.dat" % name, [("h", diff("out"))])[0]
    for i, f in enumerate(points):
        control += "ac lin 1 %g %g\n" % (f, f)
        control += wrdata("%s_point%d.dat" % (name, i), [("h", diff("out"))])[0]
    text = (deck.title("notch whole circuit " + name) + includes + deck.SUPPLIES + deck.driver()
            + deck.core(codes) + control + ".endc\n.end\n")
    ngspice.run(text, folder, name)
    freq, data = read_complex(folder / ("%s_sweep.dat" % name), ["h"])
    exact = []
    for i in range(len(points)):
        _, point = read_complex(folder / ("%s_point%d.dat" % (name, i)), ["h"])
        exact.append(point["h"][0])
    return freq, data["h"], dict(zip(points, exact))


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def best_fit(freq, response, orders=ORDERS):
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    best = None
    for zeros, poles in orders:
        try:
            if zeros == poles == 0:
                rational = Constant(np.mean(response[band]))
            else:
                rational = fit_rational(freq[band], response[band], zeros, poles)
        except (MeasureError, np.linalg.LinAlgError):
            continue
        error = fit_error_db(rational, freq[band], response[band])
        if best is None or error < best[1]:
            best = (rational, error)
        if error < FIT_TOLERANCE_DB:
            break
    if best is None:
        raise MeasureError("no rational fit converged")
    return best


def build_model(line_freq, points, tap_data):
    """Stages from the line run, taps from the tap-alone runs.

    Returns the model and the largest fit error in dB, stages and full-code
    taps only; the compression fit is judged by the model bench.
    """
    stages, errors = [], []
    previous = np.ones_like(points[0])
    for k in range(TAPS):
        rational, error = best_fit(line_freq, points[k] / previous)
        stages.append(rational)
        errors.append(error)
        previous = points[k]
    gain, feedthrough, weights, compression, compression_dc = [], [], [], [], []
    for k in range(TAPS):
        codes, gains, freq, responses = tap_data[k]
        table = weight_table(codes, gains)
        k_dc = compression_at_dc(table)
        g, error_g = best_fit(freq, responses[FULL_CODE] - responses[0])
        f, _ = best_fit(freq, responses[0])
        k_of_f, _ = best_fit(freq, compression_response(freq, responses, table, k_dc),
                             COMPRESSION_ORDERS)
        weights.append(table)
        gain.append(g)
        feedthrough.append(f)
        compression.append(k_of_f)
        compression_dc.append(k_dc)
        errors.append(error_g)
    model = EqualizerModel(stages, gain, feedthrough, weights, compression, compression_dc)
    return model, max(errors)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def targets_from_environment():
    text = os.environ.get("NOTCH_TARGETS_GHZ", "4 5 6")
    try:
        targets = [float(x) * 1e9 for x in text.replace(",", " ").split()]
    except ValueError:
        raise MeasureError("NOTCH_TARGETS_GHZ must hold numbers in GHz") from None
    if not targets:
        raise MeasureError("no notch target given")
    for target in targets:
        check_target(target)
    return targets


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/notch")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    targets = targets_from_environment()
    includes = header_lines(folder)

    line_freq, points, levels = line_response(folder, includes)
    # the five taps are one circuit at a corner without mismatch
    tap_data = [tap_response(folder, includes, MEASURED_TAP, levels)] * TAPS
    model, fit_error = build_model(line_freq, points, tap_data)
    model.save(folder / "model.json")
    print("fit_error_db = %.4f" % fit_error)

    depths, chosen = {}, {}
    for target in targets:
        codes, predicted = find_codes(model, target)
        name = "at%dmhz" % round(target / 1e6)
        freq, response, exact = whole_circuit(folder, includes, codes, [target], name)
        depth = 20 * np.log10(abs(exact[REFERENCE]) / abs(exact[target]))
        depths[target] = depth
        chosen[name] = {"target": target, "codes": codes, "predicted_db": predicted,
                        "simulated_db": float(depth)}
        label = "%gghz" % (target / 1e9)
        label = label.replace(".", "p")
        for k, code in enumerate(codes):
            print("code_%s_tap%d = %d" % (label, k, code))
        print("predicted_%s_db = %.3f" % (label, predicted))
        print("notch_%s_db = %.3f" % (label, depth))
        print("gain_300mhz_%s = %.4f" % (label, abs(exact[REFERENCE])))

        # predicted against simulated
        predicted_response = model.response(codes, freq)
        print("response at %s (f, predicted dB, simulated dB):" % label)
        for f in (300e6, 1e9, 2e9, 3e9, 4e9, 5e9, 6e9, 8e9, 10e9):
            i = int(np.argmin(np.abs(freq - f)))
            print("  %6.2f GHz  %7.2f  %7.2f" % (freq[i] / 1e9, 20 * np.log10(abs(predicted_response[i])),
                                               20 * np.log10(abs(response[i]))))
    (folder / "codes.json").write_text(json.dumps(chosen, indent=1))
    print("notch_db = %.3f" % min(depths.values()))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--check"]:
            targets_from_environment()
            sys.exit(0)
        main()
    except (MeasureError, ngspice.SimulationError) as err:
        print("notch: %s" % err, file=sys.stderr)
        sys.exit(1)
