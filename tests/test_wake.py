# ----------------------------------------------------------------------
# test_wake.py          Deck text and log handling of the wake bench
# ----------------------------------------------------------------------

import re

import pytest

from benches import wake
from benches import ngspice


def test_deck_takes_the_cells_and_the_settings():
    text = wake.wake_deck("/h/header.spice", "/h/cells.spice", ".options chgtol=1e-13\n")
    assert ".include /h/header.spice\n.include /h/cells.spice\n" in text
    assert ".include circuits/equalizer_core.sp" not in text
    assert "$ROOT" not in text
    assert ".options chgtol=1e-13\n.control\n" in text


def test_default_settings_add_nothing():
    text = wake.wake_deck("/h/header.spice", "/h/cells.spice", "")
    assert "chgtol" not in text


def test_only_the_shim_reversal_is_tolerated(tmp_path, monkeypatch):
    line = "Error: time reversal (5e-08->4.999469894e-08) in Icarus Shim VPI!"
    assert re.search(wake.TIME_REVERSAL, line)
    assert not re.search(wake.TIME_REVERSAL, "Error: time reversal elsewhere")
    assert not re.search(wake.TIME_REVERSAL, "doAnalyses: TRAN:  Timestep too small")


def test_a_stopped_run_still_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "Error: time reversal (1e-9->0.9e-9) in Icarus Shim VPI!\ndoAnalyses: TRAN:  Timestep too small\n"
        stderr = ""

    monkeypatch.setattr(ngspice.subprocess, "run", lambda *a, **k: Result())
    monkeypatch.setattr(ngspice, "write_spiceinit", lambda folder: None)
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.run("deck\n", tmp_path, "wake_0", tolerated=wake.TIME_REVERSAL)
    Result.stdout = "Error: time reversal (1e-9->0.9e-9) in Icarus Shim VPI!\nready = 1\n"
    assert "ready" in ngspice.run("deck\n", tmp_path, "wake_0", tolerated=wake.TIME_REVERSAL)


def port_bits(source):
    """Input and output bit names of the logic, buses most significant bit first."""
    bits = {"input": [], "output": []}
    for direction, high, name in re.findall(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)",
                                             source, re.MULTILINE):
        bits[direction] += [name] if not high else ["%s_%d" % (name, b) for b in range(int(high), -1, -1)]
    return bits["input"], bits["output"]


def cosim_vectors(deck):
    match = re.search(r"^alogic \[([^\]]*)\]\s*\+?\s*\[([^\]]*)\] logic$", deck, re.MULTILINE)
    assert match, "wake deck has no alogic instance"
    return [group.replace("+", " ").split() for group in match.groups()]


def test_cosim_vectors_follow_the_logic_ports():
    inputs, outputs = port_bits((wake.ROOT / "logic" / "equalizer_control.sv").read_text())
    assert len(inputs) == 42 and len(outputs) == 69
    deck = wake.DECK.read_text()
    digital_in, digital_out = cosim_vectors(deck)
    assert len(digital_in) == len(inputs)
    assert len(digital_out) == len(outputs)
    test_bits = [digital_out[outputs.index("test_dac_%d" % b)] for b in range(5, -1, -1)]
    assert re.search(r"^atest \[%s\] \[s_5 s_4 s_3 s_2 s_1 s_0\] to_analog$" % " ".join(test_bits), deck, re.MULTILINE)
    assert re.search(r"^acal \[(lo ){7}lo\]\n\+ \[%s\] to_logic$" % " ".join(digital_in[-8:]), deck, re.MULTILINE)


def test_port_bits_read_buses_and_order():
    source = "    input  logic       clk,\n    input  logic [2:0]  cal_tap,\n    output logic [1:0] q\n"
    assert port_bits(source) == (["clk", "cal_tap_2", "cal_tap_1", "cal_tap_0"], ["q_1", "q_0"])


def test_a_deck_without_the_logic_fails():
    with pytest.raises(AssertionError):
        cosim_vectors("alogic [a b] logic\n")
