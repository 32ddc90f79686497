# ----------------------------------------------------------------------
# calibration_reading.py  Weight reading, as the control logic runs it
# ----------------------------------------------------------------------

from benches.trim_search import BITS, FULL_CODE, search

TAPS = 5

# state select: code 0, then one magnitude bit alone of each sign, then
# full code of each sign, where the notch codes lie and where a weight built
# from the bits alone is least certain (design notes 8.13)
STATES = (0, 1, 2, 4, 8, 16, -1, -2, -4, -8, -16, 31, -31)

PAIRS = 16
FRACTION_BITS = 5
TEST_CODE = 31

# The link's software starts each tap and state this many times and
# averages the results, which holds the noise of one reading of
# REPEATS * PAIRS pairs. One reading's noise of about 4 counts (1.5 % of
# the largest bit) would carry into every code near full weight. The
# nominal circuit's own calibration at typical left notches of 24.8 to
# 29.5 dB with 16 repeats and 29.8 to 40.0 dB with 64, where its nominal
# codes give 37.6 to 39.1 dB (design notes 8.11).
REPEATS = 64

# logic timing, in clock cycles
STATE_SETTLE_CYCLES = 8
DECISION_CYCLES = 3
CLOCK_PERIOD = 20e-9


def state_code(state):
    if not 0 <= state < len(STATES):
        raise ValueError("state %r outside 0..%d" % (state, len(STATES) - 1))
    return STATES[state]


def phases(state, test_code=TEST_CODE):
    """(tap code, test code) of the measure phase, then of the reference phase.

    A one-bit or full-code state is read against code 0 of the same tap,
    and code 0 against the test DAC held at zero.
    """
    code = state_code(state)
    if code == 0:
        return ((0, test_code), (0, 0))
    return ((code, test_code), (0, test_code))


def counted(code, trials):
    """A search's result in half trim steps, at the middle of the step it found.

    The search truncates its magnitude, so the output lies between its code
    and one step further out, on the side of its first decision. That
    decision's sign counts at magnitude 0 as well.
    """
    if len(trials) != BITS + 1:
        raise ValueError("a search takes %d decisions, not %d" % (BITS + 1, len(trials)))
    return 2 * code + (1 if trials[1] > 0 else -1)


def reading(decide, tap, state, pairs=PAIRS, test_code=TEST_CODE):
    """One reading of a tap at a state, in 1/(2 pairs) of a trim step.

    decide(tap_codes, test_code, trim_code) is the comparator's answer with
    its inputs unswapped: 1 when the output lies above zero. Each pair is a
    search with the test DAC at plus its code and one at minus its code,
    each counted at the middle of its step, and the reference phase's pairs
    are taken off the measure phase's.
    """
    if not 0 <= tap < TAPS:
        raise ValueError("tap %r outside 0..%d" % (tap, TAPS - 1))
    if not 0 < test_code <= FULL_CODE:
        raise ValueError("test code %r outside 1..%d" % (test_code, FULL_CODE))
    total = 0
    for sign, (tap_code, test) in zip((1, -1), phases(state, test_code)):
        codes = [0] * TAPS
        codes[tap] = tap_code
        for _ in range(pairs):
            plus = counted(*search(lambda trim, swap: decide(codes, test, trim), 0))
            minus = counted(*search(lambda trim, swap: decide(codes, -test, trim), 0))
            total += sign * (plus - minus)
    return total


def reading_cycles(pairs=PAIRS):
    """Clock cycles of one reading: two phases, each a settle and its pairs."""
    search_cycles = (BITS + 1) * DECISION_CYCLES
    return 2 * (STATE_SETTLE_CYCLES + 2 * pairs * search_cycles)


def calibration_time(repeats=REPEATS):
    """Seconds of a whole calibration: every tap and state, each read repeats times."""
    return TAPS * len(STATES) * repeats * reading_cycles() * CLOCK_PERIOD
