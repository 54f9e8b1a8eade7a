# Corner run table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import corner_runs  # noqa: E402
import crossings  # noqa: E402

CASE = "tests/cases/shared_figure.toml"


def tune_run(corner, vc, missed=()):
    return corner_runs.Run("tune", corner, figures={"vc_v": vc, "ripple_db": "1.1"}, missed=set(missed),
                           netlist="schematic")


def test_rows_that_share_a_figure_are_all_kept():
    rows = corner_runs.load_rows(CASE)
    print(f"corner runs test: {sorted(rows)}")
    assert sorted(row["name"] for row in rows["tune.vc_v"]) == ["tuned_vc_window", "tuning_vc"]
    assert [row["name"] for row in rows["tune.ripple_db"]] == ["ripple"]


def test_limit_text_names_every_row():
    rows = corner_runs.load_rows(CASE)["tune.vc_v"]
    text = corner_runs.limit_text(rows)
    print(f"corner runs test: {text}")
    assert "at least 0.5 and at most 1.4 V" in text
    assert "at least 0.675 and at most 1.3 V" in text
    assert corner_runs.limit_text([]) == "no row"
    assert corner_runs.limit_text(None) == "no row"


@pytest.mark.parametrize("missed", [["tuned_vc_window"], ["tuning_vc"]])
def test_a_miss_of_either_row_is_marked(missed):
    rows = corner_runs.load_rows(CASE)
    runs = [tune_run("low", "0.66", missed), tune_run("mid", "0.9")]
    text = crossings.bench_section("tune", runs, rows)
    print(text)
    assert "0.66 (missed)" in text
    assert "0.9 (missed)" not in text


def test_a_missing_include_fails(tmp_path):
    config = tmp_path / "broken.toml"
    config.write_text('include = "tests/cases/no_such_file.toml"\n')
    with pytest.raises(corner_runs.RunError):
        corner_runs.load_rows(config)
