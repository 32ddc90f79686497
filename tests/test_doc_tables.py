# ----------------------------------------------------------------------
# test_doc_tables.py    Datasheet table generators on made-up run folders
# ----------------------------------------------------------------------

import numpy as np
import pytest

from doc import bandwidth_table, rows


def write_sweep(path, freq, response):
    table = np.column_stack([freq, response.real, response.imag])
    np.savetxt(path, table, header="frequency h_re h_im", comments="")


def test_bandwidth_references(tmp_path):
    # one pole at 10 GHz, and a gain 1 dB lower below a zero-pole pair at
    # 50 and 56 MHz, as self-heating leaves it
    freq = 10e6 * 10 ** (np.arange(0, 200) / 50)
    s = 1j * freq
    low = 10 ** (-1 / 20)
    heating = (1 + s / 50e6) / (1 + s / (50e6 / low))
    response = heating / (1 + s / 10e9)
    path = tmp_path / "bandwidth.dat"
    write_sweep(path, freq, response)
    rise, re_low, re_mid = bandwidth_table.figures(path)
    assert rise == pytest.approx(1.0, abs=0.1)
    # re 300 MHz: about the pole's own -3 dB point; re 10 MHz: higher
    assert re_mid == pytest.approx(10.0, rel=0.02)
    assert re_low > re_mid


def test_bandwidth_sweep_above_midband(tmp_path):
    freq = np.array([400e6, 1e9, 10e9])
    path = tmp_path / "bandwidth.dat"
    write_sweep(path, freq, np.ones(3, dtype=complex))
    with pytest.raises(SystemExit):
        bandwidth_table.figures(path)


def make_run(tmp_path, values):
    spec = tmp_path / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"]
    lines += ["offset_untrimmed,%s,%s,mV,schematic" % item for item in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_no_limit_row_takes_greatest(tmp_path):
    folder = make_run(tmp_path, [("typical sample 1", "0.265"), ("fast sample 5", "24.193"),
                                 ("slow sample 2", "3.377")])
    row = {"Row": "Output offset magnitude before trim, reported", "Limit": "no limit",
           "Worst": "0.265", "Where": "typical sample 1", "Greatest": "24.193"}
    shown = rows.greatest(folder, "offset_untrimmed", row)
    assert (shown["Worst"], shown["Where"]) == ("24.193", "fast sample 5")


def test_no_limit_row_disagreeing_table(tmp_path):
    folder = make_run(tmp_path, [("typical sample 1", "0.265")])
    row = {"Row": "x", "Limit": "no limit", "Worst": "0.265", "Where": "typical sample 1",
           "Greatest": "24.193"}
    with pytest.raises(ValueError):
        rows.greatest(folder, "offset_untrimmed", row)
