# ----------------------------------------------------------------------
# test_wire_loads.py    Stage wire loads read from an extracted line
# ----------------------------------------------------------------------

import pytest

from benches.measure import MeasureError
from benches.wire_loads import PAIRS, SINGLES, deck_lines, line_capacitors, stage_loads


def extracted(tmp_path, extra="", stages=(1,)):
    lines = [".subckt delay_line in_p in_n vss", "X0 a b c npn13G2"]
    count = 0
    for k in stages:
        for p, n in PAIRS.values():
            p, n = p.format(k=k), n.format(k=k)
            lines += ["Cw%d %s vss 3e-15" % (count, p), "Cw%d %s vss 5f" % (count + 1, n),
                      "Cw%d %s %s 2e-15" % (count + 2, p, n), "Cw%d %s %s 1e-15" % (count + 3, n, p)]
            count += 4
        for net in SINGLES.values():
            lines.append("Cw%d %s vss 7e-15" % (count, net.format(k=k)))
            count += 1
    lines += [extra, ".ends delay_line", ".subckt other a b", "C1 a b 1", ".ends other"]
    path = tmp_path / "netlist.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_loads(tmp_path):
    loads = stage_loads(line_capacitors(extracted(tmp_path)), stages=1)[1]
    assert loads["tap_p"] == pytest.approx(3e-15)
    assert loads["tap_n"] == pytest.approx(5e-15)
    assert loads["tap_pn"] == pytest.approx(3e-15)
    assert loads["series_tail"] == pytest.approx(7e-15)


def test_coupling_to_a_third_net_goes_to_ground(tmp_path):
    path = extracted(tmp_path, "Cx tap1_p link1_n 4f")
    loads = stage_loads(line_capacitors(path), stages=1)[1]
    assert loads["tap_p"] == pytest.approx(7e-15)
    assert loads["out_n"] == pytest.approx(9e-15)
    assert loads["tap_pn"] == pytest.approx(3e-15)


def test_deck_lines_name_every_stage_net(tmp_path):
    loads = stage_loads(line_capacitors(extracted(tmp_path, stages=(1, 2))), stages=2)
    text = deck_lines(loads)
    assert "cw_tap2_p tap2_p 0 3f" in text
    assert "cw_emitter1 xamp1.emitter_p xamp1.emitter_n 3f" in text
    assert "cw_shunt_sink2 xamp2.shunt_sink 0 7f" in text


def test_schematic_line_fails(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(".subckt delay_line a b\nX1 a b delay_stage\n.ends delay_line\n")
    with pytest.raises(MeasureError, match="not the extracted line"):
        line_capacitors(path)


def test_missing_net_fails(tmp_path):
    with pytest.raises(MeasureError, match="no net"):
        stage_loads(line_capacitors(extracted(tmp_path)), stages=2)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        line_capacitors(extracted(tmp_path, "Cbad tap1_p vss 3x5f"))


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(".subckt other a b\nC1 a b 1f\n.ends other\n")
    with pytest.raises(MeasureError, match="no subcircuit"):
        line_capacitors(path)
