# Datasheet table tests

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402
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
