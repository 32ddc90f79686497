# ----------------------------------------------------------------------
# model.py              Each tap alone, Verilog-A model against transistors
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

from benches import deck
from benches import ngspice
from benches.blocks import (NO_DIRECT_ATTEMPT, diff, difference_db, fitted_model, header_lines,
                            logic_level, model_responses, read_complex, wrdata)
from benches.measure import MeasureError
from model.fit import FULL_CODE, TAPS

# full weight both ways, and a middle code of the sign that the notch
# codes give the inner taps
CODES = (FULL_CODE, -FULL_CODE, -12)

# Every case is an operating point of the whole core, so the grid is
# coarse; the responses are smooth up to 6 GHz with one tap on.
SWEEP = "ac lin 20 300e6 6e9"

# A gmin step that gives up after 30 Newton iterations, not 50, cut the
# core's operating point from about 960 to 410 iterations at fast and from
# about 620 to 420 at slow (typical: 315 against 330). A deck that fails
# with it runs again with ngspice's own limit.
QUICK_STEPS = ".option itl2=30\n"


def label(tap, code):
    return "tap%d_%s%d" % (tap, "m" if code < 0 else "p", abs(code))


def cases():
    """(tap, code, five codes) of every tap alone at every code."""
    out = []
    for tap in range(TAPS):
        for code in CODES:
            codes = [0] * TAPS
            codes[tap] = code
            out.append((tap, code, codes))
    return out


def core_alone(folder, includes, plan, name="core"):
    """Whole core at each set of codes in turn, one AC run a set.

    Returns the frequencies, one response a case, and whether the deck
    had to run again with ngspice's own gmin step limit. ngspice's message
    stays in the first run's log, because signoff takes an error message
    in the bench's output for a failed run.
    """
    try:
        return core_run(folder, includes, plan, name, QUICK_STEPS) + (False,)
    except ngspice.SimulationError:
        (folder / (name + ".log")).rename(folder / (name + "_quick.log"))
        print("%s runs again with ngspice's own gmin step limit, see %s_quick.log" % (name, name))
    return core_run(folder, includes, plan, name, "") + (True,)


def core_run(folder, includes, plan, name, options):
    vdig = logic_level()
    control = ".control\nset wr_singlescale\nset wr_vecnames\n"
    for tap, code, codes in plan:
        for prefix, value in zip(deck.TAP_NAMES, codes):
            control += deck.alter_code(prefix, value, vdig)
        control += SWEEP + "\n" + wrdata("%s.dat" % label(tap, code), [("h", diff("out"))])[0]
    text = (deck.title("each tap alone on the whole core") + includes + deck.SUPPLIES + deck.driver()
            + deck.core(plan[0][2]) + NO_DIRECT_ATTEMPT + options + control + ".endc\n.end\n")
    ngspice.run(text, folder, name)
    responses = []
    for tap, code, _ in plan:
        freq, data = read_complex(folder / ("%s.dat" % label(tap, code)), ["h"])
        responses.append(data["h"])
    return freq, responses


def compare(plan, core_freq, core, model_freq, model):
    """Largest dB difference of each case, after checking both ran the same grid."""
    if core_freq.size != model_freq.size or abs(core_freq - model_freq).max() > 1.0:
        raise MeasureError("model and core were swept on different grids")
    if core_freq.max() > 6e9 * (1 + 1e-9):
        raise MeasureError("the comparison runs up to 6 GHz only")
    return {label(tap, code): difference_db(va, transistors)
            for (tap, code, _), va, transistors in zip(plan, model, core)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    includes = header_lines(folder)

    model, fit_error, _ = fitted_model(folder, includes, store=False)
    print("fit_error_db = %.4f" % fit_error)

    plan = cases()
    core_freq, core, again = core_alone(folder, includes, plan)
    print("core_run_again = %d" % again)
    model_freq, va = model_responses(folder, model, [codes for _, _, codes in plan], SWEEP)
    errors = compare(plan, core_freq, core, model_freq, va)
    for tap, code, _ in plan:
        print("error_%s_db = %.4f" % (label(tap, code), errors[label(tap, code)]))
    worst = max(errors, key=errors.get)
    print("worst case: %s" % worst)
    print("tap_error_db = %.4f" % errors[worst])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError) as err:
        print("model: %s" % err, file=sys.stderr)
        sys.exit(1)
