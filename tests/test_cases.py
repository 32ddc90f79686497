# ----------------------------------------------------------------------
# test_cases.py         Working codes agree across the benches
# ----------------------------------------------------------------------

import re
from pathlib import Path

from benches.headroom import notch_codes
from benches.supply import logic_levels

ROOT = Path(__file__).resolve().parent.parent


def test_wake_deck_loads_the_case_codes():
    deck = (ROOT / "benches" / "wake.sp").read_text()
    match = re.search(r"^ain \[rst_n pd cmp_q\n\+ ([a-z ]+)\]", deck, re.MULTILINE)
    assert match, "wake deck has no code line after its logic inputs"
    assert match.group(1).split() == logic_levels(notch_codes()).split()


def test_levels_are_sign_first():
    assert logic_levels([30, -12, 0, 0, 0]).split()[:12] == "lo hi hi hi hi lo hi lo hi hi lo lo".split()
