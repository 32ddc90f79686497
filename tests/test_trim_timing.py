# ----------------------------------------------------------------------
# test_trim_timing.py   Trim bench keeps the logic's decision timing
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from benches import trim
from benches.measure import MeasureError
from benches.trim_search import wake_trim

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "logic" / "equalizer_control.sv", ROOT / "build" / "logic" / "sg13g2_lgcp_1.v",
           ROOT / "build" / "logic" / "sg13g2_or2_1.v",
           ROOT / "tests" / "cases" / "trim_timing_tb.sv"]
PRIMITIVES = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    sources = SOURCES + [Path(os.environ["PDK_ROOT"]) / PRIMITIVES]
    for path in sources:
        assert path.is_file(), "%s is missing; run make first" % path
    out = tmp_path_factory.mktemp("timing") / "timing.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "trim_timing_tb", "-o", str(out)]
                   + [str(p) for p in sources], check=True)
    return out


def events(image, period):
    result = subprocess.run(["vvp", "-n", str(image), "+period_ns=%g" % (period * 1e9)],
                            capture_output=True, text=True, check=True)
    found = []
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0].startswith("error"):
            raise AssertionError(line)
        if len(words) == 2 and words[0] in ("change", "strobe", "read", "ready"):
            found.append((words[0], int(words[1]) * 1e-12))
    assert any(kind == "ready" for kind, _ in found), result.stdout[-500:]
    return found


def decision_timing(found):
    """Per strobe: time since the last code change, and time to the read.

    A strobe with no change since the previous read has no interval to
    its codes (the first decision follows the settle phase). A change
    while the strobe is high fails. Events of one instant are taken as
    read, change, strobe, because the logic changes codes on the edge
    that reads.
    """
    order = {"read": 0, "change": 1, "strobe": 2, "ready": 3}
    intervals, reads = [], []
    last_change, strobe = None, None
    for kind, time in sorted(found, key=lambda event: (event[1], order[event[0]])):
        if kind == "change":
            if strobe is not None:
                raise ValueError("code changed at %g s while the strobe was high" % time)
            last_change = time
        elif kind == "strobe":
            strobe = time
            if last_change is not None:
                intervals.append(time - last_change)
            last_change = None
        elif kind == "read" and strobe is not None:
            reads.append(time - strobe)
            strobe = None
    return intervals, reads


def test_decision_timing_of_a_known_sequence():
    found = [("change", 0.0), ("strobe", 20e-9), ("change", 40e-9), ("read", 40e-9),
             ("change", 70e-9), ("strobe", 80e-9), ("read", 110e-9)]
    intervals, reads = decision_timing(found)
    assert intervals == pytest.approx([20e-9, 10e-9])
    assert reads == pytest.approx([20e-9, 30e-9])
    with pytest.raises(ValueError):
        decision_timing([("strobe", 0.0), ("change", 5e-9), ("read", 20e-9)])


def test_bench_waits_as_the_logic_does(image):
    intervals, reads = decision_timing(events(image, trim.CLOCK_PERIOD))
    decisions = len(wake_trim(lambda code, swap: 0, lambda code, swap: 1)["trials"])
    assert len(reads) == decisions
    assert len(intervals) == decisions - 1
    assert min(intervals) == pytest.approx(trim.CODE_TO_STROBE, abs=1e-12)
    assert set(round(r * 1e12) for r in reads) == {round(trim.STROBE_TO_READ * 1e12)}


def test_bench_clock_is_the_wake_bench_clock():
    deck = (ROOT / "benches" / "wake.sp").read_text()
    match = re.search(r"^\.model clock\s+d_osc .*freq_array=\[([-+0-9.eE]+) ([-+0-9.eE]+)\]", deck, re.MULTILINE)
    assert match, "wake deck has no clock model"
    assert float(match.group(1)) == float(match.group(2))
    assert trim.CLOCK_PERIOD == pytest.approx(1 / float(match.group(1)))


def test_unknown_settings_fail():
    with pytest.raises(MeasureError):
        trim.main(["trim", "--settings", str(len(trim.ATTEMPTS))])
    with pytest.raises(MeasureError):
        trim.main(["trim", "extra"])


def test_a_klu_stop_runs_the_next_settings_in_a_new_process(monkeypatch, tmp_path):
    calls = []

    def stopped(folder, vdig, options, log):
        raise trim.ngspice.SimulationError("tran: Warning: singular matrix: check node x")

    class Done:
        returncode = 0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "trim_run", stopped)
    monkeypatch.setattr(trim.subprocess, "run", lambda args: calls.append(args) or Done())
    with pytest.raises(SystemExit) as stop:
        trim.main(["trim"])
    assert stop.value.code == 0
    assert calls[0][-2:] == ["--settings", "1"]


def test_the_last_settings_raise_their_failure(monkeypatch, tmp_path):
    def stopped(folder, vdig, options, log):
        raise trim.ngspice.SimulationError("tran: timestep too small")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "trim_run", stopped)
    with pytest.raises(trim.ngspice.SimulationError):
        trim.main(["trim", "--settings", str(len(trim.ATTEMPTS) - 1)])
