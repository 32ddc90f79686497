# ----------------------------------------------------------------------
# calibration.py        One weight reading on the whole core
# ----------------------------------------------------------------------

import re
import sys

import numpy as np

from benches import deck, ngspice
from benches import trim
from benches.calibration_reading import (CLOCK_PERIOD, DECISION_CYCLES, STATE_SETTLE_CYCLES, STATES, TAPS,
                                         TEST_CODE, phases, reading, state_code)
from benches.measure import MeasureError
from benches.trim_search import BITS, FULL_CODE
from model.fit import code_bits

# The last tap at its largest bit carries the test step through the whole
# line and moves the output furthest, so it reads the line, the tap and
# the ruler's wider codes together. One pair is the least that the logic
# runs, and its 24 decisions already take about 5 CPU minutes on the whole
# core; more pairs would only narrow the random part of the error.
BENCH_TAP = 4
BENCH_STATE = STATES.index(16)
BENCH_PAIRS = 1
DITHER_SEED = 7

# .noise of the comparator with its bias, clock low, both inputs at the
# summer's output level. Below 1 MHz the noise is common to the decisions
# of one reading, so it is left out of the dither.
NOISE_START = 1e6
NOISE_STOP = 200e9
COMPARATOR_LEVEL = "{vdd-0.35}"

# Operating points run in one DC sweep. Every point of the core needs gmin
# stepping, which KLU runs about three times faster.
NO_DIRECT_ATTEMPT = ".option noopiter\n"
KLU_TABLE = ".option noopiter klu\n"


# ----------------------------------------------------------------------
# Arithmetic on operating points
# ----------------------------------------------------------------------

def check_transfer(codes, transfer):
    """Trim codes -31..31 in order and the output that each one removes."""
    codes = np.asarray(codes, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if codes.shape != transfer.shape or list(codes) != list(range(-FULL_CODE, FULL_CODE + 1)):
        raise MeasureError("trim transfer needs every code from %d to %d" % (-FULL_CODE, FULL_CODE))
    if not np.all(np.isfinite(transfer)):
        raise MeasureError("trim transfer holds nan or inf")
    if not np.all(np.diff(transfer) > 0):
        raise MeasureError("trim transfer is not monotonic")
    if transfer[FULL_CODE] != 0.0:
        raise MeasureError("trim transfer is not zero at code 0")
    return codes, transfer


def trim_step(codes, transfer):
    """Mean step of the trim DAC over its range, in volts."""
    codes, transfer = check_transfer(codes, transfer)
    return (transfer[-1] - transfer[0]) / (codes[-1] - codes[0])


def fractional_code(codes, transfer, output):
    """Trim code, between whole codes, that nulls an untrimmed output.

    transfer holds, for each code, how far that code lowers the output
    from its level at code 0. The search finds the same point to within
    its truncation, on the same part's own steps.
    """
    codes, transfer = check_transfer(codes, transfer)
    if not np.isfinite(output):
        raise MeasureError("output is not a number")
    if not transfer[0] <= output <= transfer[-1]:
        raise MeasureError("output of %.3g V is beyond the trim range" % output)
    return float(np.interp(output, transfer, codes))


def op_difference(codes, transfer, outputs, tap_codes):
    """What a reading of one pair measures, in trim steps, from operating points.

    outputs maps (tap code, test code) to the untrimmed output, and
    tap_codes gives the (tap code, test code) of the measure phase, then
    of the reference phase, as phases() does.
    """
    total = 0.0
    for sign, (tap_code, test) in zip((1, -1), tap_codes):
        for key in ((tap_code, test), (tap_code, -test)):
            if key not in outputs:
                raise MeasureError("no operating point at tap code %d, test code %d" % key)
        plus = fractional_code(codes, transfer, outputs[(tap_code, test)])
        minus = fractional_code(codes, transfer, outputs[(tap_code, -test)])
        total += sign * (plus - minus)
    return total


def error_pct(reading_steps, difference_steps, full_steps):
    """Reading's error against the operating points, in % of a full tap's reading."""
    values = (reading_steps, difference_steps, full_steps)
    if not all(np.isfinite(v) for v in values):
        raise MeasureError("reading, difference or full reading is not a number")
    if full_steps <= 0:
        raise MeasureError("full tap's reading of %g steps is not positive" % full_steps)
    return 100.0 * (reading_steps - difference_steps) / full_steps


def op_decide(outputs, transfer, draws, tap, offset=0.0):
    """A comparator on the operating points, for reading().

    Each decision sees the untrimmed output less the trial code's transfer,
    plus the comparator's offset and its own dither draw, in the order in
    which the bench draws them. transfer runs over the codes -31..31.
    """
    if len(transfer) != 2 * FULL_CODE + 1:
        raise MeasureError("trim transfer needs every code from %d to %d" % (-FULL_CODE, FULL_CODE))
    index = [0]

    def decide(codes, test_code, trial):
        if index[0] >= len(draws):
            raise MeasureError("reading took more than %d decisions" % len(draws))
        key = (codes[tap], test_code)
        if key not in outputs:
            raise MeasureError("no operating point at tap code %d, test code %d" % key)
        level = outputs[key] + offset - transfer[trial + FULL_CODE] + draws[index[0]]
        index[0] += 1
        return 1 if level > 0 else 0

    return decide


def replay(outputs, transfer, draws, tap, state, pairs, test=TEST_CODE):
    """The reading that an ideal comparator gives on the operating points."""
    return reading(op_decide(outputs, transfer, draws, tap), tap, state, pairs, test) / (2.0 * pairs)


def lead_code(trial):
    """Trim code that the logic holds in the period before a trial code.

    The logic writes the code decided so far first, which is the trial
    without its lowest set bit, and sets that bit a period later.
    """
    magnitude = abs(trial)
    if magnitude > FULL_CODE:
        raise MeasureError("trial code %d outside the trim range" % trial)
    decided = magnitude & (magnitude - 1)
    return -decided if trial < 0 else decided


# ----------------------------------------------------------------------
# Comparator noise
# ----------------------------------------------------------------------

def noise_deck(header, netlist):
    return (deck.title("comparator noise before the strobe") + deck.includes(header, netlist, trim.LOAD) + """
vvcc   vcc   0 {{vdd}}
vvdig  vdig  0 {{vdig}}
vbench bench 0 {{vdd}}
iiref  bench iref 100u
vpd    pd    0 0

* outputs that feed other blocks in the core sink into vss here
xbias iref pd pdh pdhb 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 ib_cmp 0
+ vcc vdig 0 bias

* inputs at the summer's output level; the 50 ohm stand-ins add no noise
vcm   cm 0 {level}
vin   in_src cm dc 0 ac 1
rsp   in_src in_p 50 noisy=0
rsn   cm in_n 50 noisy=0
vload vload 0 {{vdd}}
xload in_p in_n vload 0 limamp_load

* strobe and swap low, as between decisions
vclk  clk  0 0
vswap swap 0 0
xcmp  in_p in_n swap clk q ib_cmp pdh pdhb vcc vdig 0 comparator
cq    q 0 10f

.control
noise v(xcmp.pre_a, xcmp.pre_b) vin dec 20 {start:g} {stop:g}
setplot noise2
print onoise_total
setplot noise1
let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
print gain
.endc
.end
""".format(level=COMPARATOR_LEVEL, start=NOISE_START, stop=NOISE_STOP))


def input_noise(log):
    """Comparator's input-referred rms noise, in volts, from a .noise log."""
    found = ngspice.figures(log)
    for name in ("onoise_total", "gain"):
        if name not in found or not np.isfinite(found[name]):
            raise MeasureError("noise run printed no %s" % name)
    if found["gain"] <= 1.0 or found["onoise_total"] <= 0.0:
        raise MeasureError("noise run gave gain %g and output noise %g" % (found["gain"], found["onoise_total"]))
    return found["onoise_total"] / found["gain"]


# ----------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------

def table_rows(state, test):
    """(tap code, test code, trim code) of every operating point, in sweep order.

    The trim DAC's bits come first, each alone of either sign, then the
    reading's phases and a full tap at code 31 against code 0, each at plus
    and minus the test code.
    """
    rows = [(0, 0, 0)]
    for bit in range(BITS):
        rows += [(0, 0, 1 << bit), (0, 0, -(1 << bit))]
    wanted = [pair for pair in phases(state, test)] + [(FULL_CODE, test), (0, test)]
    for tap_code, code in wanted:
        for key in ((tap_code, code, 0), (tap_code, -code, 0)):
            if key not in rows:
                rows.append(key)
    return rows


def bitwise_transfer(bits):
    """Output removed by every trim code, from its bits alone.

    bits maps each one-bit code of either sign to the output that it
    removes. The bits' currents add on the summer's low input impedance.
    """
    transfer = []
    for code in range(-FULL_CODE, FULL_CODE + 1):
        total = 0.0
        for bit in range(BITS):
            if abs(code) & (1 << bit):
                key = (1 << bit) if code > 0 else -(1 << bit)
                if key not in bits or not np.isfinite(bits[key]):
                    raise MeasureError("no trim bit at code %d" % key)
                total += bits[key]
        transfer.append(total)
    return transfer


def swept_sources(prefix, codes):
    """Six bit sources of one code bus, stepped by the sweep's index."""
    lines = []
    for bit in range(5, -1, -1):
        levels = []
        for index, code in enumerate(codes):
            bits = code_bits(code)
            levels.append("%d, %s" % (index, "{vdig}" if bits[5 - bit] else "0"))
        lines.append("b%s_%d %s_%d_src 0 v = pwl(v(index), %s)" % (prefix, bit, prefix, bit, ", ".join(levels)))
    return lines


def sweep_deck(header, netlist, core, swept, count, probes=()):
    """Operating points of the core, its code buses stepped row by row.

    swept maps a bus prefix (c0..c4, s, t) to its code at every row, and
    probes adds (name, expression) columns beside the output.
    """
    text = deck.core([0] * TAPS)
    for prefix, codes in swept.items():
        if len(codes) != count:
            raise MeasureError("bus %s holds %d codes for %d rows" % (prefix, len(codes), count))
        for bit, line in zip(range(5, -1, -1), swept_sources(prefix, codes)):
            held = "v%s_%d %s_%d_src 0 dc 0" % (prefix, bit, prefix, bit)
            if held not in text:
                raise MeasureError("core deck holds no source %s" % held)
            text = text.replace(held, line)
    names = " ".join(["row", "out"] + [name for name, _ in probes])
    lets = "".join("let %s = %s\n" % probe for probe in probes)
    control = (".control\nset wr_singlescale\nset wr_vecnames\n"
               "dc vindex 0 %d 1\nlet row = v(index)\nlet out = v(out_p)-v(out_n)\n%s"
               "wrdata table.dat %s\n.endc\n.end\n" % (count - 1, lets, names))
    return (deck.title("operating points of one reading") + deck.includes(header, netlist, core, trim.LOAD)
            + NO_DIRECT_ATTEMPT + deck.SUPPLIES + deck.driver(ac=False) + "vindex index 0 dc 0\n"
            + text + control)


def table_deck(header, netlist, core, tap, rows):
    swept = {"c%d" % tap: [r[0] for r in rows], "s": [r[1] for r in rows], "t": [r[2] for r in rows]}
    return sweep_deck(header, netlist, core, swept, len(rows))


def run_sweep(folder, text, count, columns=("out",)):
    """Columns of a sweep deck's rows; KLU first, and ngspice's own solver if it stops."""
    try:
        ngspice.run(text.replace(NO_DIRECT_ATTEMPT, KLU_TABLE), folder, "table")
    except ngspice.SimulationError as err:
        if not any(stop in str(err).lower() for stop in trim.KLU_FAILURES):
            raise
        ngspice.run(text, folder, "table_sparse")
    table = ngspice.read_table(folder / "table.dat", ["row"] + list(columns))
    if len(table["row"]) != count or not np.allclose(table["row"], np.arange(count), atol=1e-6):
        raise MeasureError("operating-point sweep gave %d rows for %d" % (len(table["row"]), count))
    return table


def op_table(folder, header, netlist, tap, rows):
    """Untrimmed output of every row."""
    table = run_sweep(folder, table_deck(header, netlist, trim.CORE, tap, rows), len(rows))
    return {row: float(out) for row, out in zip(rows, table["out"])}


# ----------------------------------------------------------------------
# Reading on transistors
# ----------------------------------------------------------------------

def schedule(pairs):
    """Start of every decision of a reading, and the reading's length, in seconds."""
    period = CLOCK_PERIOD
    starts, time = [], 0.0
    for _ in range(2):
        time += STATE_SETTLE_CYCLES * period
        for _ in range(2 * pairs * (BITS + 1)):
            starts.append(time)
            time += DECISION_CYCLES * period
    return starts, time


def strobe_source(starts, vdig):
    points = [(0.0, 0.0)]
    for start in starts:
        rise = start + (DECISION_CYCLES - 1) * CLOCK_PERIOD
        points += [(rise, 0.0), (rise + trim.EDGE, vdig),
                   (start + DECISION_CYCLES * CLOCK_PERIOD, vdig),
                   (start + DECISION_CYCLES * CLOCK_PERIOD + trim.EDGE, 0.0)]
    return "pwl(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def dither_values(count, sigma, seed=DITHER_SEED):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def dithered_core(text, starts, values):
    """The core with a dither source in series with the comparator's p input.

    Each decision sees its own draw, which changes as its codes do.
    """
    if len(starts) != len(values):
        raise MeasureError("%d dither values for %d decisions" % (len(values), len(starts)))
    points, level = [(0.0, 0.0)], 0.0
    for start, value in zip(starts, values):
        points += [(start, level), (start + trim.EDGE, value)]
        level = value
    source = "vdither dither_p out_p pwl(\n" + "\n".join(
        "+ %.6g %.6g" % point for point in points) + ")\n"
    pattern = re.compile(r"^(xcmp\s+)out_p(\s)", re.MULTILINE)
    changed, count = pattern.subn(r"\1dither_p\2", text)
    if count != 1 or ".ends equalizer_core" not in changed:
        raise MeasureError("core has no single comparator on out_p")
    return changed.replace(".ends equalizer_core", source + ".ends equalizer_core")


def reading_run(folder, vdig, options, log, sigma, pairs=BENCH_PAIRS, tap=BENCH_TAP, state=BENCH_STATE):
    starts, length = schedule(pairs)
    core = folder / "equalizer_core_dithered.sp"
    core.write_text(dithered_core(trim.CORE.read_text(), starts, dither_values(len(starts), sigma)))
    bench = trim.Bench(folder, vdig, options, log, cycles=DECISION_CYCLES, core=core,
                       strobe=strobe_source(starts, vdig), duration=length + CLOCK_PERIOD)
    per_phase = 2 * pairs * (BITS + 1)
    count = [0]

    # each phase opens with the logic's settle, codes set and no strobe
    def decide(codes, test, trial):
        if count[0] % per_phase == 0:
            bench.hold(codes, 0, 0, test, length=STATE_SETTLE_CYCLES * CLOCK_PERIOD)
        if abs(bench.elapsed - starts[count[0]]) > 1e-12:
            raise MeasureError("decision %d starts at %g s, not %g s" % (count[0], bench.elapsed, starts[count[0]]))
        count[0] += 1
        return bench.decide(codes, trial, 0, test, lead_code(trial))

    result = reading(decide, tap, state, pairs)
    if count[0] != len(starts):
        raise MeasureError("reading took %d decisions where the logic takes %d" % (count[0], len(starts)))
    bench.session.command("rusage all")
    return result, count[0]


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def figures_of(folder, vdig, options, log):
    header, netlist = ngspice.header_and_netlist()
    noise_log = ngspice.run(noise_deck(header, netlist), folder, "noise")
    sigma = input_noise(noise_log)

    rows = table_rows(BENCH_STATE, TEST_CODE)
    points = op_table(folder, header, netlist, BENCH_TAP, rows)
    codes = list(range(-FULL_CODE, FULL_CODE + 1))
    zero = points[(0, 0, 0)]
    transfer = bitwise_transfer({code: zero - points[(0, 0, code)] for _, _, code in rows if code})
    outputs = {(tap_code, test): points[(tap_code, test, 0)] for tap_code, test, trim_code in rows if trim_code == 0}
    step = trim_step(codes, transfer)
    difference = op_difference(codes, transfer, outputs, phases(BENCH_STATE, TEST_CODE))
    full = op_difference(codes, transfer, outputs, ((FULL_CODE, TEST_CODE), (0, TEST_CODE)))
    ideal = np.array(codes) * step
    bit_errors = np.abs(np.array(transfer) - ideal) / step

    total, decisions = reading_run(folder, vdig, options, log, sigma)
    steps = total / (2.0 * BENCH_PAIRS)
    error = error_pct(steps, difference, full)
    starts, _ = schedule(BENCH_PAIRS)
    ideal_comparator = replay(outputs, transfer, dither_values(len(starts), sigma), BENCH_TAP, BENCH_STATE,
                              BENCH_PAIRS)
    return {
        "tap": "%d" % BENCH_TAP,
        "state_code": "%d" % state_code(BENCH_STATE),
        "pairs": "%d" % BENCH_PAIRS,
        "test_code": "%d" % TEST_CODE,
        "decisions": "%d" % decisions,
        "comparator_noise_uv": "%.1f" % (sigma * 1e6),
        "trim_step_mv": "%.4f" % (step * 1e3),
        "dither_steps": "%.3f" % (sigma / step),
        "trim_inl_max_steps": "%.3f" % bit_errors.max(),
        "reading_steps": "%.4f" % steps,
        "replay_steps": "%.4f" % ideal_comparator,
        "op_difference_steps": "%.4f" % difference,
        "full_tap_steps": "%.4f" % full,
        "reading_error_signed_pct": "%.3f" % error,
        "reading_error_pct": "%.3f" % abs(error),
    }


def main(argv):
    trim.settings_main(argv, "calibration", "benches.calibration", "reading", lambda *args: figures_of(*args))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ngspice.SimulationError) as err:
        print("calibration: %s" % err, file=sys.stderr)
        sys.exit(1)
