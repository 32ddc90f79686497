# ----------------------------------------------------------------------
# notch.py              Model-chosen codes and the notch on transistors
# ----------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import deck
from benches import ngspice
from benches.blocks import (NO_DIRECT_ATTEMPT, diff, difference_db, fitted_model, header_lines,
                            logic_level, model_responses, read_complex, wrdata)
from benches.measure import (MeasureError, density_at, fundamental, integrated_noise, snr_db,
                             worst)
from model.search import REFERENCE, check_target, ranked_codes

# whole-circuit AC grid
GRID_STEP = 100e6
GRID_STOP = 20e9

# Verilog-A model against the fit: the chosen codes and the runners-up
RANKED = 3
MODEL_SWEEP = "ac lin 200 100e6 20e9"

# output noise after each whole-circuit AC run
NOISE_SWEEP = "dec 20 1e6 10e9"
NOISE_STOP = 10e9
SAVED = "save v(out_p) v(out_n) v(in_p) v(in_n)\n"

# rated input, one tone at a time
RATED_VPPD = 0.2
PIN_TOLERANCE = 0.02
TONE_SETTLE = 0.4e-9
TONE_PERIODS = 2
TONE_STEPS = {"reference": 40, "target": 100}
SETTLED_TOLERANCE = 0.02


# ----------------------------------------------------------------------
# Whole circuit
# ----------------------------------------------------------------------

def grid(target):
    """Linear AC grid from about 100 MHz that holds REFERENCE and target exactly."""
    count = int(np.ceil((target - REFERENCE) / GRID_STEP))
    step = (target - REFERENCE) / count
    start = REFERENCE - 2 * step
    points = int((GRID_STOP - start) / step) + 1
    return start, step, points, {REFERENCE: 2, target: 2 + count}


def grid_points(freq, response, indices, name):
    """The response at each exact grid frequency, by its index in the sweep."""
    exact = {}
    for f, i in indices.items():
        if i >= freq.size or abs(freq[i] - f) > 1.0:
            raise MeasureError("AC grid of %s misses %g Hz" % (name, f))
        exact[f] = response[i]
    return exact


def rated_driver(amplitude, frequency):
    """Differential driver, 50 ohm a side, with an AC value and a tone for transients."""
    return """
* driver, 50 ohm a side
vcm    cm    0 dc {{vdd-0.3}}
vsig_p src_p cm dc 0 ac 0.5     sin(0 {a:.6g} {f:.6g})
vsig_n src_n cm dc 0 ac 0.5 180 sin(0 {m:.6g} {f:.6g})
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
""".format(a=amplitude, m=-amplitude, f=frequency)


def tone_lines(name, frequency, amplitude):
    """A transient with one tone, its step tied to the tone's period."""
    period = 1 / frequency
    steps = TONE_STEPS["reference" if frequency == REFERENCE else "target"]
    # a hair past the last period, so that rounding never loses it
    stop = (TONE_SETTLE + TONE_PERIODS * period) * (1 + 1e-6)
    return ("alter @vsig_p[sin] = [ 0 {a:.9g} {f:.9g} ]\nalter @vsig_n[sin] = [ 0 {m:.9g} {f:.9g} ]\n"
            "tran {h:.9g} {stop:.9g} 0 {h:.9g}\n"
            "let vout = v(out_p)-v(out_n)\nlet vpin = v(in_p)-v(in_n)\n"
            "wrdata {name}.dat vout vpin\n").format(
                a=amplitude, m=-amplitude, f=frequency, h=period / steps, stop=stop, name=name)


def whole_circuit(folder, includes, plan, pins):
    """Whole core at each target's codes: an AC grid, then each tone at the rated input.

    plan: (name, target, codes) for each target. pins(f): pin voltage over
    source voltage, from the line run, which sets each tone's source so
    that the pins see RATED_VPPD. One deck holds every run, and the tones
    use the trapezoidal rule, whose phase error at 100 steps a period is
    far below gear's.
    """
    amplitude = {f: RATED_VPPD / 4 / abs(pins(f)) for f in {REFERENCE} | {t for _, t, _ in plan}}
    control = ".control\nset wr_singlescale\nset wr_vecnames\n" + SAVED
    control += "option method=trap\n"
    indices = {}
    vdig = logic_level()
    for number, (name, target, codes) in enumerate(plan):
        for prefix, code in zip(deck.TAP_NAMES, codes):
            control += deck.alter_code(prefix, code, vdig)
        start, step, points, indices[name] = grid(target)
        control += "ac lin %d %.9g %.9g\n" % (points, start, start + (points - 1) * step)
        control += wrdata("%s_sweep.dat" % name, [("h", diff("out"))])[0]

        # Noise saves nothing under a save list, so the list is lifted for
        # it. Each noise run leaves a spectrum plot and a total plot.
        control += ("delete all\nnoise v(out_p,out_n) vsig_p %s\n%s"
                    "setplot noise%d\nwrdata %s_noise.dat onoise_spectrum\n"
                    % (NOISE_SWEEP, SAVED, 2 * number + 1, name))
        control += tone_lines("%s_reference" % name, REFERENCE, amplitude[REFERENCE])
        control += tone_lines("%s_target" % name, target, amplitude[target])
    text = (deck.title("notch whole circuit") + includes + deck.SUPPLIES
            + rated_driver(amplitude[REFERENCE], REFERENCE) + deck.core(plan[0][2])
            + NO_DIRECT_ATTEMPT + control + ".endc\n.end\n")
    ngspice.run(text, folder, "whole")

    results = {}
    for name, target, codes in plan:
        freq, data = read_complex(folder / ("%s_sweep.dat" % name), ["h"])
        exact = grid_points(freq, data["h"], indices[name], name)
        rated = {f: tone_gain(folder / ("%s_%s.dat" % (name, kind)), f)
                 for kind, f in (("reference", REFERENCE), ("target", target))}
        noise = ngspice.read_table(folder / ("%s_noise.dat" % name), ["frequency", "onoise_spectrum"])
        results[name] = (freq, data["h"], exact, rated, (noise["frequency"], noise["onoise_spectrum"]))
    return results


def tone_gain(path, frequency, vppd=RATED_VPPD):
    """Output over pin fundamental, and the pins' amplitude in Vppd.

    The last whole period must agree with the whole record, else the start
    has not settled.
    """
    table = ngspice.read_table(path, ["time", "vout", "vpin"])
    time = table["time"]

    def gain(start, periods):
        pin = fundamental(time, table["vpin"], frequency, start, periods)
        return fundamental(time, table["vout"], frequency, start, periods) / pin, 2 * abs(pin)

    whole, pins = gain(TONE_SETTLE, TONE_PERIODS)
    last, _ = gain(TONE_SETTLE + (TONE_PERIODS - 1) / frequency, 1)
    if abs(last - whole) > SETTLED_TOLERANCE * abs(whole):
        raise MeasureError("%s: the tone at %.4g GHz has not settled" % (path.name, frequency / 1e9))
    if abs(pins - vppd) > PIN_TOLERANCE * vppd:
        raise MeasureError("%s: the pins saw %.1f mVppd, not %.1f" % (path.name, pins * 1e3, vppd * 1e3))
    return whole, pins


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


def label_of(target):
    return ("%gghz" % (target / 1e9)).replace(".", "p")


def va_difference(folder, model, code_sets):
    """Print the Verilog-A model's largest difference from the fit over the searched codes."""
    freq, responses = model_responses(folder, model, code_sets, MODEL_SWEEP)
    differences = [difference_db(va, model.response(codes, freq))
                   for codes, va in zip(code_sets, responses)]
    for codes, difference in zip(code_sets, differences):
        print("va against fit at codes %s: %.2e dB" % (" ".join("%d" % c for c in codes), difference))
    print("va_difference_db = %.3g" % max(differences))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/notch")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    includes = header_lines(folder)
    if os.environ.get("NOTCH_SWEEP") == "amplitude":
        from benches import amplitude
        amplitude.main(folder, includes)
        return
    if os.environ.get("NOTCH_SWEEP") == "channel":
        from benches import channel
        channel.main(folder, includes)
        return
    targets = targets_from_environment()

    model, fit_error, (line_freq, _, pins, _) = fitted_model(folder, includes)
    print("fit_error_db = %.4f" % fit_error)

    plan, searched = [], []
    for target in targets:
        ranked = ranked_codes(model, target, RANKED)
        codes, predicted, _ = ranked[0]
        plan.append(("at%dmhz" % round(target / 1e6), target, codes, predicted))
        searched += [entry[0] for entry in ranked]
    va_difference(folder, model, searched)

    def pin_ratio(f):
        return np.interp(f, line_freq, pins.real) + 1j * np.interp(f, line_freq, pins.imag)

    results = whole_circuit(folder, includes, [entry[:3] for entry in plan], pin_ratio)

    depths, rated, chosen = {}, {}, {}
    for name, target, codes, predicted in plan:
        freq, response, exact, tones, (noise_freq, noise_density) = results[name]
        label = label_of(target)
        depth = 20 * np.log10(abs(exact[REFERENCE]) / abs(exact[target]))
        (reference, reference_vppd), (at_target, target_vppd) = tones[REFERENCE], tones[target]
        depth_rated = 20 * np.log10(abs(reference) / abs(at_target))
        depths[label], rated[label] = depth, depth_rated
        chosen[name] = {"target": target, "codes": codes, "predicted_db": predicted,
                        "simulated_db": float(depth), "rated_db": float(depth_rated)}
        for k, code in enumerate(codes):
            print("code_%s_tap%d = %d" % (label, k, code))
        print("predicted_%s_db = %.3f" % (label, predicted))
        print("notch_%s_db = %.3f" % (label, depth))
        print("gain_300mhz_%s = %.4f" % (label, abs(exact[REFERENCE])))
        print("notch_rated_%s_db = %.3f" % (label, depth_rated))
        print("rated_gain_300mhz_%s = %.4f" % (label, abs(reference)))
        print("rated_pins_%s_mvppd = %.1f" % (label, target_vppd * 1e3))

        # noise, referred to the pins through the AC run's own gain
        output_rms = integrated_noise(noise_freq, noise_density, NOISE_STOP)
        pin_gain = abs(exact[REFERENCE]) / abs(pin_ratio(REFERENCE))
        print("noise_out_%s_uvrms = %.1f" % (label, output_rms * 1e6))
        print("noise_out_300mhz_%s_nv = %.2f" % (label, density_at(noise_freq, noise_density, REFERENCE) * 1e9))
        print("noise_in_300mhz_%s_nv = %.1f"
              % (label, density_at(noise_freq, noise_density, REFERENCE) / pin_gain * 1e9))
        print("snr_rated_%s_db = %.1f" % (label, snr_db(RATED_VPPD / 2 * abs(reference), output_rms)))

        # predicted against simulated
        predicted_response = model.response(codes, freq)
        print("response at %s (f, predicted dB, simulated dB):" % label)
        for f in (300e6, 1e9, 2e9, 3e9, 4e9, 5e9, 6e9, 8e9, 10e9):
            i = int(np.argmin(np.abs(freq - f)))
            print("  %6.2f GHz  %7.2f  %7.2f" % (freq[i] / 1e9, 20 * np.log10(abs(predicted_response[i])),
                                               20 * np.log10(abs(response[i]))))
    (folder / "codes.json").write_text(json.dumps(chosen, indent=1))
    print("notch_db = %.3f" % worst(depths, "min")[1])
    print("notch_rated_db = %.3f" % worst(rated, "min")[1])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError) as err:
        print("notch: %s" % err, file=sys.stderr)
        sys.exit(1)
