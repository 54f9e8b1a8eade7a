"""Checks of the tuning search, the start-up measurement and the window and settling measures"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import model_circuit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_tune_case(tmp_path, gain, report_end):
    """Run the single-pole case through benches/tune.ctl and return exit code and figures."""
    deck = (CASES / "tune_single_pole.sp").read_text()
    deck = deck.replace("TUNE_CTL", str(ROOT / "benches" / "tune.ctl"))
    deck = deck.replace("REPORT_END", "set tune_report_end" if report_end else "")
    deck = deck.replace(".param gain=10m", f".param gain={gain}")
    path = tmp_path / "case.sp"
    path.write_text(deck)
    print(f"tune case: gain {gain}, report_end {report_end}")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    return result.returncode, figures


@pytest.mark.parametrize("gain", [10e-3, 20e-3])
def test_search_finds_the_known_control_voltage(tmp_path, gain):
    code, figures = run_tune_case(tmp_path, gain, report_end=False)
    expected = 2 * math.pi * 1e-9 * 2.1e6 / gain
    assert code == 0
    assert figures["found_vc"] == pytest.approx(expected, rel=5e-3)
    assert figures["found_f3db"] == pytest.approx(2.1e6, rel=1e-3)


def test_search_stops_when_the_target_is_out_of_reach(tmp_path):
    code, figures = run_tune_case(tmp_path, 1e-3, report_end=False)
    assert code != 0
    assert "found_vc" not in figures


@pytest.mark.parametrize("gain, end", [(1e-3, 1.8), (0.2, 0.2)])
def test_search_reports_the_end_it_reached(tmp_path, gain, end):
    code, figures = run_tune_case(tmp_path, gain, report_end=True)
    assert code == 0
    assert figures["vc_v"] == pytest.approx(end)


def test_startup_reads_a_dead_start_as_never(tmp_path):
    """With the start-up injector removed from a copy, the start-up testbench must print 1000 us."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the start-up case cannot run")
    for folder in ("spice", "benches", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = CASES / "startup_dead_bias.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    print("startup case: bias without its start-up injector, tt")
    result = subprocess.run(["signoff", "sim", "signoff/baycif.toml", "startup", "--corner", "tt", "--schematic"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    match = re.search(r"settle_us=([-+0-9.eE]+)", result.stdout)
    assert match, "the start-up testbench printed no settle_us"
    assert float(match.group(1)) == 1000


def test_search_fails_without_a_minus_3_db_point(tmp_path):
    """At gain 1 S/V the pole lies above the 100 MHz sweep at vc = 1.8 V, which must void the run."""
    code, figures = run_tune_case(tmp_path, 1.0, report_end=True)
    assert code != 0
    assert "vc_v" not in figures


def run_step_case(tmp_path, window=("2e-6", "4e-6"), settle=("1e-6", "10e-6")):
    """Run the first-order step through benches/window.ctl and benches/settle.ctl."""
    deck = (CASES / "window_settle_step.sp").read_text()
    deck = deck.replace("WINDOW_CTL", str(ROOT / "benches" / "window.ctl"))
    deck = deck.replace("SETTLE_CTL", str(ROOT / "benches" / "settle.ctl"))
    deck = deck.replace("WINDOW_FROM", window[0]).replace("WINDOW_TO", window[1])
    deck = deck.replace("SETTLE_FROM", settle[0]).replace("SETTLE_TO", settle[1])
    path = tmp_path / "case.sp"
    path.write_text(deck)
    print(f"step case: window {window}, settle {settle}")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    return result.returncode, figures


def test_window_reads_average_and_extremes(tmp_path):
    code, figures = run_step_case(tmp_path)
    assert code == 0
    assert figures["ramp_avg"] == pytest.approx(0.3, rel=1e-3)
    assert figures["ramp_min"] == pytest.approx(0.2, rel=1e-2)
    assert figures["ramp_max"] == pytest.approx(0.4, rel=1e-2)


def test_settle_reads_the_time_constant(tmp_path):
    """A first-order step enters 1% of its final value after ln(100) time constants."""
    code, figures = run_step_case(tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(math.log(100), rel=1e-2)


def test_settle_reads_zero_when_already_settled(tmp_path):
    code, figures = run_step_case(tmp_path, settle=("7e-6", "10e-6"))
    assert code == 0
    assert figures["settle_us"] == 0


def test_settle_reads_never_when_outside_at_the_end(tmp_path):
    code, figures = run_step_case(tmp_path, settle=("1e-6", "3e-6"))
    assert code == 0
    assert figures["settle_us"] == 1000


@pytest.mark.parametrize("window, settle", [(("8e-6", "12e-6"), ("1e-6", "10e-6")),
                                            (("2e-6", "4e-6"), ("1e-6", "12e-6")),
                                            (("4e-6", "2e-6"), ("1e-6", "10e-6"))])
def test_windows_outside_the_run_stop_it(tmp_path, window, settle):
    """A measure past the end of a run reads zero in ngspice, so the deck must stop instead."""
    code, figures = run_step_case(tmp_path, window=window, settle=settle)
    assert code != 0
    assert "settle_us" not in figures


# The tuner's pins in manual mode: the tuner is off and the vc pin sets vc.
MANUAL_MODE = {"auto": "0", "ph1": "0", "ph2": "0", "rst_n": "vdd", "hold": "vdd"}

# benches that drive the tuner's pins themselves
AUTO_MODE = {"autotune.sp", "spur.sp"}


def test_manual_mode_ties_the_tuner_pins():
    ties = {}
    for line in model_circuit.joined_lines((ROOT / "benches" / "manual_mode.spice").read_text()):
        words = line.lower().split()
        if words[0].startswith("v"):
            ties[words[1]] = (words[2], words[3:])
    for pin, level in MANUAL_MODE.items():
        assert pin in ties, f"no source ties {pin}"
        assert ties[pin][0] == level, f"{pin} is tied to {ties[pin][0]}, not {level}"
        assert ties[pin][1] in (["dc", "0"], ["0"]), f"{pin} is tied through {' '.join(ties[pin][1])}, not 0 V"


def test_every_bench_gives_the_filter_its_tuner_pins():
    """Each instance of the filter in a bench has every port, with the tuner's pins on the tied nets."""
    cells = model_circuit.subcircuits((ROOT / "spice" / "baycif.spice").read_text())
    ports = {name: cells[name][0] for name in ("baycif", "baycif_loops")}
    found = []
    for path in sorted((ROOT / "benches").glob("*.sp*")):
        text = path.read_text()
        for line in model_circuit.joined_lines(text):
            words = [word for word in line.lower().split() if "=" not in word]
            if words[0][0] != "x" or words[-1] not in ports:
                continue
            found.append(path.name)
            nodes, cell_ports = words[1:-1], ports[words[-1]]
            assert len(nodes) == len(cell_ports), \
                f"{path.name}: {words[0]} gives {len(nodes)} of {len(cell_ports)} ports"
            for pin in MANUAL_MODE:
                assert nodes[cell_ports.index(pin)] == pin, f"{path.name}: {words[0]} has {pin} elsewhere"
            assert "$ROOT/benches/surroundings.spice" in text, f"{path.name} does not include the surroundings"
            tied = "$ROOT/benches/manual_mode.spice" in text
            if path.name in AUTO_MODE:
                assert not tied, f"{path.name} runs in auto mode but ties the tuner's pins"
            else:
                assert tied, f"{path.name} does not tie the tuner's pins in manual mode"
    print(f"filter instances in {', '.join(found)}")
    assert len(found) >= 13
