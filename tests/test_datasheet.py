# Datasheet table tests

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
import datasheet_table  # noqa: E402
from corner_runs import Run  # noqa: E402
from datasheet import DatasheetError  # noqa: E402
from datasheet_table import TableError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/datasheet.toml"
VALUES = CASES / "datasheet_values.csv"
REPORT = CASES / "datasheet_report.json"


# helpers

def table(values=VALUES, report=REPORT, drawn=False):
    return datasheet_table.spec_section(CONFIG, values, report, f"signoff run {CONFIG}", "the test", drawn=drawn)


def flat(text):
    return " ".join(text.split())


def rows(text):
    """Body rows of the grid table, each cell's lines joined, keyed by row name."""
    found = {}
    block = []
    for line in text.splitlines():
        if line.startswith("| "):
            block.append([cell.strip() for cell in line.strip().strip("|").split("|")])
            continue
        if block:
            cells = [" ".join(part for part in column if part) for column in zip(*block)]
            name = cells[0].partition(":")[0]
            if name != "row":
                found[name] = cells[1:]
        block = []
    return found


def copy_with(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# the table of a known case

def test_values_land_at_their_corners():
    text = table()
    print("datasheet test: table of the known case")
    found = rows(text)
    assert list(found) == ["gain", "noise", "model_error", "offset", "thd", "settle", "offset_each"]
    assert found["gain"] == ["10 to 12 dB", "11.25", "10.50", "met", "transistors"]
    assert found["settle"][1:4] == ["4.200", "6.500", "missed"]


def test_rows_short_of_corners_say_why():
    text = table()
    found = rows(text)
    assert found["noise"][:4] == ["at most 20 nA rms", "13.82", "not run", "met"]
    assert found["thd"][:4] == ["at most -40 dB", "-45.50", "not run", "met (stretch)"]
    assert "``noise`` is judged at tt only, because the noise is given at the typical corner." in flat(text)
    assert found["offset"][1:3] == ["197.5 (sigma of 30 samples)", "not run"]
    assert "``offset`` is the sigma of 30 mismatch samples" in flat(text)


def test_row_of_every_sample_shows_its_worst():
    found = rows(table())
    print("datasheet test: a row that every sample must hold")
    assert found["offset_each"][:4] == ["at most 20 nA", "3.990 (worst of 3 samples)", "not run", "met"]
    assert found["offset_each"][-1] == "model"


def test_open_and_missed_rows_are_written_plainly():
    text = table()
    found = rows(text)
    assert found["model_error"] == ["at most 5 %", "not measured", "not measured", "not measured, open", "model"]
    assert "``model_error`` is open in signoff/pending (not built: the model)" in flat(text)
    assert "``settle`` is missed: 6.5 us (at most 5) at slow." in flat(text)
    assert "which read SIGNOFF FAIL." in flat(text)


def test_source_follows_the_configuration_and_the_row():
    found = rows(table(drawn=True))
    print("datasheet test: sources of a drawn configuration")
    assert found["gain"][-1] == "extracted layout"
    assert found["model_error"][-1] == "model"


def test_numbers_keep_four_digits():
    assert datasheet_table.number(2.10003) == "2.100"
    assert datasheet_table.number(49.2385) == "49.24"
    assert datasheet_table.number(-0.458962) == "-0.4590"
    assert datasheet_table.number(1234.4) == "1234"


# missing or garbled inputs

def test_missing_values_fail(tmp_path):
    print("datasheet test: missing values.csv")
    with pytest.raises(TableError, match="missing"):
        table(values=tmp_path / "values.csv")


def test_missing_report_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        table(report=tmp_path / "report.json")


@pytest.mark.parametrize("old, new, message", [
    ("gain,tt,11.25,", "gain,tt,eleven,", "not a number"),
    ("gain,tt,11.25,", "gain,tt,nan,", "not finite"),
    ("row,where,value,unit,netlist", "row,value,unit", "header"),
    ("settle,tt,4.2,us,schematic", "settle,tt,4.2,us", "fields"),
    ("settle,tt,", "settle,fast,", "not a corner"),
    ("noise,tt,13.82,nA rms,", "noise,tt,13.82,uA rms,", "its limit in"),
    ("settle,tt,", "spare,tt,", "not in"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    print(f"datasheet test: values.csv with {new!r}")
    with pytest.raises(TableError, match=message):
        table(values=copy_with(tmp_path, VALUES, old, new))


def test_met_row_short_of_a_corner_fails(tmp_path):
    # A row that passed must have a value at every corner it is judged at, never a blank.
    with pytest.raises(TableError, match="gain has no value at slow"):
        table(values=copy_with(tmp_path, VALUES, "gain,slow,10.5,dB,schematic\n", ""))


def test_garbled_report_fails(tmp_path):
    broken = tmp_path / "report.json"
    broken.write_text(REPORT.read_text()[:-40])
    print("datasheet test: truncated report.json")
    with pytest.raises(TableError, match="not a signoff report"):
        table(report=broken)


def test_report_without_a_row_fails(tmp_path):
    report = json.loads(REPORT.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "noise"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(TableError, match="no result for row noise"):
        table(report=path)


def test_missing_include_fails(tmp_path):
    folder = tmp_path / "tests" / "cases"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / CONFIG, folder)
    with pytest.raises(TableError, match="limits.toml: missing"):
        datasheet_table.load_config(CONFIG, root=tmp_path)


# generated sections of a document

DOCUMENT = """Title
=====

.. begin generated table
old body
.. end generated table

Text after.
"""


def test_section_is_replaced_between_its_markers():
    text = datasheet_table.replace_section(DOCUMENT, "table", "new body", "the test")
    print("datasheet test: generated section replaced")
    assert "old body" not in text
    assert ".. Generated by the test. Do not edit, run it again.\n\nnew body\n\n.. end generated table" in text
    assert text.endswith("Text after.\n")
    assert datasheet_table.replace_section(text, "table", "new body", "the test") == text


@pytest.mark.parametrize("document", [
    DOCUMENT.replace(".. end generated table\n", ""),
    DOCUMENT + DOCUMENT,
])
def test_section_without_one_pair_of_markers_fails(document):
    with pytest.raises(TableError, match="one expected"):
        datasheet_table.replace_section(document, "table", "new body", "the test")


# corners and the operating point of the curve runs

LOCKED_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TUNED_ROW = {"name": "tuned_f3db", "min": 2.09, "max": 2.11}
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}
TRANSIMPEDANCE = {"tt": "6.1455", "ss_cold": "6.6462", "ss_hot": "7.0044", "ff_cold": "5.284", "ff_hot": "5.5774"}


def curve_runs(**changes):
    """Tuning curve and tune runs at every corner, with figures of a known case, changed per corner."""
    runs = {}
    for corner in LOCKED_CORNERS:
        figures = {"vc_v": "0.8", "f3db_mhz": "2.1", "supply_ua": "700", "in_cm_v": "0.85", "out_cm_v": "0.9",
                   "dc_transimpedance_kohm": TRANSIMPEDANCE[corner]}
        figures.update(changes.get(corner, {}))
        figures = {key: value for key, value in figures.items() if value is not None}
        transimpedance = {key: figures.pop(key) for key in ("dc_transimpedance_kohm",) if key in figures}
        runs[("tuning_curve", corner)] = Run("tuning_curve", corner, figures=figures)
        runs[("tune", corner)] = Run("tune", corner, figures=transimpedance)
    return runs


def test_datasheet_covers_every_locked_corner():
    print("datasheet test: corners of the datasheet against the lock")
    assert datasheet.CORNERS == LOCKED_CORNERS
    datasheet.check_corners()
    assert set(datasheet.COLOURS) == set(LOCKED_CORNERS)
    assert set(datasheet.LINES) == set(LOCKED_CORNERS)
    text = datasheet_table.corners_section("signoff/baycif.toml", "the test")
    assert "| ss_hot     | ss       | 1.62 V   | 85 C" in text
    assert "| ff_cold    | ff       | 1.98 V   | -20 C" in text


@pytest.mark.parametrize("corners", [["tt", "ss_cold", "ff_hot"], list(reversed(LOCKED_CORNERS))])
def test_datasheet_short_of_a_locked_corner_fails(monkeypatch, corners):
    monkeypatch.setattr(datasheet, "CORNERS", corners)
    with pytest.raises(DatasheetError, match="has the corners tt, ss_cold, ss_hot, ff_cold, ff_hot"):
        datasheet.check_corners()


def test_transimpedance_is_given_at_every_corner():
    print("datasheet test: DC transimpedance row of the operating point")
    found = rows(datasheet.operating_section(curve_runs(), SUPPLY, TUNED_ROW))
    assert found["DC transimpedance at 1 kHz"] == ["6.146 kOhm", "6.646 kOhm", "7.004 kOhm", "5.284 kOhm",
                                                   "5.577 kOhm"]
    assert found["tuned vc"] == ["0.8000 V"] * 5
    assert found["power"][0] == "1.260 mW"


@pytest.mark.parametrize("cutoff", ["2.05", "2.15"])
def test_corner_out_of_reach_is_written_plainly(cutoff):
    text = datasheet.operating_section(curve_runs(ss_hot={"vc_v": "1.8", "f3db_mhz": cutoff}), SUPPLY, TUNED_ROW)
    found = rows(text)
    assert found["tuned vc"][2] == f"1.800 V, not tuned ({cutoff}0 MHz)"
    assert found["tuned vc"][0] == "0.8000 V"
    assert "did not reach 2.1 MHz at ss_hot" in flat(text)


def test_tuned_row_holds_both_ends():
    assert datasheet.is_tuned(2.1, TUNED_ROW)
    assert datasheet.is_tuned(2.09, TUNED_ROW)
    assert not datasheet.is_tuned(2.089, TUNED_ROW)
    assert not datasheet.is_tuned(2.111, TUNED_ROW)
    assert datasheet.tuned_row()["min"] == 2.09


@pytest.mark.parametrize("value", [None, "six", ""])
def test_missing_or_garbled_transimpedance_fails(value):
    print(f"datasheet test: transimpedance {value!r} at ff_cold")
    with pytest.raises(DatasheetError, match="ff_cold printed no number for dc_transimpedance_kohm"):
        datasheet.operating_section(curve_runs(ff_cold={"dc_transimpedance_kohm": value}), SUPPLY, TUNED_ROW)


# checks of the run besides the spec rows

def test_failed_check_besides_spec_is_written_down(tmp_path):
    report = json.loads(REPORT.read_text())
    report["checks"]["faults"] = {"status": "error", "items": [
        {"name": "planted", "status": "error", "text": "patch exited with 1"},
        {"name": "other", "status": "pass", "text": "failed as it should"}]}
    report["checks"]["lock"] = {"status": "pass", "items": []}
    report["checks"]["logic"] = {"status": "n/a", "items": [], "notes": ["no Liberty"]}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    print("datasheet test: a faults check that could not run")
    text = flat(table(report=path))
    assert "The ``faults`` check of the same run reads ERROR: planted, error: patch exited with 1." in text
    assert "other" not in text
    assert "``lock``" not in text and "``logic``" not in text


def test_known_case_has_no_other_check():
    assert "check of the same run" not in table()


def test_garbled_check_besides_spec_fails(tmp_path):
    report = json.loads(REPORT.read_text())
    report["checks"]["faults"] = {"items": []}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(TableError, match="not a signoff report"):
        table(report=path)
