# Reference spur tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import runs
import spur_post

ROOT = Path(__file__).resolve().parents[1]
MeasureError = measure.MeasureError

SIGNAL = 0.12
SPUR_FREQ = {"spur_fsw_dbc": 4.8e6, "spur_low_dbc": 4.3e6, "spur_high_dbc": 5.3e6}

# Linear interpolation between steps of up to 2 ns leaves the 500 kHz tone below -100 dBc at the spurs.
TOLERANCE_DB = 0.1


# helpers

def uneven_time(stop, step, seed=11):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def output_wave(time, levels):
    """The 500 kHz tone with each spur at its level in dBc, and tones that must not count."""
    wave = SIGNAL * np.sin(2 * np.pi * 500e3 * time + 0.4)
    for phase, (name, freq) in enumerate(SPUR_FREQ.items()):
        wave += SIGNAL * 10 ** (levels[name] / 20) * np.cos(2 * np.pi * freq * time + phase)
    # third harmonic, the phases' second harmonic and a slow drift
    wave += 1e-3 * np.sin(2 * np.pi * 1.5e6 * time) + 5e-4 * np.cos(2 * np.pi * 9.6e6 * time)
    return wave + 2e-5 * time / time[-1]


def write_run(directory, levels, stop=82e-6):
    time = uneven_time(stop, 2e-9)
    differential = output_wave(time, levels)
    control = 0.77 + 1e-4 * np.sin(2 * np.pi * 4.8e6 * time)
    runs.write_wrdata(directory / "spur_out.txt", "time", time,
                      {"v(vc)": control, "v(outp)": 0.9 + differential / 2, "v(outn)": 0.9 - differential / 2})


# known answers

def test_spur_levels_of_known_tones():
    print("spurs at -72, -65 and -81 dBc beside a 120 mV tone")
    levels = {"spur_fsw_dbc": -72, "spur_low_dbc": -65, "spur_high_dbc": -81}
    time = uneven_time(82e-6, 2e-9)
    found = spur_post.spur_levels(time, output_wave(time, levels))
    for name, level in levels.items():
        assert found[name] == pytest.approx(level, abs=TOLERANCE_DB)
    assert found["spur_worst_dbc"] == pytest.approx(-65, abs=TOLERANCE_DB)


@pytest.mark.parametrize("worst", ["spur_low_dbc", "spur_high_dbc", "spur_fsw_dbc"])
def test_spur_post_reports_the_worst_in_any_place(tmp_path, worst):
    print(f"spur post script with the worst spur at {worst}")
    levels = {name: -85.0 for name in SPUR_FREQ}
    levels[worst] = -62.0
    others = [name for name in SPUR_FREQ if name != worst]
    levels[others[0]] = -70.0
    write_run(tmp_path, levels)
    values = runs.figures(spur_post.report, tmp_path)
    for name, level in levels.items():
        assert values[name] == pytest.approx(level, abs=TOLERANCE_DB)
    assert values["spur_worst_dbc"] == pytest.approx(-62, abs=TOLERANCE_DB)
    assert values["vc_v"] == pytest.approx(0.77, abs=1e-5)


def test_spur_levels_against_the_signal_not_its_sign():
    time = uneven_time(82e-6, 2e-9)
    levels = {"spur_fsw_dbc": -60, "spur_low_dbc": -66, "spur_high_dbc": -66}
    first = spur_post.spur_levels(time, output_wave(time, levels))
    second = spur_post.spur_levels(time, -3 * output_wave(time, levels))
    for name in first:
        assert second[name] == pytest.approx(first[name], abs=1e-6)


# inputs that must fail

def test_spur_post_fails_on_missing_output(tmp_path):
    with pytest.raises(MeasureError):
        runs.figures(spur_post.report, tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "spur_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert " = " not in result.stdout


def test_spur_post_fails_on_a_garbled_row(tmp_path):
    write_run(tmp_path, {name: -70.0 for name in SPUR_FREQ})
    path = tmp_path / "spur_out.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        runs.figures(spur_post.report, tmp_path)


def test_spur_post_fails_without_a_column(tmp_path):
    time = uneven_time(82e-6, 2e-9)
    runs.write_wrdata(tmp_path / "spur_out.txt", "time", time,
                      {"v(vc)": np.full_like(time, 0.77), "v(outp)": output_wave(time, {name: -70.0 for name in SPUR_FREQ})})
    with pytest.raises(MeasureError, match="v\\(outn\\)"):
        runs.figures(spur_post.report, tmp_path)


def test_spur_post_fails_when_the_run_stopped_early(tmp_path):
    write_run(tmp_path, {name: -70.0 for name in SPUR_FREQ}, stop=75e-6)
    with pytest.raises(MeasureError):
        runs.figures(spur_post.report, tmp_path)


def test_spur_levels_fail_on_coarse_steps_and_a_missing_tone():
    time = uneven_time(82e-6, 2e-9)
    wave = output_wave(time, {name: -70.0 for name in SPUR_FREQ})
    coarse = np.linspace(0, 82e-6, 4101)
    with pytest.raises(MeasureError, match="too coarse"):
        spur_post.spur_levels(coarse, np.interp(coarse, time, wave))
    with pytest.raises(MeasureError, match="no tone"):
        spur_post.spur_levels(time, np.zeros_like(time))
