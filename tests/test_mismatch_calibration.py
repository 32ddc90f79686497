# ----------------------------------------------------------------------
# test_mismatch_calibration.py  Readings of a sample from its operating points
# ----------------------------------------------------------------------

import numpy as np
import pytest

from benches.calibration_reading import PAIRS, STATES, TAPS
from benches.measure import MeasureError
from benches.mismatch import (ZERO_CODES, comparator_offset, header_at, reading_rows, ruler, sample_readings,
                              temp_label)

STEP = 1.6e-3
BASE = 0.4
SLOPE = 0.7
ZERO_LEVEL = 0.1


# ----------------------------------------------------------------------
# Synthetic sample
# ----------------------------------------------------------------------

def synthetic_table(slope=SLOPE):
    """An ideal trim DAC and taps whose untrimmed output is known in steps.

    Every tap at code c and test code +-31 gives +-(0.4 + slope c) steps,
    and the all-zero row 0.1 step.
    """
    points = {}
    for row in reading_rows():
        codes, test, trim_code = row
        if test == 0:
            points[row] = (ZERO_LEVEL - trim_code) * STEP
        else:
            points[row] = np.sign(test) * (BASE + slope * sum(codes)) * STEP
    return points


def test_rows_cover_every_reading_once():
    rows = reading_rows()
    assert len(rows) == len(set(rows)) == 1 + 10 + 2 + TAPS * 12 * 2
    assert rows[0] == (ZERO_CODES, 0, 0)


def test_ruler_is_the_ideal_dac():
    transfer = ruler(synthetic_table())
    assert transfer[31 + 16] == pytest.approx(16 * STEP)
    assert transfer[31 - 5] == pytest.approx(-5 * STEP)


def test_known_readings_without_dither():
    readings = sample_readings(synthetic_table(), 0.0, 0.0, 1)

    # +16: 11.6 steps counts 23 half steps, the reference's 0.4 step counts 1
    assert readings[(4, STATES.index(16))] == PAIRS * ((23 + 23) - (1 + 1))
    assert readings[(0, STATES.index(-16))] == -PAIRS * ((21 + 21) + (1 + 1))
    assert readings[(2, STATES.index(1))] == PAIRS * ((3 + 3) - (1 + 1))

    # code 0 against the test DAC held at zero
    assert readings[(3, STATES.index(0))] == PAIRS * ((1 + 1) - (1 - 1))
    assert len(readings) == TAPS * len(STATES)


def test_offset_enters_every_decision():
    points = synthetic_table()
    for offset in (0.5 * STEP, -0.5 * STEP):
        readings = sample_readings(points, offset, 0.0, 1)
        assert readings[(4, STATES.index(16))] == PAIRS * ((25 + 23) - 0)


def test_dither_follows_the_seed():
    points = synthetic_table()
    first = sample_readings(points, 0.0, 0.3 * STEP, 11)
    assert sample_readings(points, 0.0, 0.3 * STEP, 11) == first
    assert sample_readings(points, 0.0, 0.3 * STEP, 12) != first


def test_dithered_mean_follows_the_weight():
    points = synthetic_table(slope=0.73)
    readings = sample_readings(points, 0.0, 0.4 * STEP, 5)
    steps = readings[(4, STATES.index(16))] / (4.0 * PAIRS)
    assert steps == pytest.approx(0.73 * 16, abs=0.3)


# ----------------------------------------------------------------------
# Missing or garbled tables
# ----------------------------------------------------------------------

def test_missing_row_fails():
    points = synthetic_table()
    del points[reading_rows()[40]]
    with pytest.raises(MeasureError, match="no operating point"):
        sample_readings(points, 0.0, 0.0, 1)


def test_garbled_row_fails():
    points = synthetic_table()
    points[reading_rows()[60]] = float("nan")
    with pytest.raises(MeasureError, match="not a number"):
        sample_readings(points, 0.0, 0.0, 1)


def test_reversed_trim_bit_fails():
    points = synthetic_table()
    points[(ZERO_CODES, 0, 16)] = (ZERO_LEVEL + 16) * STEP
    with pytest.raises(MeasureError, match="monotonic"):
        sample_readings(points, 0.0, 0.0, 1)


def test_unusable_noise_fails():
    with pytest.raises(MeasureError):
        sample_readings(synthetic_table(), 0.0, float("nan"), 1)
    with pytest.raises(MeasureError):
        sample_readings(synthetic_table(), 0.0, -1e-4, 1)


# ----------------------------------------------------------------------
# Comparator offset and header
# ----------------------------------------------------------------------

def test_offset_from_the_quietest_row():
    gain, offset = 6.0, 3e-3
    outputs = np.array([0.02, -0.001, 0.01])
    preamp = -gain * (outputs + offset)

    # the loud rows are garbled, so only the quiet one can give the offset
    preamp[[0, 2]] = [0.5, -0.5]
    assert comparator_offset(outputs, preamp, gain) == pytest.approx(offset)
    assert comparator_offset(outputs[::-1], preamp[::-1], gain) == pytest.approx(offset)
    assert comparator_offset([-0.002], [-gain * (-0.002 - offset)], gain) == pytest.approx(-offset)


def test_offset_of_a_garbled_column_fails():
    with pytest.raises(MeasureError):
        comparator_offset([0.0, 1e-3], [0.0], 6.0)
    with pytest.raises(MeasureError):
        comparator_offset([0.0], [float("nan")], 6.0)
    with pytest.raises(MeasureError):
        comparator_offset([0.0], [0.0], 0.0)


def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.option seed=3\n.temp 27.0\n.param vdd=3.3\n")
    moved = header_at(tmp_path, header, -20.0).read_text()
    assert ".temp -20\n" in moved and ".option seed=3" in moved and ".temp 27" not in moved
    assert temp_label(-20.0) == "minus20c" and temp_label(85.0) == "85c"


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.option seed=3\n")
    with pytest.raises(MeasureError, match=".temp"):
        header_at(tmp_path, header, 85.0)


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def test_record_counts_each_scoring_temperature(tmp_path):
    from benches.mismatch import record, sample_row
    rows = [sample_row("typical", 27.0, "1", "calibration at 27 C", -20.0, 4e9, [31, -12, -31, -23, 31], 9.5),
            sample_row("typical", 27.0, "1", "calibration at 27 C", 85.0, 4e9, None, None, "not run: no fit"),
            sample_row("typical", 27.0, "2", "calibration at 27 C", -20.0, 4e9, [31, -12, -31, -23, 31], 12.5)]
    (tmp_path / "one.json").write_text(__import__("json").dumps(rows))
    output = tmp_path / "record.csv"
    record([tmp_path / "one.json"], output)
    text = output.read_text()
    assert "median,calibration at 27 C,-20.0,4.0,,11.0,2 of 2 samples" in text
    assert "worst,calibration at 27 C,-20.0,4.0,,9.5,2 of 2 samples" in text
    assert "median,calibration at 27 C,85.0,4.0,,,0 of 1 samples" in text


def test_record_of_a_garbled_file_fails(tmp_path):
    from benches.mismatch import record
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(MeasureError):
        record([tmp_path / "bad.json"], tmp_path / "record.csv")


# ----------------------------------------------------------------------
# Whole-circuit runs of a sample
# ----------------------------------------------------------------------

def stubbed_runs(monkeypatch, stops):
    """ngspice runs that stop where stops(log name, deck) is true, with each depth read back by name."""
    from benches import mismatch
    calls = []

    def run(text, folder, name):
        calls.append((name, "Newton tried directly" if ".option noopiter" not in text else "gmin first"))
        if stops(name, text):
            raise mismatch.ngspice.SimulationError("%s: timestep too small" % name)
        return ""

    monkeypatch.setattr(mismatch.ngspice, "run", run)
    monkeypatch.setattr(mismatch, "notch_deck", lambda includes, plan, direct=False: (
        ("direct\n" if direct else ".option noopiter\n") + " ".join(n for n, _, _ in plan), {n: 0 for n, _, _ in plan}))
    monkeypatch.setattr(mismatch, "depth_of", lambda folder, name, target, indices: float(len(name)))
    return calls


PLAN = [("nominal_4ghz", 4e9, [31, -12, -31, -23, 31]), ("calibrated_4ghz", 4e9, [30, -12, -31, -22, 31])]


def test_a_whole_run_that_goes_through_runs_once(monkeypatch, tmp_path):
    from benches.mismatch import notch_runs
    calls = stubbed_runs(monkeypatch, lambda name, text: False)
    depths, failures = notch_runs(tmp_path, "", PLAN)
    assert depths == {"nominal_4ghz": 12.0, "calibrated_4ghz": 15.0} and failures == {}
    assert [name for name, _ in calls] == ["sample"]


def test_a_stopped_whole_run_runs_each_code_set_alone(monkeypatch, tmp_path):
    from benches.mismatch import notch_runs
    calls = stubbed_runs(monkeypatch, lambda name, text: name == "sample")
    depths, failures = notch_runs(tmp_path, "", PLAN)
    assert depths == {"nominal_4ghz": 12.0, "calibrated_4ghz": 15.0} and failures == {}
    assert [name for name, _ in calls] == ["sample", "nominal_4ghz_alone", "calibrated_4ghz_alone"]


def test_a_code_set_that_stops_alone_is_tried_with_newton_first(monkeypatch, tmp_path):
    from benches.mismatch import notch_runs
    calls = stubbed_runs(monkeypatch, lambda name, text: name in ("sample", "calibrated_4ghz_alone"))
    depths, failures = notch_runs(tmp_path, "", PLAN)
    assert depths["calibrated_4ghz"] == 15.0 and failures == {}
    assert calls[-1] == ("calibrated_4ghz_alone_direct", "Newton tried directly")


def test_a_code_set_that_always_stops_is_kept_with_its_reason(monkeypatch, tmp_path):
    from benches.mismatch import notch_runs
    calls = stubbed_runs(monkeypatch, lambda name, text: "calibrated" in name or name == "sample")
    depths, failures = notch_runs(tmp_path, "", PLAN)
    assert depths == {"nominal_4ghz": 12.0, "calibrated_4ghz": None}
    assert failures == {"calibrated_4ghz": "calibrated_4ghz_alone_direct: timestep too small"}


def test_a_sample_folder_without_rows_stays_in_the_record(tmp_path):
    from benches.mismatch import record, sample_row
    done = tmp_path / "typical_temp_27.0_sample_202600002"
    done.mkdir()
    (done / "mismatch.json").write_text(__import__("json").dumps(
        [sample_row("typical", 27.0, "202600002", "nominal fit", 27.0, 4e9, [31, -12, -31, -23, 31], 9.5)]))
    stopped = tmp_path / "typical_temp_27.0_sample_202600001"
    stopped.mkdir()
    output = tmp_path / "record.csv"
    record([stopped, done], output)
    text = output.read_text()
    assert "typical,27.0,202600001,nominal fit,27.0,4.0,,,not run: the sample left no mismatch.json" in text
    assert "typical,27.0,202600001,calibration at 27 C,85.0,6.0,,,not run: the sample left no" in text
    assert "median,nominal fit,27.0,4.0,,9.5,1 of 2 samples" in text


def test_a_folder_that_is_not_a_sample_fails(tmp_path):
    from benches.mismatch import record
    with pytest.raises(MeasureError):
        record([tmp_path], tmp_path / "record.csv")


def test_a_sample_keeps_its_planned_rows_until_scored(tmp_path):
    import json
    from benches.mismatch import SampleRecord, sample_row, STOPPED
    saved = SampleRecord(tmp_path, "fast", -20.0, "202600005")
    rows = json.loads((tmp_path / "mismatch.json").read_text())
    assert len(rows) == 6 and all(r["note"] == STOPPED for r in rows)
    saved.put([sample_row("fast", -20.0, "202600005", "calibration", -20.0, 5e9, [31, -1, -31, -20, 31], 21.0)])
    rows = json.loads((tmp_path / "mismatch.json").read_text())
    scored = [r for r in rows if r["note"] != STOPPED]
    assert len(rows) == 6 and len(scored) == 1 and scored[0]["notch_db"] == 21.0
