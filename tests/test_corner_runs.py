# Corner run table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import corner_runs  # noqa: E402
import crossings  # noqa: E402
from corner_runs import Run, RunError  # noqa: E402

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


# runs with a parameter set by --at

def write_values(out):
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")


def test_figure_line_of_a_run_with_a_parameter(tmp_path):
    write_values(tmp_path)
    text = ("manual_cutoff tt_hot manual_vc=0.7681: vc_v=0.7681, f3db_mhz=1.8123\n"
            "Not a sign-off. Schematic of bias, tuner and 5 more; runs in build/drift/spec\n")
    run = Run("manual_cutoff", "tt_hot", at="manual_vc=0.7681")
    corner_runs.parse_run(run, text, tmp_path)
    assert run.figures == {"vc_v": "0.7681", "f3db_mhz": "1.8123"}
    assert run.netlist == "schematic"


def test_figure_line_of_another_parameter_value_is_not_taken(tmp_path):
    write_values(tmp_path)
    text = "manual_cutoff tt_hot manual_vc=0.8: vc_v=0.8, f3db_mhz=1.9\n"
    with pytest.raises(RunError, match="no figure line"):
        corner_runs.parse_run(Run("manual_cutoff", "tt_hot", at="manual_vc=0.7681"), text, tmp_path)
