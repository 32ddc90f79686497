# ----------------------------------------------------------------------
# test_mismatch_table.py  Datasheet tables of the mismatch record
# ----------------------------------------------------------------------

import csv
import io

import pytest

from doc import mismatch_table

HEADER = "Written by python3 -m benches.mismatch record (make mismatch) at commit 0000000"
COLUMNS = ("corner", "temp_c", "seed", "codes_from", "scored_at_c", "target_ghz", "codes", "notch_db", "note")


def rows_of(entries):
    out = io.StringIO()
    writer = csv.DictWriter(out, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for corner, temp, seed, source, scored, target, depth in entries:
        writer.writerow({"corner": corner, "temp_c": temp, "seed": seed, "codes_from": source, "scored_at_c": scored,
                         "target_ghz": target, "codes": "", "notch_db": depth,
                         "note": "" if depth != "" else "not run: stopped"})
    return out.getvalue()


def record(tmp_path, entries):
    path = tmp_path / "mismatch.csv"
    path.write_text("# " + HEADER + "\n" + rows_of(entries))
    return path


def test_cells_and_medians(tmp_path):
    entries = []
    for seed, depths in (("1", (30.0, 26.0, 28.0)), ("2", (20.0, 24.0, 22.0)), ("3", ("", "", ""))):
        for target, depth in zip((4.0, 5.0, 6.0), depths):
            entries.append(("typical", 27.0, seed, "calibration", 27.0, target, depth))
            entries.append(("typical", 27.0, seed, "nominal fit", 27.0, target, 10.0))
    entries.append(("typical", 27.0, "median", "calibration", 27.0, 4.0, 25.0))
    header, rows = mismatch_table.read(record(tmp_path, entries))
    text = mismatch_table.tables(header, rows)
    assert "at commit 0000000" in text
    assert "     - 30.0 / 26.0 / 28.0" in text
    assert "     - not run" in text
    # calibrated: medians and worst of the two samples with figures, and of their worst targets
    assert "     - calibrated, median / worst\n     - 25.0 / 20.0\n     - 25.0 / 24.0\n     - 25.0 / 22.0\n" \
           "     - 23.0 / 20.0\n     - 2 of 3" in text
    assert "     - nominal, median / worst\n     - 10.0 / 10.0" in text


def test_a_record_without_its_header_fails(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text(rows_of([("typical", 27.0, "1", "calibration", 27.0, 4.0, 30.0)]))
    with pytest.raises(SystemExit):
        mismatch_table.read(path)


def test_a_record_without_samples_fails(tmp_path):
    with pytest.raises(SystemExit):
        mismatch_table.read(record(tmp_path, [("typical", 27.0, "median", "calibration", 27.0, 4.0, 25.0)]))
