# ----------------------------------------------------------------------
# test_trim_logic.py    Trim bench and control logic decide alike
# ----------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from benches.trim_search import wake_trim

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "logic" / "equalizer_control.sv", ROOT / "build" / "logic" / "sg13g2_lgcp_1.v",
           ROOT / "build" / "logic" / "sg13g2_or2_1.v",
           ROOT / "tests" / "cases" / "trim_replay_tb.sv"]
PRIMITIVES = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"
STEP_UV = 1600


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    sources = SOURCES + [Path(os.environ["PDK_ROOT"]) / PRIMITIVES]
    for path in sources:
        assert path.is_file(), "%s is missing; run make first" % path
    out = tmp_path_factory.mktemp("replay") / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "trim_replay_tb", "-o", str(out)]
                   + [str(p) for p in sources], check=True)
    return out


def logic_run(image, offset, loaded, comparator):
    result = subprocess.run(["vvp", "-n", str(image), "+offset=%d" % offset, "+loaded=%d" % loaded,
                             "+comparator=%d" % comparator], capture_output=True, text=True, check=True)
    trials, final = [], None
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "trial":
            trials.append(int(words[1]))
        elif words and words[0] == "final":
            final = int(words[1])
        elif words and words[0].startswith("error"):
            raise AssertionError(line)
    assert final is not None, result.stdout
    return trials, final


def behaviour(offset, comparator):
    def decide(code, swap):
        output = offset - code * STEP_UV
        return 1 if (-output if swap else output) + comparator > 0 else 0
    return decide


@pytest.mark.parametrize("offset, loaded, comparator", [
    (12000, 19000, 3100), (-12000, -4000, -3100), (700, 700, 0), (49000, 60000, -6000),
    (-60000, -30000, 2500), (0, 8300, 1600), (-2400, 2400, 4800)])
def test_same_trials_and_final_code(image, offset, loaded, comparator):
    trials, final = logic_run(image, offset, loaded, comparator)
    result = wake_trim(behaviour(offset, comparator), behaviour(loaded, comparator))
    assert trials == result["trials"]
    assert final == result["final"]
