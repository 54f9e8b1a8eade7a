# Records tool tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402
from corner_runs import Run  # noqa: E402
from records import RecordError  # noqa: E402

TEMPERATURES = {"tt_cold": -20, "tt": 27, "tt_hot": 85}


# helpers

def record(transistors, model, ripple=1.1):
    return {"transistors": {"f3db_hz": transistors, "ripple_db": ripple}, "model": {"f3db_hz": model}}


def known_records():
    return {"tt": record(2.1e6, 2.1e6), "tt_cold": record(2.46e6, 2.45e6, 0.9),
            "tt_hot": record(1.8e6, 1.79e6, 4.03)}


def config_with(tmp_path, corners):
    text = ""
    for name, settings in corners.items():
        text += f'[[corner]]\nname = "{name}"\n' + "".join(f"{key} = {value!r}\n".replace("'", '"')
                                                          for key, value in settings.items()) + "\n"
    path = tmp_path / "records.toml"
    path.write_text(text)
    return path


# cutoff over temperature

def test_drift_of_a_known_case():
    print("records test: drift of a known case")
    rows = records.drift_rows(known_records(), TEMPERATURES)
    assert rows == [["-20", "tt_cold", "2.4600", "+17.1", "2.4500", "+16.7", "0.90"],
                    ["27", "tt", "2.1000", "+0.0", "2.1000", "+0.0", "1.10"],
                    ["85", "tt_hot", "1.8000", "-14.3", "1.7900", "-14.8", "4.03"]]


def test_drift_rows_go_coolest_first_in_either_order():
    forward = records.drift_rows(known_records(), TEMPERATURES)
    backward = records.drift_rows(dict(reversed(known_records().items())), dict(reversed(TEMPERATURES.items())))
    assert backward == forward
    assert [row[1] for row in forward] == ["tt_cold", "tt", "tt_hot"]


def test_failed_corner_is_written_as_failed():
    found = known_records()
    del found["tt_hot"]
    rows = records.drift_rows(found, TEMPERATURES)
    assert rows[-1] == ["85", "tt_hot", "failed", "", "", "", ""]


def test_drift_without_its_reference_fails():
    found = known_records()
    del found["tt"]
    print("records test: no record at 27 C")
    with pytest.raises(RecordError, match="no record at tt"):
        records.drift_rows(found, TEMPERATURES)


@pytest.mark.parametrize("broken", [
    {"transistors": {}, "model": {"f3db_hz": 2.1e6}},
    {"model": {"f3db_hz": 2.1e6}},
    record("fast", 2.1e6),
    record(float("nan"), 2.1e6),
    record(2.1e6, -2.1e6),
])
def test_garbled_record_fails(broken):
    found = known_records()
    found["tt_cold"] = broken
    with pytest.raises(RecordError, match="-3 dB frequency"):
        records.drift_rows(found, TEMPERATURES)


@pytest.mark.parametrize("value", [None, "flat", float("inf"), -0.5])
def test_garbled_ripple_fails(value):
    found = known_records()
    found["tt_hot"]["transistors"]["ripple_db"] = value
    if value is None:
        del found["tt_hot"]["transistors"]["ripple_db"]
    with pytest.raises(RecordError, match="ripple"):
        records.drift_rows(found, TEMPERATURES)


# the vc of the tune run

def test_tuned_vc_is_read_from_the_run():
    run = Run("tune", "tt", figures={"vc_v": "0.8403", "f3db_mhz": "2.1"})
    assert records.tuned_vc(run) == pytest.approx(0.8403)


@pytest.mark.parametrize("run, message", [
    (Run("tune", "tt", failure="signoff printed no figure line"), "no figure line"),
    (Run("tune", "tt", figures={"vc_v": "1.8"}, missed={"tuned_f3db"}), "missed 2.1 MHz"),
    (Run("tune", "tt", figures={"f3db_mhz": "2.1"}), "no number for vc_v"),
    (Run("tune", "tt", figures={"vc_v": "high"}), "no number for vc_v"),
    (Run("tune", "tt", figures={"vc_v": "2.5"}), "outside the supply"),
])
def test_tune_run_without_a_tuned_vc_fails(run, message):
    print(f"records test: tune run that should fail with {message!r}")
    with pytest.raises(RecordError, match=message):
        records.tuned_vc(run)


# corners of the drift

def test_drift_corners_of_the_records_configuration():
    assert records.drift_temperatures() == TEMPERATURES


def test_drift_corner_that_differs_in_more_than_temperature_fails(tmp_path):
    path = config_with(tmp_path, {"tt": {"process": "tt", "vdd": 1.8, "temp": 27},
                                  "tt_cold": {"process": "tt", "vdd": 1.8, "temp": -20},
                                  "tt_hot": {"process": "tt", "vdd": 1.62, "temp": 85}})
    with pytest.raises(RecordError, match="tt_hot differs from tt in vdd"):
        records.drift_temperatures(path.name, root=tmp_path)


def test_missing_drift_corner_fails(tmp_path):
    path = config_with(tmp_path, {"tt": {"process": "tt", "vdd": 1.8, "temp": 27}})
    with pytest.raises(RecordError, match="no corner tt_cold, tt_hot"):
        records.drift_temperatures(path.name, root=tmp_path)


def test_missing_records_configuration_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        records.drift_temperatures("records.toml", root=tmp_path)
