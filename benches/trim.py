# ----------------------------------------------------------------------
# trim.py               Offset trim on one mismatch sample
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import deck
from benches.headroom import notch_codes
from benches import ngspice
from model.fit import TAPS
from benches.measure import MeasureError, offset_mv
from benches.session import Session
from benches.trim_search import wake_trim

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "equalizer_core.sp"
LOAD = ROOT / "benches" / "limamp_load.sp"

# decision timing of the logic at its 50 MHz clock
CLOCK_PERIOD = 20e-9
CODE_TO_STROBE = CLOCK_PERIOD
STROBE_TO_READ = CLOCK_PERIOD
SETTLED_BEFORE_STROBE = 0.2e-9
EDGE = 100e-12
MAX_STEP = 2e-9

SAVED = ".save v(out_p) v(out_n) v(cmp_q)\n"

# Numerical settings, tried in turn. The project's reltol of 1e-4 also
# scales the charge floor of the truncation error, reltol times chgtol, and
# the first keeps that floor at ngspice's default of 1e-17 C, which halves
# the steps spent on the latch and the DAC switches. The kit's HBT
# self-heating can turn a Newton iterate into NaN at a strobe, which stops
# the transient with a timestep too small, and which settings meet it
# depends on the sample. A run stopped so is taken again with the project's
# own floor, which gave the same codes and offsets within 10 uV where both
# finished.
#
# KLU factors the core about four times faster than ngspice's own solver
# and gave the same codes and offsets, but it finds a singular matrix at
# some operating points of the kit's devices. KLU goes first with each
# charge floor, and the default solver after it.
ATTEMPTS = [".options chgtol=1e-13 klu\n", ".options klu\n", ".options chgtol=1e-13\n", ""]
TIMESTEP_TOO_SMALL = "timestep too small"
KLU_FAILURES = ("timestep too small", "operating point", "singular matrix", "gmin stepping failed")


class Bench:
    """One transient, halted at the end of every decision.

    A decision is a segment of cycles clock periods: the codes change where
    the previous segment halted, the strobe rises a clock period before the
    segment ends, and the comparator is read at its end, as the strobe
    starts to fall. The logic sets its last trial code one period before
    each strobe as well. Halting instead of starting a new transient saves
    an operating point a decision.

    With three cycles a decision, as the weight reading runs them, the
    first period holds the code decided so far and the second the trial.
    A caller whose decisions do not follow each other at a fixed period
    passes its own strobe source.
    """

    def __init__(self, folder, vdig, options=ATTEMPTS[0], log="trim.log", cycles=2, core=CORE,
                 strobe=None, duration=None, saved=SAVED):
        header, netlist = ngspice.header_and_netlist()
        if cycles not in (2, 3):
            raise MeasureError("a decision takes 2 or 3 clock periods, not %r" % (cycles,))
        self.vdig = vdig
        self.cycles = cycles
        self.segment = cycles * CLOCK_PERIOD
        self.duration = 40 * self.segment if duration is None else duration
        self.session = Session(folder / log)
        if strobe is None:
            strobe = "pulse(0 {vdig} %g %g %g %g %g)" % (
                self.segment - STROBE_TO_READ, EDGE, EDGE, STROBE_TO_READ - EDGE, self.segment)
        text = (deck.title("trim decisions") + deck.includes(header, netlist, core, LOAD) + options + saved
                + deck.SUPPLIES + deck.driver(ac=False) + deck.core([0] * TAPS))
        before = text
        text = text.replace("vclk   strobe_src 0 dc 0", "vclk   strobe_src 0 " + strobe)
        if text == before:
            raise MeasureError("core deck has no strobe source to replace")
        self.session.load(text)
        self.segments = []
        self.elapsed = 0.0

    def alter(self, lines):
        for line in lines.splitlines():
            self.session.command(line)

    def advance(self, stop):
        """Run the transient on to time stop and halt there."""
        if stop > self.duration:
            raise MeasureError("halt at %g s is past the transient's end" % stop)
        self.session.command("stop when time = %g" % stop)
        first = self.elapsed == 0.0
        self.session.halt_command("tran 20p %g 0 %g" % (self.duration, MAX_STEP) if first else "resume")
        if abs(self.session.vector("time")[-1] - stop) > 1e-12:
            raise MeasureError("transient did not halt at %g s" % stop)
        self.elapsed = stop

    def run_segment(self, codes, trim, swap, length=None, test=0, lead=None):
        """Set the codes, run, and return the comparator's level at the end.

        lead is the trim code of the first period, before the trial code.
        """
        start = self.elapsed
        self.alter("".join(deck.alter_code("c%d" % k, c, self.vdig) for k, c in enumerate(codes)))
        self.alter(deck.alter_code("s", test, self.vdig))
        self.alter(deck.alter_code("t", trim if lead is None else lead, self.vdig))
        self.session.command("alter vswap dc=%g" % (self.vdig if swap else 0.0))
        if lead is not None:
            if self.cycles != 3:
                raise MeasureError("a lead code needs three cycles a decision")
            self.advance(start + CLOCK_PERIOD)
            self.alter(deck.alter_code("t", trim, self.vdig))
        self.advance(start + (self.segment if length is None else length))
        self.segments.append({"codes": list(codes), "trim": trim, "swap": swap, "test": test, "start": start})
        return self.session.vector("cmp_q")[-1]

    def decide(self, codes, trim, swap, test=0, lead=None):
        answer = self.run_segment(codes, trim, swap, test=test, lead=lead)
        if 0.2 * self.vdig < answer < 0.8 * self.vdig:
            raise MeasureError("comparator undecided at %.3f V for code %d" % (answer, trim))
        return 1 if answer > self.vdig / 2 else 0

    def hold(self, codes, trim, swap, test=0, length=None):
        """Codes set and held for length, by default until just before the next strobe."""
        if length is None:
            length = self.segment - STROBE_TO_READ - SETTLED_BEFORE_STROBE
        self.run_segment(codes, trim, swap, length, test)

    def output(self, index):
        """Output offset in segment index, just before its strobe."""
        at = self.segments[index]["start"] + self.segment - STROBE_TO_READ - SETTLED_BEFORE_STROBE
        time = self.session.vector("time")
        out = self.session.vector("out_p") - self.session.vector("out_n")
        return float(np.interp(at, time, out))


def trim_run(folder, vdig, options, log):
    """The three searches and the trimmed output; figures by name."""
    loaded = notch_codes()
    bench = Bench(folder, vdig, options, log)
    result = wake_trim(lambda code, swap: bench.decide([0] * TAPS, code, swap),
                       lambda code, swap: bench.decide(loaded, code, swap))

    # the working output: codes loaded, before and after the trim
    untrimmed = next(i for i, s in enumerate(bench.segments)
                     if s["codes"] == loaded and s["trim"] == 0 and not s["swap"])
    bench.hold(loaded, result["final"], 0)
    before = bench.output(untrimmed)
    after = bench.output(len(bench.segments) - 1)
    bench.session.command("rusage all")
    figures = {"trim_%s_code" % name: "%d" % result[name] for name in ("first", "second", "third", "final")}
    figures["decisions"] = "%d" % (len(bench.segments) - 1)
    figures["offset_untrimmed_mv"] = "%.3f" % offset_mv(before, 0.0)
    figures["offset_trimmed_mv"] = "%.3f" % offset_mv(after, 0.0)
    return figures


def settings_main(argv, bench, module, log_stem, run):
    """Main of a transient bench that takes the settings of ATTEMPTS in turn.

    run(folder, vdig, options, log) gives the figures by name. A run that
    stops short on one of the known stops is taken again with the next
    settings, in a process of its own, because ngspice's library can't
    load a second sample's models; the log keeps ngspice's message, and
    the printed settings show the retry.
    """
    number = int(argv[2]) if len(argv) == 3 and argv[1] == "--settings" else 0
    if len(argv) not in (1, 3) or not 0 <= number < len(ATTEMPTS):
        raise MeasureError("usage: %s [--settings 0..%d]" % (bench, len(ATTEMPTS) - 1))
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/%s" % bench)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdig = float(os.environ.get("SIGNOFF_VDIG", "1.2"))
    log = "%s.log" % log_stem if number == 0 else "%s_%d.log" % (log_stem, number)
    try:
        figures = run(folder, vdig, ATTEMPTS[number], log)
    except ngspice.SimulationError as err:
        stops = KLU_FAILURES if "klu" in ATTEMPTS[number] else (TIMESTEP_TOO_SMALL,)
        if not any(text in str(err).lower() for text in stops) or number == len(ATTEMPTS) - 1:
            raise
        print("# settings %d stopped short, see %s" % (number, log), flush=True)
        sys.exit(subprocess.run([sys.executable, "-m", module, "--settings", str(number + 1)]).returncode)
    print("%s_settings = %d" % (bench, number))
    for name, value in figures.items():
        print("%s = %s" % (name, value))


def main(argv):
    settings_main(argv, "trim", "benches.trim", "trim", lambda *args: trim_run(*args))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ngspice.SimulationError) as err:
        print("trim: %s" % err, file=sys.stderr)
        sys.exit(1)
