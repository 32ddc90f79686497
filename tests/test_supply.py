# ----------------------------------------------------------------------
# test_supply.py        Supply figures from known currents
# ----------------------------------------------------------------------

import numpy as np
import pytest

from benches import supply
from benches.supply import current_figures, largest_vbe
from benches.measure import MeasureError

TIME = np.linspace(0, 400e-9, 401)


def test_active_power_ignores_the_start_and_adds_the_logic():
    # 50 mA and 1 mA after a start-up spike in the first half, 0.25 mA of logic
    core = {"time": TIME, "i_vcc": np.where(TIME < 100e-9, -0.2, -0.05),
            "i_vdig": np.full_like(TIME, -1e-3)}
    logic = {"time": TIME, "i_logic": np.full_like(TIME, -0.25e-3)}
    figures = current_figures([core, logic], "power", 3.3, 1.2)
    assert figures["active_mw"] == pytest.approx(166.5, abs=0.01)
    assert figures["vcc_current_ma"] == pytest.approx(50.0)
    assert figures["logic_current_ua"] == pytest.approx(250.0)


def test_powerdown_counts_the_input_pins_in_either_direction():
    table = {"time": TIME, "i_vcc": np.full_like(TIME, -2e-6), "i_vdig": np.full_like(TIME, -0.5e-6),
             "i_sig_p": np.full_like(TIME, 2e-6), "i_sig_n": np.full_like(TIME, -1e-6)}
    figures = current_figures([table], "powerdown", 3.3, 1.2)
    assert figures["pd_current_ua"] == pytest.approx(5.5)
    assert figures["pd_in_ua"] == pytest.approx(3.0)


def test_powerdown_takes_the_worst_stretch_of_the_clock():
    # vdig draws 7 uA with the clock running, 6 uA stopped low and 6.5 uA
    # stopped high, after a spike at the start of each stretch
    time = np.linspace(0, 240e-9, 2401)
    vdig = np.select([time < 80e-9, time < 160e-9], [-7e-6, -6e-6], -6.5e-6)
    for start in (0.0, 80e-9, 160e-9):
        vdig[(time >= start) & (time < start + 20e-9)] = -50e-6
    table = {"time": time, "i_vcc": np.full_like(time, -2e-6), "i_vdig": vdig,
             "i_sig_p": np.zeros_like(time), "i_sig_n": np.zeros_like(time)}
    figures = current_figures([table], "powerdown", 3.3, 1.2)
    assert figures["pd_clock_running_ua"] == pytest.approx(9.0)
    assert figures["pd_clock_low_ua"] == pytest.approx(8.0)
    assert figures["pd_clock_high_ua"] == pytest.approx(8.5)
    assert figures["pd_current_ua"] == pytest.approx(9.0)
    assert figures["pd_vdig_ua"] == pytest.approx(7.0)
    assert supply.worst_stretch(figures) == "clock_running"


def test_powerdown_run_short_of_its_last_stretch_fails():
    time = np.linspace(0, 200e-9, 201)
    table = {"time": time, "i_vcc": time, "i_vdig": time, "i_sig_p": time, "i_sig_n": time}
    with pytest.raises(MeasureError):
        current_figures([table], "powerdown", 3.3, 1.2)


def test_clock_runs_then_stops_low_then_high():
    words = supply.stopping_clock()[len("pwl("):-1].split()
    points = [(float(t.rstrip("n")) * 1e-9, level) for t, level in zip(words[::2], words[1::2])]
    high = lambda t: next(level for time, level in reversed(points) if time <= t) == "{vdig}"
    # rising edges every 20 ns from 10 ns while running, as the pulse source
    assert [high(t) for t in (5e-9, 15e-9, 25e-9, 35e-9, 75e-9)] == [False, True, False, True, True]
    assert not any(high(t) for t in np.arange(81e-9, 160e-9, 1e-9))
    assert all(high(t) for t in np.arange(161e-9, 240e-9, 1e-9))
    assert supply.POWERDOWN_WINDOWS[-1][2] == pytest.approx(240e-9)


def test_largest_vbe_in_both_orders():
    found = [("xq1", "c1", "b1", "e1"), ("xq2", "c2", "b2", "e2")]
    # xq1 has 0.1 V forward, xq2 0.15 V reverse, which counts as larger
    table = {"time": TIME, "n0": np.full_like(TIME, 0.3), "n1": np.full_like(TIME, 0.2),
             "n2": np.full_like(TIME, 1.0), "n3": np.full_like(TIME, 1.15)}
    probes = ["b1", "e1", "b2", "e2"]
    assert largest_vbe(table, found, probes, ["n0", "n1", "n2", "n3"]) == ("xq2", pytest.approx(0.15))
    assert largest_vbe(table, found[::-1], probes, ["n0", "n1", "n2", "n3"]) == ("xq2", pytest.approx(0.15))
    with pytest.raises(MeasureError):
        largest_vbe(table, [], probes, ["n0", "n1", "n2", "n3"])


def test_short_run_fails():
    table = {"time": TIME[:1], "i_vcc": TIME[:1], "i_vdig": TIME[:1], "i_logic": TIME[:1]}
    with pytest.raises(MeasureError):
        current_figures([table, table], "power", 3.3, 1.2)


@pytest.mark.parametrize("netlist", [supply.GATES, supply.ROUTED], ids=["synthesis", "routed"])
def test_logic_instance_follows_the_gate_netlist(netlist):
    assert netlist.is_file(), "%s is missing; run make first" % netlist
    header = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    lines = supply.logic("0", "lo").splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("xlogic"))
    words = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    assert words[-1] == "equalizer_control"
    nodes = dict(zip(ports, words[:-1]))
    assert len(words) - 1 == len(ports)
    assert all(nodes[port] == "lo" for port in ports if port.startswith("cal_") and port != "cal_busy"
               and not port.startswith("cal_result"))
    assert [nodes["test_dac_%d" % bit] for bit in range(5, -1, -1)] == ["s_%d" % bit for bit in range(5, -1, -1)]
    assert (nodes["clk"], nodes["cmp_clk"], nodes["VDD"], nodes["VSS"]) == ("clk", "strobe", "vdig", "0")


def test_gates_run_again_with_the_next_charge_floor(monkeypatch, tmp_path):
    seen = []

    def run(text, folder, name):
        seen.append((name, [line for line in text.splitlines() if line.startswith(".options")]))
        if len(seen) < 3:
            raise supply.ngspice.SimulationError("%s: Timestep too small; trouble with node clk" % name)
        return ""
    monkeypatch.setattr(supply.ngspice, "run", run)
    assert supply.run_logic("x\n" + supply.LOGIC_OPTIONS + "y\n", tmp_path, "power_logic") == 2
    assert [name for name, _ in seen] == ["power_logic", "power_logic_1", "power_logic_2"]
    assert [options[0] for _, options in seen] == [a.strip() for a in supply.LOGIC_ATTEMPTS]


def test_gates_stop_on_any_other_failure(monkeypatch, tmp_path):
    def run(text, folder, name):
        raise supply.ngspice.SimulationError("%s: singular matrix" % name)
    monkeypatch.setattr(supply.ngspice, "run", run)
    with pytest.raises(supply.ngspice.SimulationError):
        supply.run_logic(supply.LOGIC_OPTIONS, tmp_path, "power_logic")
